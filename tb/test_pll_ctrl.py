"""Self-checking cases of pll_ctrl in Icarus, closed around the loop model."""

import dataclasses
import math
import os
import random
from pathlib import Path

import cocotb

from phasering.measure import later_time
from phasering.model import LoopFit, Plant
from plant_adapter import (CONTROL, FREF, LANES, PERIOD_PS, STATUS, TARGETS_HIGH, TARGETS_LOW, AdapterError,
                           Harness, Reference, control_word, decode)
from record import Record

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# LIMITS
COLD_LOCK_S = 8e-6
LOR_FLAG_PERIODS = 16
RELOCK_S = 5e-6
LANE_LIMIT_S = 2e-6          # lanes at their targets after lock
VCTRL_RANGE = (0.5, 1.2)
VCTRL_SWEEP_RANGE = (0.55, 1.15)
RUN_LIMIT_S = 12e-6
SHARED_S = 100e-9            # C2 and C1 share their charge through R after a hold
VCTRL_HELD_V = 0.01
COUNT_RESOLUTION = 2 / 64
KICK_V = 0.1

# SEEDS
PLANT_SEED = 1
REFERENCE_STOP_SEED = 27
TARGET_SEED = 5

TARGETS = [3, 8, 1, 5]


def fit_path(corner):
    given = os.environ.get("LOGIC_FIT")
    return Path(given) if given and corner == "given" else CASES / f"fit_{corner}.json"


def divides():
    given = os.environ.get("LOGIC_DIVIDE")
    return [int(given)] if given else [5, 6, 7, 8]


def corners():
    return ["given"] if os.environ.get("LOGIC_FIT") else ["tt", "ss", "ff"]


def fair_bands(fit, target):
    """Bands that a 64-cycle count can pick: within two counts (one on each band) of the nearest."""
    distances = [abs(fit.ring(band)(fit.vmid) / target - 1) for band in range(8)]
    best = min(distances)
    return [band for band in range(8) if distances[band] <= best + COUNT_RESOLUTION]


def reachable(fit, target):
    return any(fit.ring(band)(fit.vlo) <= target <= fit.ring(band)(fit.vhi) for band in range(8))


# SEQUENCES

async def start(dut, fit, divide, targets=TARGETS, reference=None, jitter_s=0.0):
    """Reset, write the lane targets and N, then enable; returns the harness and the enable time."""
    plant = Plant(fit, divide=divide, seed=PLANT_SEED)
    plant.jitter_s = jitter_s
    harness = Harness(dut, plant, reference)
    await harness.reset()
    harness.write(TARGETS_LOW, targets[0] | targets[1] << 4)
    harness.write(TARGETS_HIGH, targets[2] | targets[3] << 4)
    harness.write(CONTROL, control_word(True, divide))
    await harness.run_for(3 / FREF)
    return harness, harness.time - 0.5 / FREF


def closed_at(harness, since):
    """Time from since to the first output word with band_found set, which the sequencer raises as it closes the loop."""
    times = [time for time, fields in harness.history if time >= since and fields["band_found"]]
    return times[0] - since if times else math.inf


def lanes_at(harness, targets):
    return all(lane.phase == target and lane.en for lane, target in zip(harness.lanes, targets))


async def wait_lanes(harness, targets, limit_s=LANE_LIMIT_S):
    return await harness.run_until(lambda fields: lanes_at(harness, targets), limit_s)


def lane_faults(record, harness, what):
    lost = sum(lane.lost for lane in harness.lanes)
    protocol = sum(lane.protocol_errors for lane in harness.lanes)
    runts = sum(lane.runts for lane in harness.lanes)
    record.check(f"{what}_lost_steps", lost == 0, f"{lost} steps requested while a lane was parked")
    record.check(f"{what}_step_protocol", protocol == 0, f"{protocol} toggles with dir not held")
    return runts


async def cold_start(dut, record, fit, divide, label):
    target = divide * fit.fref
    harness, enabled = await start(dut, fit, divide)
    locked = await harness.run_until(lambda fields: fields["lock"], RUN_LIMIT_S)
    fields = harness.read_outputs()

    # The phase error's entry into the lock definition comes from a copy of the plant run on past the flag.
    flag = locked - enabled if locked is not None else math.inf
    phase = harness.plant.lock_entry(enabled, enabled + RUN_LIMIT_S) - enabled
    closed = closed_at(harness, enabled)
    record.check(f"{label}_lock", later_time(flag, phase) <= COLD_LOCK_S,
                 f"lock flag at {flag * 1e6:.2f} us, phase error in lock at {phase * 1e6:.2f} us, "
                 f"loop closed at {closed * 1e6:.2f} us")
    expected = fair_bands(fit, target)
    record.check(f"{label}_band", fields["band"] in expected, f"band {fields['band']}, nearest at vmid {expected}")
    lock_point = fit.lock_point(fields["band"], target, 0.0, fit.vdd)
    record.check(f"{label}_lock_point", lock_point is not None and VCTRL_SWEEP_RANGE[0] <= lock_point <= VCTRL_SWEEP_RANGE[1],
                 f"lock point {lock_point} V in band {fields['band']}")
    record.check(f"{label}_no_flags", not fields["cal_fail"] and not fields["lor"] and not fields["lol"],
                 f"cal_fail {fields['cal_fail']} lor {fields['lor']} lol {fields['lol']}")
    record.check(f"{label}_vctrl", VCTRL_RANGE[0] <= harness.plant.vctrl <= VCTRL_RANGE[1], f"{harness.plant.vctrl:.3f} V")
    if locked is None:
        return harness, None
    at_targets = await wait_lanes(harness, TARGETS)
    record.check(f"{label}_lanes", at_targets is not None,
                 f"lane phases {[lane.phase for lane in harness.lanes]} against {TARGETS}")
    lane_faults(record, harness, label)
    return harness, (flag, phase)


# CASES

@cocotb.test()
async def reset_outputs(dut):
    """Every output known while reset is asserted and after it is released."""
    record = Record("reset_outputs")
    unknown = 0
    harness = Harness(dut, Plant(LoopFit.from_json(CASES / "fit_tt.json"), divide=8, seed=PLANT_SEED))
    dut.rst_n.value = 0
    await harness.batch(read=False)
    for cycle in range(12):
        if cycle == 6:
            dut.rst_n.value = 1
        value = dut.outputs.value
        unknown += sum(1 for bit in str(value) if bit not in "01")
        harness.unknown_reads += not value.is_resolvable
        await harness.batch(read=value.is_resolvable)
    value = dut.outputs.value
    unknown += sum(1 for bit in str(value) if bit not in "01")
    record.figure("reset_unknowns", unknown)
    fields = decode(int(value)) if value.is_resolvable else {}
    record.check("reset_state", fields.get("rst_ring") == 1 and fields.get("cp_hold") == 1 and fields.get("cp_preset") == 1
                 and fields.get("lane_en") == 0 and fields.get("lane_step") == 0, f"{fields}")
    record.done()


@cocotb.test()
async def cold(dut):
    """Cold start at each corner's fit and each N: lock within the limit, lanes at their targets."""
    record = Record("cold")
    worst_flag = worst_phase = 0.0
    for corner in corners():
        fit = LoopFit.from_json(fit_path(corner))
        for divide in divides():
            _, times = await cold_start(dut, record, fit, divide, f"{corner}_n{divide}")
            flag, phase = times if times is not None else (math.inf, math.inf)
            worst_flag, worst_phase = max(worst_flag, flag), max(worst_phase, phase)
    record.figure("cold_lock_flag_us", worst_flag * 1e6)
    record.figure("cold_lock_phase_us", worst_phase * 1e6)
    record.done()


# LOSS OF REFERENCE

def stop_start(harness, generator, level):
    """A stop time at a random phase of the next reference period: inside the high half for level 1,
    inside the low half for level 0."""
    period = PERIOD_PS * 1e-12
    rise = harness.time + 2 * period + 9e-9
    offset = generator.uniform(0.05, 0.45) * period
    return rise + offset if level else rise - period / 2 + offset


async def reference_stop(harness, record, generator, level, label, length_s=2e-6):
    """Stop the reference in lock; returns (flag periods, parked lanes, (relock flag s, relock phase s), runts)."""
    start_s = stop_start(harness, generator, level)
    harness.reference.stop(start_s, length_s, level)
    last_edge = harness.reference.last_rise_before(start_s)
    back = start_s + length_s
    runts_before = sum(lane.runts for lane in harness.lanes)

    # Outage: the flag, then the lanes held low and vctrl held until the reference is back.
    flagged = await harness.run_until(lambda fields: fields["lor"], length_s - 0.2e-6)
    flag_time = harness.stamp("lor_rise") if flagged is not None else math.inf
    periods = (flag_time - last_edge) * FREF
    record.check(f"{label}_flag", periods <= LOR_FLAG_PERIODS, f"flag {periods:.2f} reference periods after the last edge")
    hold_time = harness.stamp("hold_rise")
    record.check(f"{label}_hold", flagged is not None and hold_time - last_edge <= LOR_FLAG_PERIODS / FREF,
                 f"cp_hold {(hold_time - last_edge) * FREF:.2f} periods after the last edge")
    parked_from = last_edge + LOR_FLAG_PERIODS / FREF
    await harness.run_for(max(0.0, parked_from - harness.time))

    # vctrl is judged once C2 and C1 have shared their charge through R after the hold.
    vctrl_held = None
    unparked = set()
    while harness.time < back:
        await harness.batch()
        fields = harness.read_outputs()
        unparked |= {index for index in range(LANES) if fields["lane_en"] >> index & 1}
        if vctrl_held is None and harness.time >= hold_time + SHARED_S:
            vctrl_held = harness.plant.vctrl
    parked = LANES - len(unparked)
    record.check(f"{label}_parked", parked == LANES, f"{parked} of {LANES} lanes held low")
    drift = abs(harness.plant.vctrl - vctrl_held) if vctrl_held is not None else math.inf
    record.check(f"{label}_vctrl_held", drift <= VCTRL_HELD_V, f"vctrl moved {drift * 1e3:.1f} mV while held")

    # Return: hold released, lock, lanes back on their phases.
    relocked = await harness.run_until(lambda fields: fields["lock"] and fields["lane_en"] == 0xF, RUN_LIMIT_S)
    relock = harness.stamp("lock_rise") - back if relocked is not None else math.inf
    relock_phase = harness.plant.lock_entry(back, back + RUN_LIMIT_S) - back
    record.check(f"{label}_relock", later_time(relock, relock_phase) <= RELOCK_S,
                 f"relock flag {relock * 1e6:.2f} us, phase error in lock {relock_phase * 1e6:.2f} us after the reference returned")
    fields = harness.read_outputs()
    record.check(f"{label}_flag_cleared", not fields["lor"], f"lor {fields['lor']} after relock")
    await harness.run_for(0.2e-6)
    record.check(f"{label}_lane_phases", lanes_at(harness, TARGETS), f"lane phases {[lane.phase for lane in harness.lanes]}")
    runts = sum(lane.runts for lane in harness.lanes) - runts_before
    return periods, parked, (relock, relock_phase), runts


@cocotb.test()
async def lor(dut):
    """Reference stopped for 2 us in lock at random phases, high and low."""
    record = Record("lor")
    generator = random.Random(REFERENCE_STOP_SEED)
    worst_periods, fewest_parked, worst_relock, worst_phase, runts = 0.0, LANES, 0.0, 0.0, 0
    given = os.environ.get("LOGIC_DIVIDE")
    for corner in corners():
        fit = LoopFit.from_json(fit_path(corner))
        divide = int(given) if given else 8
        harness, lock_time = await cold_start(dut, record, fit, divide, f"{corner}_n{divide}_start")
        if lock_time is None:
            worst_periods, fewest_parked, worst_relock, worst_phase = math.inf, 0, math.inf, math.inf
            continue
        for index, level in enumerate([1, 0, 1, 0, 1, 0]):
            periods, parked, relock, extra = await reference_stop(
                harness, record, generator, level, f"{corner}_n{divide}_stop{index}_{'high' if level else 'low'}")
            worst_periods = max(worst_periods, periods)
            fewest_parked = min(fewest_parked, parked)
            worst_relock, worst_phase = max(worst_relock, relock[0]), max(worst_phase, relock[1])
            runts += extra
        lane_faults(record, harness, f"{corner}_n{divide}_lor")
    record.figure("lor_flag_ref_periods", worst_periods)
    record.figure("lor_lanes_parked_low", fewest_parked)
    record.figure("relock_flag_us", worst_relock * 1e6)
    record.figure("relock_phase_us", worst_phase * 1e6)
    record.figure("lor_runt_pulses", runts)
    record.done()


# CALIBRATION

async def expect_failure(dut, record, fit, divide, label):
    """Search that cannot reach the target: calibration failure, lanes never enabled."""
    harness, _ = await start(dut, fit, divide)
    enabled = set()

    def seen(fields):
        enabled.update(index for index in range(LANES) if fields["lane_en"] >> index & 1)
        return fields["cal_fail"]

    failed = await harness.run_until(seen, RUN_LIMIT_S)
    await harness.run_for(1e-6)
    fields = harness.read_outputs()
    seen(fields)
    record.check(f"{label}_cal_fail", failed is not None and fields["cal_fail"], "calibration failure raised")
    record.check(f"{label}_parked", not enabled and fields["lane_en"] == 0, f"lanes enabled {sorted(enabled)}")
    record.check(f"{label}_status", not fields["band_found"] and not fields["lock"] and not fields["lor"],
                 f"band_found {fields['band_found']} lock {fields['lock']} lor {fields['lor']}")
    status = fields["read_data"]
    return failed is not None, status


@cocotb.test()
async def calibration(dut):
    """Bands that cannot reach the target: too slow at N = 8, too fast at N = 5."""
    record = Record("calibration")
    fit = LoopFit.from_json(CASES / "fit_tt.json")
    await expect_failure(dut, record, fit.scaled(0.5), 8, "slow_n8")
    await expect_failure(dut, record, fit.scaled(2.0), 5, "fast_n5")
    record.done()


@cocotb.test()
async def scaled(dut):
    """Ring fit scaled 0.90 to 1.00 in 1% steps at ss N = 8 and ff N = 5."""
    record = Record("scaled")
    for corner, divide in (("ss", 8), ("ff", 5)):
        base = LoopFit.from_json(CASES / f"fit_{corner}.json")
        for percent in range(90, 101):
            fit = base.scaled(percent / 100)
            label = f"{corner}_n{divide}_{percent}pct"
            if reachable(fit, divide * fit.fref):
                harness, enabled = await start(dut, fit, divide)
                locked = await harness.run_until(lambda fields: fields["lock"] or fields["cal_fail"], RUN_LIMIT_S)
                fields = harness.read_outputs()
                flag = locked - enabled if locked is not None and fields["lock"] else math.inf
                phase = harness.plant.lock_entry(enabled, enabled + RUN_LIMIT_S) - enabled
                closed = closed_at(harness, enabled)
                record.check(f"{label}_lock", later_time(flag, phase) <= COLD_LOCK_S,
                             f"lock {fields['lock']} cal_fail {fields['cal_fail']}, flag at {flag * 1e6:.2f} us, "
                             f"phase error in lock at {phase * 1e6:.2f} us, loop closed at {closed * 1e6:.2f} us")
            else:
                await expect_failure(dut, record, fit, divide, label)
    record.done()


# TARGET SWEEP

async def sweep_point(dut, record, fit, divide, label):
    settled = dataclasses.replace(fit, bias_settle_s=1e-12)
    harness = Harness(dut, Plant(settled, divide=divide, seed=PLANT_SEED))

    # A write of another N restarts the search with vmid preset; the write of N restarts it again
    # once vctrl has reached vmid from the new plant's 0 V.
    harness.write(CONTROL, control_word(True, 5 if divide != 5 else 6))
    await harness.run_for(14 / FREF)
    harness.write(CONTROL, control_word(True, divide))
    await harness.run_for(3 / FREF)
    found = await harness.run_until(lambda fields: fields["band_found"] or fields["cal_fail"], 5e-6)
    fields = harness.read_outputs()
    target = divide * fit.fref
    vctrl = fit.lock_point(fields["band"], target, 0.0, 1.8)
    ok = found is not None and fields["band_found"] and vctrl is not None \
        and VCTRL_SWEEP_RANGE[0] <= vctrl <= VCTRL_SWEEP_RANGE[1]
    record.check(label, ok, f"band {fields['band']} cal_fail {fields['cal_fail']} lock point "
                            f"{'none' if vctrl is None else f'{vctrl:.3f} V'}")
    return fields["band"], vctrl


@cocotb.test()
async def target_sweep(dut):
    """Target swept in 0.2% steps from the fastest band's vmid frequency to the slowest's, tt N = 8."""
    record = Record("target_sweep")
    base = LoopFit.from_json(CASES / "fit_tt.json")
    divide = 8
    target = divide * base.fref
    first = target / base.ring(0)(base.vmid)
    last = target / base.ring(7)(base.vmid)
    harness, _ = await start(dut, base.scaled(first), divide)
    await harness.run_until(lambda fields: fields["band_found"], RUN_LIMIT_S)
    points = int(math.log(last / first) / math.log(1.002)) + 1
    lowest, highest = math.inf, -math.inf
    for index in range(points + 1):
        factor = first * 1.002 ** index
        band, vctrl = await sweep_point(dut, record, base.scaled(factor), divide, f"point{index}_x{factor:.4f}")
        if vctrl is not None:
            lowest, highest = min(lowest, vctrl), max(highest, vctrl)
    record.figure("sweep_points", points + 1)
    record.figure("sweep_vctrl_low", lowest)
    record.figure("sweep_vctrl_high", highest)
    record.done()


# LONG RUNS AND STAND-IN FB

@cocotb.test()
async def jitter(dut):
    """fb jittered by 20 ps rms around the reference for 10,000 cycles in lock: no false flag."""
    record = Record("jitter")
    fit = LoopFit.from_json(CASES / "fit_tt.json")
    harness, _ = await start(dut, fit, 8)
    locked = await harness.run_until(lambda fields: fields["lock"] and fields["lane_en"] == 0xF, RUN_LIMIT_S)
    record.check("locked", locked is not None, "lock before the jitter run")
    harness.plant.jitter_s = 20e-12
    flags = {"lor": 0, "lol": 0, "unlock": 0, "parked": 0}
    for _ in range(10_000):
        await harness.batch()
        fields = harness.read_outputs()
        flags["lor"] += fields["lor"]
        flags["lol"] += fields["lol"]
        flags["unlock"] += not fields["lock"]
        flags["parked"] += fields["lane_en"] != 0xF
    for name, count in flags.items():
        record.check(f"no_{name}", count == 0, f"{count} cycles with {name}")
    record.done()


class SweptFb:
    """Stand-in plant for the search: fb swept linearly in frequency, lockwin low."""

    def __init__(self, start_hz, stop_hz, sweep_s, begin_s):
        self.start_hz, self.stop_hz, self.sweep_s, self.begin_s = start_hz, stop_hz, sweep_s, begin_s
        self.band = 0
        self.divide = 8
        self.rst_ring = True
        self.hold = True
        self.preset = 1
        self.time = 0.0
        self.vctrl = 0.85
        self.phase = 0.0
        self.fb = 0

    @property
    def frequency(self):
        return 0.0 if self.rst_ring else self.divide * self.fb_frequency(self.time)

    def fb_frequency(self, time_s):
        fraction = min(max((time_s - self.begin_s) / self.sweep_s, 0.0), 1.0)
        return self.start_hz + (self.stop_hz - self.start_hz) * fraction

    def advance(self, until_s, ref_edges=()):
        events = []
        step = 5e-12
        while self.time < until_s:
            dt = min(step * 100, until_s - self.time)
            if not self.rst_ring:
                new_phase = self.phase + 2 * self.fb_frequency(self.time) * dt
                for half in range(math.floor(self.phase) + 1, math.floor(new_phase) + 1):
                    when = self.time + (half - self.phase) / (2 * self.fb_frequency(self.time))
                    self.fb ^= 1
                    events.append((when, "fb", self.fb))
                self.phase = new_phase
            self.time += dt
        self.time = until_s
        return events


@cocotb.test()
async def fb_sweep(dut):
    """fb swept from 45 to 55 MHz during the band search: no loss-of-reference flag."""
    record = Record("fb_sweep")
    search_start = 1.15e-6
    plant = SweptFb(45e6, 55e6, 2.6e-6, search_start)
    harness = Harness(dut, plant)
    await harness.reset()
    harness.write(CONTROL, control_word(True, 8))
    flags = 0
    finished = None
    while harness.time < 6e-6:
        await harness.batch()
        fields = harness.read_outputs()
        flags += fields["lor"]
        if fields["cal_fail"] or fields["band_found"]:
            finished = harness.time
            break
    record.check("no_lor", flags == 0, f"{flags} cycles with the flag during the search")
    record.check("search_ended", finished is not None, "search ran to its end")
    record.done()


@cocotb.test()
async def search_lor(dut):
    """Reference lost for 1 us during a band-search count: flag, search restarts, right band, lock."""
    record = Record("search_lor")
    generator = random.Random(REFERENCE_STOP_SEED)
    fit = LoopFit.from_json(CASES / "fit_tt.json")
    divide = 8
    expected = fair_bands(fit, divide * fit.fref)
    for probe, level in ((0, 0), (3, 1)):
        label = f"probe{probe}_{'high' if level else 'low'}"
        harness, enabled = await start(dut, fit, divide)

        # Stop in the middle of the chosen probe's count window.
        windows = 0
        opened = False
        while windows <= probe and harness.time < RUN_LIMIT_S:
            await harness.batch()
            gate = int(dut.dut.gate.value)
            if gate and not opened:
                windows += 1
            opened = bool(gate)
        await harness.run_for(10 / FREF)
        start_s = stop_start(harness, generator, level)
        harness.reference.stop(start_s, 1e-6, level)
        last_edge = harness.reference.last_rise_before(start_s)
        flagged = await harness.run_until(lambda fields: fields["lor"], 0.9e-6)
        periods = (harness.stamp("lor_rise") - last_edge) * FREF if flagged is not None else math.inf
        record.check(f"{label}_flag", periods <= LOR_FLAG_PERIODS, f"flag {periods:.2f} periods after the last edge")

        # After the return a whole search runs again: four count windows at least, the first at band 3.
        back = start_s + 1e-6
        await harness.run_for(back - harness.time)
        windows, opened, first_band = 0, bool(int(dut.dut.gate.value)), None
        while harness.time < back + RUN_LIMIT_S:
            await harness.batch()
            fields = harness.read_outputs()
            gate = bool(int(dut.dut.gate.value))
            if gate and not opened:
                windows += 1
                first_band = fields["band"] if first_band is None else first_band
            opened = gate
            if fields["band_found"] or fields["cal_fail"]:
                break
        record.check(f"{label}_restart", windows >= 4 and first_band == 3 and not fields["lor"],
                     f"{windows} count windows after the return, the first at band {first_band}, lor {fields['lor']}")
        locked = await harness.run_until(lambda fields: fields["lock"] or fields["cal_fail"], RUN_LIMIT_S)
        fields = harness.read_outputs()
        record.check(f"{label}_band", fields["band"] in expected and locked is not None and fields["lock"],
                     f"band {fields['band']} (nearest {expected}), lock {fields['lock']}")
    record.done()


# LANES

@cocotb.test()
async def lane_moves(dut):
    """All 18 one-phase moves, nine later and nine earlier, on the four lanes with the toggle protocol."""
    record = Record("lane_moves")
    fit = LoopFit.from_json(CASES / "fit_tt.json")
    harness, _ = await start(dut, fit, 8, targets=[0, 0, 0, 0])
    locked = await harness.run_until(lambda fields: fields["lock"] and fields["lane_en"] == 0xF, RUN_LIMIT_S)
    record.check("locked", locked is not None, "lock before the moves")
    await harness.run_for(0.2e-6)
    first = [len(lane.moves) for lane in harness.lanes]
    sequence = [(phase % 9) for phase in range(1, 10)] + [(9 - phase) % 9 for phase in range(1, 10)]
    for index, phase in enumerate(sequence):
        harness.write(TARGETS_LOW, phase | phase << 4)
        harness.write(TARGETS_HIGH, phase | phase << 4)
        reached = await wait_lanes(harness, [phase] * LANES, 0.5e-6)
        record.check(f"move{index}_to{phase}", reached is not None, f"lane phases {[lane.phase for lane in harness.lanes]}")
    for number, lane in enumerate(harness.lanes):
        signs = [sign for _, sign in lane.moves[first[number]:]]
        record.check(f"lane{number}_moves", signs == [1] * 9 + [-1] * 9, f"moves {signs}")
        record.check(f"lane{number}_runts", lane.runts == 0, f"{lane.runts} shortened pulses")
    lane_faults(record, harness, "moves")
    record.done()


@cocotb.test()
async def parked_target(dut):
    """Targets written while the lanes are parked by a write of N are reached after the restart."""
    record = Record("parked_target")
    fit = LoopFit.from_json(CASES / "fit_tt.json")
    harness, _ = await start(dut, fit, 8)
    locked = await wait_lanes(harness, TARGETS, RUN_LIMIT_S)
    record.check("first_lock", locked is not None, "lanes at their first targets")
    new = [7, 2, 6, 0]
    harness.write(CONTROL, control_word(True, 7))
    await harness.run_for(4 / FREF)
    parked = harness.read_outputs()["lane_en"] == 0
    harness.write(TARGETS_LOW, new[0] | new[1] << 4)
    harness.write(TARGETS_HIGH, new[2] | new[3] << 4)
    await harness.run_for(3 / FREF)
    parked = parked and harness.read_outputs()["lane_en"] == 0
    record.check("parked_at_write", parked, "lanes parked while the targets were written")
    reached = await wait_lanes(harness, new, RUN_LIMIT_S)
    record.check("reached", reached is not None, f"lane phases {[lane.phase for lane in harness.lanes]} against {new}")
    lane_faults(record, harness, "parked")
    record.done()


@cocotb.test()
async def lol(dut):
    """A kick of vctrl in lock: loss of lock, lanes parked, relock, lanes back, sticky status cleared by a write."""
    record = Record("lol")
    fit = LoopFit.from_json(CASES / "fit_tt.json")
    harness, _ = await start(dut, fit, 8)
    locked = await wait_lanes(harness, TARGETS, RUN_LIMIT_S)
    record.check("locked", locked is not None, "lanes at their targets before the kick")

    # Both filter capacitors move, as a charge step on the loop filter would move them.
    harness.plant.v_c2 += KICK_V
    harness.plant.v_c1 += KICK_V
    lost = await harness.run_until(lambda fields: fields["lol"], 2e-6)
    fields = harness.read_outputs()
    record.check("lol_raised", lost is not None and not fields["lock"], f"lol {fields['lol']} lock {fields['lock']}")
    record.check("lanes_parked", fields["lane_en"] == 0, f"lane_en {fields['lane_en']:04b} after loss of lock")
    relocked = await wait_lanes(harness, TARGETS, RUN_LIMIT_S)
    record.check("relocked", relocked is not None, f"lane phases {[lane.phase for lane in harness.lanes]}")
    fields = harness.read_outputs()
    record.check("lol_sticky", fields["lol"], "lol still set after relock")
    harness.write(STATUS, 0b100)
    await harness.run_for(3 / FREF)
    fields = harness.read_outputs()
    record.check("lol_cleared", not fields["lol"] and fields["lock"], f"lol {fields['lol']} lock {fields['lock']}")
    lane_faults(record, harness, "lol")
    record.done()
