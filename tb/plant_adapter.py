"""The loop model as pll_ctrl's plant: reference, fb and lockwin in batches, and the four lane selectors."""

import math

from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

FREF = 100e6
PERIOD_PS = 10_000
REF_RISE_PS = 9_000          # reference rising edge inside each batch, just before the batch ends
BATCH_PS = PERIOD_PS
SLOTS = 32
PINS = {"ref": 0, "fb": 1, "lockwin": 2}
LANES = 4
PHASES = 9
LANE_START_PERIODS = 3       # selector's en synchroniser and the wait for a falling tap edge
STEP_SYNC_PERIODS = 3        # selector's step synchroniser, lane periods from toggle to move
RUNT_SPACING_PERIODS = 2     # two moves closer than this shorten one lane pulse twice

# Output word of logic_top, bit positions from the top
FIELDS = [("read_data", 8), ("band", 3), ("n", 2), ("rst_ring", 1), ("cp_hold", 1), ("cp_preset", 2),
          ("lane_en", 4), ("lane_step", 4), ("lane_dir", 4),
          ("lock", 1), ("lor", 1), ("lol", 1), ("cal_fail", 1), ("band_found", 1)]
WORD_BITS = sum(width for _, width in FIELDS)

# Register map of pll_ctrl
CONTROL, TARGETS_LOW, TARGETS_HIGH, STATUS = range(4)


class AdapterError(RuntimeError):
    pass


def decode(value):
    """Fields of the output word, from its integer value."""
    fields, shift = {}, WORD_BITS
    for name, width in FIELDS:
        shift -= width
        fields[name] = (value >> shift) & ((1 << width) - 1)
    return fields


def control_word(enable=True, divide=8, override=None):
    if not 5 <= divide <= 8:
        raise AdapterError(f"N = {divide} is outside 5 to 8")
    word = int(enable) | (divide - 5) << 1
    if override is not None:
        word |= 1 << 3 | override << 4
    return word


# REFERENCE

class Reference:
    """Reference edges on a fixed grid, with stops: (start_s, stop_s, level) leaves the level
    from start_s until the first grid edge at or after stop_s."""

    def __init__(self):
        self.stops = []

    def stop(self, start_s, length_s, level):
        self.stops.append((start_s, start_s + length_s, int(level)))

    def _stopped(self, time_s):
        return any(start <= time_s < stop for start, stop, _ in self.stops)

    def edges(self, batch_start_ps):
        """(time_ps, level) of the reference inside one batch."""
        rise = batch_start_ps + REF_RISE_PS
        fall = rise - PERIOD_PS // 2
        found = []
        for time_ps, level in ((fall, 0), (rise, 1)):
            time_s = time_ps * 1e-12
            held = [stop for stop in self.stops if stop[0] <= time_s < stop[1]]
            if not held:
                found.append((time_ps, level))
        return found

    def last_rise_before(self, time_s):
        """Last reference rising edge at or before time_s."""
        k = math.floor((time_s * 1e12 - REF_RISE_PS) / PERIOD_PS)
        while k >= 0:
            edge = (k * PERIOD_PS + REF_RISE_PS) * 1e-12
            if not self._stopped(edge):
                return edge
            k -= 1
        return None


# LANE SELECTOR

class Lane:
    """A selector as pll_ctrl sees it: phase 0 after rst_ring, moves only while its lane runs,
    parks low when en falls."""

    def __init__(self):
        self.phase = 0
        self.en = False
        self.en_since = 0.0
        self.dir = 1
        self.dir_since = 0.0
        self.step = 0
        self.pending = []            # (toggle time, dir at the toggle)
        self.moves = []              # (time, +1 or -1)
        self.lost = 0
        self.protocol_errors = 0
        self.runts = 0
        self.park_times = []
        self.start_times = []

    def running(self, time_s, period_s):
        if not self.en or period_s <= 0:
            return False
        return time_s >= self.en_since + LANE_START_PERIODS * period_s

    def reset(self):
        self.phase = 0
        self.step = 0
        self.pending = []

    def update(self, now_s, en, en_time, step, step_time, direction, dir_time, period_s):
        # Pending moves that a park cut short were lost.
        if en != self.en:
            if not en:
                cut = [p for p in self.pending if p[0] + STEP_SYNC_PERIODS * period_s > en_time]
                self.lost += len(cut)
                self.pending = [p for p in self.pending if p not in cut]
                self.park_times.append(en_time)
            else:
                self.start_times.append(en_time + LANE_START_PERIODS * period_s)
            self.en, self.en_since = en, en_time
        if direction != self.dir:
            self.dir, self.dir_since = direction, dir_time
            if any(dir_time < toggle + STEP_SYNC_PERIODS * period_s for toggle, _ in self.pending):
                self.protocol_errors += 1
        if step != self.step:
            self.step = step
            if abs(step_time - self.dir_since) < 1e-12 and self.dir_since > 0:
                self.protocol_errors += 1
            if self.running(step_time, period_s):
                self.pending.append((step_time, self.dir))
            else:
                self.lost += 1

        # Moves land STEP_SYNC_PERIODS lane periods after their toggle.
        for toggle, direction in list(self.pending):
            landing = toggle + STEP_SYNC_PERIODS * period_s
            if landing <= now_s:
                self.pending.remove((toggle, direction))
                sign = 1 if direction else -1
                if any(landing - time < RUNT_SPACING_PERIODS * period_s for time, _ in self.moves[-1:]):
                    self.runts += 1
                if any(abs(landing - time) < period_s for time in self.park_times[-1:] + self.start_times[-1:]):
                    self.runts += 1
                self.moves.append((landing, sign))
                self.phase = (self.phase + sign) % PHASES


# HARNESS

class Harness:
    """Drives logic_top from the plant, one reference period a batch."""

    def __init__(self, dut, plant, reference=None):
        self.dut = dut
        self.plant = plant
        self.reference = reference or Reference()

        # The plant's clock starts at zero with each case, on the next point of the reference grid,
        # while the simulator's runs on.
        now = round(get_sim_time("ps"))
        self.origin_ps = -(-now // PERIOD_PS) * PERIOD_PS
        self.batch_start_ps = self.origin_ps
        self.lanes = [Lane() for _ in range(LANES)]
        self.fields = None
        self.unknown_reads = 0
        self.carry = []              # events that fall on or after a batch boundary
        self.play = 0
        self.write_queue = []
        self.history = []            # (time_s, fields) at every change of the output word
        self.watchers = []
        self.last_word = None
        self.rst_ring_seen = True

    @property
    def time(self):
        """Plant time (s) at the start of the next batch."""
        return (self.batch_start_ps - self.origin_ps) * 1e-12

    def stamp(self, name):
        """Plant time of a time stamp of logic_top."""
        return (int(getattr(self.dut, name).value) - self.origin_ps) * 1e-12

    def read_outputs(self):
        value = self.dut.outputs.value
        if not value.is_resolvable:
            self.unknown_reads += 1
            raise AdapterError(f"unknown output bits {value} at {self.time * 1e6:.3f} us")
        word = int(value)
        if word != self.last_word:
            self.last_word = word
            self.fields = decode(word)
            self.history.append((self.time, self.fields))
        return self.fields

    def apply(self, fields):
        plant = self.plant
        plant.band = fields["band"]
        plant.divide = 5 + fields["n"]
        plant.rst_ring = bool(fields["rst_ring"])
        plant.hold = bool(fields["cp_hold"])
        plant.preset = fields["cp_preset"]
        frequency = plant.frequency
        period = 1 / frequency if frequency > 0 else 0.0
        if fields["rst_ring"]:
            for lane in self.lanes:
                lane.reset()
        for index, lane in enumerate(self.lanes):
            lane.update(self.time, bool(fields["lane_en"] >> index & 1), self.stamp(f"en_change{index}"),
                        fields["lane_step"] >> index & 1, self.stamp(f"step_change{index}"),
                        fields["lane_dir"] >> index & 1, self.stamp(f"dir_change{index}"), period)

    def write(self, address, data):
        """Queue a register write; it lands on the next reference edge that the reference gives."""
        self.write_queue.append((address, data))

    async def batch(self, read=True):
        now = round(get_sim_time("ps"))
        if now < self.batch_start_ps:
            await Timer(self.batch_start_ps - now, unit="ps")
        elif now > self.batch_start_ps:
            raise AdapterError(f"batch due at {self.batch_start_ps} ps, simulator at {now} ps")
        if read:
            self.apply(self.read_outputs())

        # Register strobe, set up a batch ahead of the reference edge
        dut = self.dut
        edges = self.reference.edges(self.batch_start_ps - self.origin_ps)
        if self.write_queue and edges and edges[-1][1] == 1:
            address, data = self.write_queue.pop(0)
            dut.reg_address.value = address
            dut.reg_write_data.value = data
            dut.reg_write.value = 1
        else:
            dut.reg_write.value = 0

        end_ps = self.batch_start_ps + BATCH_PS
        ref = self.reference.edges(self.batch_start_ps - self.origin_ps)
        rises = [time_ps * 1e-12 for time_ps, level in ref if level == 1]
        found = self.plant.advance((end_ps - self.origin_ps) * 1e-12, rises)
        events = self.carry + [(time_ps + self.origin_ps, PINS["ref"], level) for time_ps, level in ref]
        events += [(round(time_s * 1e12) + self.origin_ps, PINS[name], int(value)) for time_s, name, value in found]
        events.sort(key=lambda event: event[0])
        self.carry = [event for event in events if event[0] >= end_ps]
        events = [event for event in events if event[0] < end_ps]
        if len(events) > SLOTS:
            raise AdapterError(f"{len(events)} events in one batch, the player holds {SLOTS}")
        packed = 0
        for index, (time_ps, pin, level) in enumerate(events):
            packed |= (max(time_ps, self.batch_start_ps) << 3 | pin << 1 | level) << (64 * index)
        dut.events.value = packed
        dut.event_count.value = len(events)
        self.play ^= 1
        dut.play.value = self.play
        await Timer(BATCH_PS, unit="ps")
        self.batch_start_ps = end_ps
        for watcher in self.watchers:
            watcher(self)

    async def run_for(self, seconds):
        end = self.batch_start_ps + round(seconds * 1e12)
        while self.batch_start_ps < end:
            await self.batch()

    async def run_until(self, condition, limit_s):
        """Run until condition(fields) holds; return the time, or None at the limit."""
        end = self.batch_start_ps + round(limit_s * 1e12)
        while self.batch_start_ps < end:
            await self.batch()
            if condition(self.read_outputs()):
                return self.time
        return None

    async def reset(self, cycles=4):
        # The reset has not reached the outputs before the first batch.
        self.dut.rst_n.value = 0
        await self.batch(read=False)
        await self.run_for((cycles - 1) / FREF)
        self.dut.rst_n.value = 1
        await self.run_for(cycles / FREF)
