"""The sampled loop as a plant for the control logic: detector, pump, filter, ring and divider."""

import copy
import heapq
import math

import numpy

from ..measure import lock_cycles
from .fit import BANDS, FitError

GAUSS = [(float(node), float(weight)) for node, weight in zip(*numpy.polynomial.legendre.leggauss(4))]
LONGEST_STEP = 2e-9     # s, pump current and V2I are held over a step
PHASE_TOLERANCE = 1e-9  # ring cycles
PRESET_START = 0.55     # V, distance from its level that the preset settling time is measured over
PRESET_BAND = 0.01      # V, band that it must settle into

# The divider samples up and dn on short delayed copies of fb and ref, so lockwin is set when the
# cycle's phase error lies within the copies' delay. Keep this at the divider's designed edge
# (Control logic, Lock window: outer edges 114 and 116 ps at tt, 86 to 126 ps over the corners).
LOCK_WINDOW_S = 115e-12
LOCK_HELD = 20          # reference cycles that the lock definition must hold


class Plant:
    """Event-driven plant, one state update per detector, pump or divider event.

    C2 holds vctrl and C1 sits behind R. Between events the pump current is constant, so the
    filter follows its exact exponential, and the ring phase is the integral of f(vctrl)."""

    def __init__(self, fit, divide=8, seed=1):
        self.fit = fit
        self.ring_curves = [fit.ring(band) for band in range(BANDS)]
        self.pump_up, self.pump_down = fit.pump()
        self.random = numpy.random.default_rng(seed)
        self.jitter_s = 0.0            # rms added to every fb edge

        self._band = 0
        self._divide = 8
        self._preset = 0
        self.divide = divide
        self.hold = False
        self.time = 0.0
        self.v_c2 = 0.0                # vctrl
        self.v_c1 = 0.0                # C1 behind R
        self.v_ring = 0.0              # vctrl as the ring's starving references follow it
        self.up = self.down = False
        self.fb = False
        self.lockwin = False
        self.phase_error_s = 0.0
        self.errors = []               # (fb time, phase error) of every fb rising edge
        self.fb_edges = []             # time of every fb rising edge

        self._ring_running = False
        self._rst_ring = True
        self._phase = 0.0              # ring cycles since the divider left reset
        self._milestones = []          # (ring phase, kind), sorted
        self._timed = []               # heap of (time, order, kind)
        self._order = 0
        self._last_ref = None
        self._fb_waiting = None
        self._skew = 0.0               # s, detector skew: the loop settles with fb this much late
        self._output = []

    # CONTROL PORTS

    @property
    def band(self):
        return self._band

    @band.setter
    def band(self, value):
        if not (isinstance(value, (int, numpy.integer)) and 0 <= value < BANDS):
            raise FitError(f"band {value!r} is outside 0 to {BANDS - 1}")
        self._band = int(value)

    @property
    def divide(self):
        return self._divide

    @divide.setter
    def divide(self, value):
        if not (isinstance(value, (int, numpy.integer)) and 5 <= value <= 8):
            raise FitError(f"divide {value!r} is outside 5 to 8")
        self._divide = int(value)

    @property
    def preset(self):
        return self._preset

    @preset.setter
    def preset(self, value):
        if value not in (0, 1, 2, 3):
            raise FitError(f"preset code {value!r} is not 0, 1, 2 or 3")
        self._preset = int(value)

    @property
    def rst_ring(self):
        return self._rst_ring

    @rst_ring.setter
    def rst_ring(self, value):
        value = bool(value)
        if value == self._rst_ring:
            return
        self._rst_ring = value
        if value:
            self._ring_running = False
            self._milestones = []
            self._timed = [event for event in self._timed if event[2] not in ("fb_rise", "fb_fall", "lockwin_0", "lockwin_1")]
            heapq.heapify(self._timed)
            self._pin("fb", False)
            self._pin("lockwin", False)
        else:
            self._ring_running = True
            self._phase = 0.0
            self._milestones = [(float(self.divide), "launch")]

    # READ-ONLY FIGURES

    @property
    def vctrl(self):
        return self.v_c2

    @property
    def frequency(self):
        if not self._ring_running:
            return 0.0
        return self.ring_curves[self._band](self.v_ring)

    def start(self, vctrl, fb_at):
        """Ring running at vctrl with C1 settled there, its next fb rising edge at time fb_at."""
        if fb_at <= self.time + self.fit.divider_delay_s:
            raise FitError(f"fb at {fb_at} s comes before the divider can launch it")
        self.rst_ring = False
        self.v_c2 = self.v_c1 = self.v_ring = float(vctrl)
        launch = fb_at - self.fit.divider_delay_s
        self._phase = self.divide - self.frequency * (launch - self.time)
        self._milestones = [(float(self.divide), "launch")]

    # FILTER

    def _pump_current(self, v_c2):
        if self.hold or self._preset or self.time < self.fit.bias_settle_s:
            return 0.0
        current = 0.0
        if self.up:
            current += self.pump_up(v_c2)
        if self.down:
            current -= self.pump_down(v_c2)
        return current

    def _preset_level(self):
        if not self._preset or self.time < self.fit.bias_settle_s:
            return None
        return self.fit.levels()[self._preset]

    def _voltages(self, current, level, dt):
        """(vctrl, C1) after dt."""
        r, c1, c2 = self.fit.r_ohm, self.fit.c1_f, self.fit.c2_f
        tau_rc1 = r * c1

        # Preset drives vctrl to its level through the pump's follower, and C1 follows through R.
        if level is not None:
            tau = self.fit.preset_settle_s / math.log(PRESET_START / PRESET_BAND)
            if abs(tau - tau_rc1) < 1e-3 * tau_rc1:
                tau *= 1.001
            start = self.v_c2 - level
            forced = start * tau / (tau - tau_rc1)
            fast, slow = math.exp(-dt / tau), math.exp(-dt / tau_rc1)
            return level + start * fast, level + forced * fast + (self.v_c1 - level - forced) * slow

        # Charge adds up on both capacitors and their difference relaxes through R.
        series = c1 * c2 / (c1 + c2)
        charge = c1 * self.v_c1 + c2 * self.v_c2 + current * dt
        settled = current * r * series / c2
        difference = settled + (self.v_c2 - self.v_c1 - settled) * math.exp(-dt / (r * series))
        v_c2 = (charge + c1 * difference) / (c1 + c2)
        return v_c2, v_c2 - difference

    def _control_terms(self, current, level):
        """vctrl over the coming step as a + b t + sum of g exp(-t / tau), as (a, b, [(g, tau)])."""
        if level is not None:
            tau = self.fit.preset_settle_s / math.log(PRESET_START / PRESET_BAND)
            return level, 0.0, [(self.v_c2 - level, tau)]
        r, c1, c2 = self.fit.r_ohm, self.fit.c1_f, self.fit.c2_f
        total, series = c1 + c2, c1 * c2 / (c1 + c2)
        settled = current * r * series / c2
        charge = c1 * self.v_c1 + c2 * self.v_c2
        return (charge + c1 * settled) / total, current / total, [(c1 * (self.v_c2 - self.v_c1 - settled) / total, r * series)]

    def _ring_voltage(self, terms, dt):
        """The ring's control voltage after dt: vctrl through a first-order lag of ring_lag_s."""
        a, b, exponentials = terms
        lag = self.fit.ring_lag_s
        if lag <= 0:
            return a + b * dt + sum(g * math.exp(-dt / tau) for g, tau in exponentials)
        value = a + b * (dt - lag)
        start = a - b * lag
        for g, tau in exponentials:
            if abs(tau - lag) < 1e-6 * lag:
                tau *= 1 + 1e-6
            share = g * tau / (tau - lag)
            value += share * math.exp(-dt / tau)
            start += share
        return value + (self.v_ring - start) * math.exp(-dt / lag)

    def _cycles(self, current, level, dt):
        """Ring cycles over the next dt, by Gauss-Legendre quadrature of f(vctrl)."""
        if not self._ring_running or dt <= 0:
            return 0.0
        curve = self.ring_curves[self._band]
        terms = self._control_terms(current, level)
        pieces = max(1, math.ceil(dt / LONGEST_STEP))
        half = 0.5 * dt / pieces
        total = 0.0
        for piece in range(pieces):
            middle = (2 * piece + 1) * half
            for node, weight in GAUSS:
                total += weight * curve(self._ring_voltage(terms, middle + half * node))
        return total * half

    def _move(self, current, level, dt):
        if dt <= 0:
            return
        self._phase += self._cycles(current, level, dt)
        self.v_ring = self._ring_voltage(self._control_terms(current, level), dt)
        self.v_c2, self.v_c1 = self._voltages(current, level, dt)
        self.time += dt

    def _time_to_phase(self, current, level, target, longest):
        """Time from now at which the ring phase reaches target, if within longest."""
        if not self._ring_running or self._phase + self._cycles(current, level, longest) < target:
            return None
        terms = self._control_terms(current, level)
        guess = (target - self._phase) / self.ring_curves[self._band](self.v_ring)
        guess = min(max(guess, 0.0), longest)
        for _ in range(30):
            miss = self._phase + self._cycles(current, level, guess) - target
            if abs(miss) < PHASE_TOLERANCE:
                break
            rate = self.ring_curves[self._band](self._ring_voltage(terms, guess))
            guess = min(max(guess - miss / rate, 0.0), longest)
        return guess

    # EVENTS

    def _schedule(self, time, kind):
        self._order += 1
        heapq.heappush(self._timed, (time, self._order, kind))

    def _pin(self, name, value):
        if getattr(self, name) != value:
            setattr(self, name, value)
            self._output.append((self.time, name, int(value)))

    def _detector_set(self, which):
        if which == "up":
            self.up = True
        else:
            self.down = True
        if self.up and self.down and not any(event[2] == "reset" for event in self._timed):
            self._schedule(self.time + self.fit.pfd_reset_s, "reset")

    def _reference(self, time):
        self._schedule(time + self.fit.pfd_delay_s + max(self._skew, 0.0), "up")
        self._last_ref = time
        if self._fb_waiting is not None and time - self._fb_waiting <= 0.5 / self.fit.fref:
            self._record(self._fb_waiting - time)
        self._fb_waiting = None

    def _record(self, error):
        self.phase_error_s = error
        self.errors.append((self.time, error))

    def _timed_event(self, kind):
        if kind in ("up", "down"):
            self._detector_set(kind)
        elif kind == "reset":
            self.up = self.down = False
        elif kind == "fb_rise":
            self._pin("fb", True)
            self.fb_edges.append(self.time)
            self._schedule(self.time + self.fit.pfd_delay_s + max(-self._skew, 0.0), "down")
            if self._last_ref is not None and self.time - self._last_ref < 0.5 / self.fit.fref:
                self._record(self.time - self._last_ref)
            else:
                self._fb_waiting = self.time
        elif kind == "fb_fall":
            self._pin("fb", False)
        elif kind.startswith("lockwin"):
            self._pin("lockwin", kind.endswith("1"))

    def _within_window(self):
        """Whether this cycle's fb edge has met its reference edge within the lock window."""
        if not self.fb_edges or not self.errors:
            return False
        time, error = self.errors[-1]
        return time >= self.fb_edges[-1] and abs(error) <= LOCK_WINDOW_S

    def _milestone(self, phase, kind):
        delay = self.fit.divider_delay_s
        if kind == "launch":
            jitter = self.jitter_s * self.random.standard_normal() if self.jitter_s else 0.0
            self._schedule(self.time + delay + jitter, "fb_rise")
            count = self.divide
            self._milestones += [(phase + 1.5, "after"), (phase + 0.5 * count, "fall"), (phase + count, "launch")]
            self._milestones.sort()
        elif kind == "after":
            settled = self._within_window()
            self._schedule(self.time + delay, "lockwin_1" if settled else "lockwin_0")
        elif kind == "fall":
            self._schedule(self.time + delay, "fb_fall")

    def advance(self, until_s, ref_edges=()):
        """Move to until_s with the given reference rising edges; return the events (time, name, value)."""
        edges = [float(edge) for edge in ref_edges]
        if any(not math.isfinite(edge) for edge in edges) or any(b <= a for a, b in zip(edges, edges[1:])):
            raise FitError("reference edges must be finite and increasing")
        if edges and (edges[0] < self.time or edges[-1] > until_s):
            raise FitError(f"reference edges must lie in [{self.time}, {until_s}]")
        if until_s < self.time:
            raise FitError(f"cannot move back from {self.time} to {until_s}")
        output, self._output = self._output, []
        edges.reverse()

        while True:
            current, level = self._pump_current(self.v_c2), self._preset_level()
            step_end = until_s
            if edges:
                step_end = min(step_end, edges[-1])
            if self._timed:
                step_end = min(step_end, self._timed[0][0])
            if current:
                step_end = min(step_end, self.time + LONGEST_STEP)
            if self.time < self.fit.bias_settle_s:
                step_end = min(step_end, self.fit.bias_settle_s)
            longest = step_end - self.time

            reached = None
            if self._milestones:
                reached = self._time_to_phase(current, level, self._milestones[0][0], longest)
            if reached is not None:
                self._move(current, level, reached)
                phase, kind = self._milestones.pop(0)
                self._phase = phase
                self._milestone(phase, kind)
                continue
            self._move(current, level, longest)
            self.time = step_end

            if edges and edges[-1] <= self.time:
                self._reference(edges.pop())
            elif self._timed and self._timed[0][0] <= self.time:
                self._timed_event(heapq.heappop(self._timed)[2])
            elif self.time >= until_s:
                break

        output += self._output
        self._output = []
        return output

    # LOCK DEFINITION

    def lock_entry(self, since, limit_s):
        """Time at which the phase error entered the lock definition for good, counting only the cycles
        compared from since on, or inf if it has not held LOCK_HELD cycles by limit_s.

        A copy runs on with the controls held as they are and the reference on its grid, so the
        plant itself is left where it was. The later cycles decide whether an early entry held."""
        if self._last_ref is None:
            raise FitError("the plant has seen no reference edge to continue the grid from")
        if limit_s <= self.time:
            raise FitError(f"limit {limit_s} s is not after the plant's time {self.time} s")
        plant = self._copy()
        period = 1 / self.fit.fref
        while True:
            times = [time for time, _ in plant.errors if time >= since]
            errors = [error for time, error in plant.errors if time >= since]
            held = lock_cycles(errors) if errors else 0
            if held >= LOCK_HELD:
                return times[len(errors) - held]
            if plant.time >= limit_s:
                return math.inf
            until = min(plant.time + 10 * period, limit_s)
            first = plant._last_ref + period * math.ceil((plant.time - plant._last_ref) / period + 1e-9)
            plant.advance(until, list(numpy.arange(first, until, period)))

    def _copy(self):
        plant = copy.copy(self)
        plant.random = copy.deepcopy(self.random)
        for name in ("errors", "fb_edges", "_milestones", "_timed", "_output"):
            setattr(plant, name, list(getattr(self, name)))
        return plant
