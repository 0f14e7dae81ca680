"""make sweeps: the loop model by corner, N and band, and the settling run on transistors at the crossings."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time as clock
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from . import corners, spice
from .benches import loop as loop_bench
from .benches import model as model_bench
from .benches import parts, ringruns
from .model import FitError, LoopFit, margins

FREF = 100e6
DIVIDES = [5, 6, 7, 8]
LOCK_RANGE = ringruns.LOCK_RANGE
FOLDER = corners.ROOT / "build" / "sweeps"
PARTS = ["model", "loop"]
WHERE = ["lock", "low end", "high end"]
LOGIC_NAMES = model_bench.LOGIC_FIGURES + list(model_bench.LOCK_TIMES)
LOOP_NAMES = ["band", "lock_cycles", "final_error_ps", "final_vctrl_v", "initial_error_ps", "pullin_run_lock_us"]
LOOP_MODEL_NAMES = ["model_error_pct"]
# First guesses of a point's wall time, replaced by the mean of its part's points that passed
GUESS_MINUTES = {"model": 10.0, "loop": 15.0}
MODEL_MINUTES = 60
LOGIC_MINUTES = 25
LOOP_MINUTES = 60


class SweepError(RuntimeError):
    pass


# LIMITS

def limits(path=corners.LIMITS):
    """(min, max) of every figure that a locked row holds at every corner, by figure name.
    Rows held at named corners and stretch targets are left out."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise SweepError(f"{path}: {error}") from None
    found = {}
    for row in rows:
        if "corners" in row or row.get("stretch") or "figure" not in row:
            continue
        low, high = found.get(row["figure"], (-math.inf, math.inf))
        found[row["figure"]] = (max(low, row.get("min", -math.inf)), min(high, row.get("max", math.inf)))
    if not found:
        raise SweepError(f"{path} holds no row at every corner")
    return found


def judge(figures, bounds, bench):
    """Reasons that the figures miss their rows; bench names the figures' bench in the limits."""
    reasons = []
    for name, value in figures.items():
        key = f"{bench}.{name}"
        if key not in bounds:
            continue
        low, high = bounds[key]
        if not isinstance(value, (int, float)) or math.isnan(value):
            reasons.append(f"{name} is {value!r}")
        elif value < low:
            reasons.append(f"{name} {value:.4g} below {low:g}")
        elif value > high:
            reasons.append(f"{name} {value:.4g} above {high:g}")
    return reasons


# PRINTED FIGURES

def printed(text, names):
    """{name: value} of the lines 'name = value' that a bench printed, for each of the names.
    A name missing, printed twice or not a number is an error; inf stands for a case that never ended."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match[1] not in names:
            continue
        name, value = match[1], match[2]
        if name in found:
            raise SweepError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise SweepError(f"{name} = {value!r} is not a number") from None
        if math.isnan(number):
            raise SweepError(f"{name} = {value!r} is not a number")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise SweepError(f"no {', '.join(missing)} printed")
    return found


def last_error(text):
    lines = [line.strip() for line in text.strip().splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


# MARGINS

def worst_where(by_where):
    """The place of the smallest phase margin among {where: figures}."""
    if not by_where:
        raise SweepError("no margins to compare")
    return min(by_where, key=lambda where: by_where[where]["phase_margin_deg"])


def no_band_reason(fit, divide, low=LOCK_RANGE[0], high=LOCK_RANGE[1]):
    """Why no band holds N x fref inside the control range, from the fitted band curves."""
    target = divide * fit.fref
    fastest = max(range(len(fit.bands)), key=lambda band: fit.ring(band)(high))
    slowest = min(range(len(fit.bands)), key=lambda band: fit.ring(band)(low))
    top, bottom = fit.ring(fastest)(high), fit.ring(slowest)(low)
    if target > top:
        return f"the fastest band {fastest} reaches {top / 1e6:.1f} MHz at {high:g} V"
    if target < bottom:
        return f"the slowest band {slowest} runs at {bottom / 1e6:.1f} MHz at {low:g} V"
    return f"{target / 1e6:.0f} MHz falls between the bands' ranges"


def held_bands(fit, divide):
    return [band for band in range(len(fit.bands)) if fit.lock_point(band, divide * fit.fref, *LOCK_RANGE) is not None]


def margin_points(fit, corner, bounds):
    """One point for every N and band that holds N x fref, and a failed point for every N that no band holds."""
    points = []
    for divide in DIVIDES:
        bands = held_bands(fit, divide)
        if not bands:
            points.append(point("margin", corner, divide, None, "fail", f"no band holds {divide * 100} MHz inside "
                                f"{LOCK_RANGE[0]} to {LOCK_RANGE[1]} V: {no_band_reason(fit, divide)}"))
        for band in bands:
            vlock = fit.lock_point(band, divide * fit.fref, *LOCK_RANGE)
            try:
                by_where = {where: margins(fit, band, divide, vctrl) for where, vctrl in zip(WHERE, (vlock, *LOCK_RANGE))}
            except FitError as error:
                points.append(point("margin", corner, divide, band, "fail", f"no margins: {error}"))
                continue
            worst = worst_where(by_where)
            figures = {"vlock_v": vlock, "phase_margin_deg": by_where[worst]["phase_margin_deg"], "worst_where": worst,
                       "crossover_mhz": by_where["lock"]["crossover_hz"] / 1e6, "bandwidth_mhz": by_where["lock"]["bandwidth_hz"] / 1e6,
                       "kvco_per_v": by_where["lock"]["kvco_hz_v"] / by_where["lock"]["frequency_hz"]}
            for where in WHERE:
                figures[f"pm_{where.replace(' ', '_')}_deg"] = by_where[where]["phase_margin_deg"]
                figures[f"fc_{where.replace(' ', '_')}_mhz"] = by_where[where]["crossover_hz"] / 1e6
            reasons = judge({"phase_margin_deg": figures["phase_margin_deg"]}, bounds, "model")
            reason = f"at the {worst}: {reasons[0]}" if reasons else ""
            points.append(point("margin", corner, divide, band, "fail" if reasons else "pass", reason, figures))
    return points


# POINTS

def point(part, corner, divide, band, status, reason="", figures=None):
    return {"part": part, "corner": corner, "divide": divide, "band": band, "status": status, "reason": reason,
            "figures": figures or {}}


class Task:
    def __init__(self, part, corner, divide=None):
        self.part, self.corner, self.divide = part, corner, divide
        self.state, self.doing, self.points = "waiting", "", []
        self.started = self.finished = None
        self.fit = self.top = None

    @property
    def name(self):
        return f"{self.part} {self.corner}" + (f" N = {self.divide}" if self.divide else "")


def loop_folder(corner, divide):
    return corners.ROOT / "build" / "loop" / (corner if divide == loop_bench.DIVIDE else f"{corner}_n{divide}")


def newest_log(folder):
    logs = sorted(Path(folder).rglob("*.log"), key=lambda path: path.stat().st_mtime) if Path(folder).is_dir() else []
    return logs[-1] if logs else None


# MODEL PART

def run_command(arguments, log, minutes):
    try:
        done = subprocess.run([sys.executable, "-m", *arguments], cwd=corners.ROOT, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SweepError(f"{' '.join(arguments)} ran over {minutes} minutes") from None
    Path(log).write_text(done.stdout + ("\n# stderr\n" + done.stderr if done.stderr else ""))
    return done


def model_part(task, folder, bounds):
    """Model bench with the step at the highest N that band 0 reaches, its margins, then the logic's cases by N."""
    corner, vdd = task.corner, parts.supplies(task.corner)
    where = folder / "model" / corner
    if where.exists():
        shutil.rmtree(where)
    where.mkdir(parents=True)

    # The model bench steps the ring about the lock point of one N, so it needs one that band 0 reaches.
    task.doing = "band 0 at 1.2 V"
    spice.run(where / "probe", "probe", ringruns.ring_deck(corner, [(0, LOCK_RANGE[1])], run=model_bench.RING_RUN))
    fastest = task.top = float(model_bench.ring_frequencies(where / "probe", 1, vdd)[0])
    steps = [divide for divide in DIVIDES if divide * FREF <= fastest][::-1]
    if not steps:
        task.points.append(point("fit", corner, None, None, "fail", f"band 0 reaches {fastest / 1e6:.1f} MHz at "
                                 f"{LOCK_RANGE[1]} V, below {DIVIDES[0] * 100} MHz", {"band0_top_mhz": fastest / 1e6}))
        return
    reasons = []
    for divide in steps:
        task.doing = f"model bench, step at N = {divide}"
        done = run_command(["phasering.benches.model", "--corner", corner, "--no-logic", "--step-divide", str(divide)],
                           where / f"model_n{divide}.txt", MODEL_MINUTES)
        if done.returncode == 0:
            break
        reasons.append(f"step at N = {divide}: {last_error(done.stderr or done.stdout)}")
        if "does not reach" not in reasons[-1] and "does not hold" not in reasons[-1]:
            break
    else:
        done = None
    if done is None or done.returncode != 0:
        task.points.append(point("fit", corner, None, None, "fail", "; ".join(reasons), {"band0_top_mhz": fastest / 1e6}))
        return
    shutil.copy(corners.ROOT / "build" / "model" / corner / "fit.json", where / "fit.json")
    fit = task.fit = LoopFit.from_json(where / "fit.json")
    nominal = printed(done.stdout, ["crossover_mhz", "phase_margin_deg", "icp_ua", "ring_lag_ns"])
    figures = {"step_divide": divide, "band0_top_mhz": fastest / 1e6, "band7_bottom_mhz": fit.ring(7)(LOCK_RANGE[0]) / 1e6,
               "crossover_step_mhz": nominal["crossover_mhz"], "icp_step_ua": nominal["icp_ua"], "ring_lag_ns": nominal["ring_lag_ns"]}
    note = f"step at N = {divide}" + (f" after {'; '.join(reasons)}" if reasons else "")
    task.points.append(point("fit", corner, None, None, "pass", note, figures))
    task.points += margin_points(fit, corner, bounds)

    # LOGIC
    for divide in DIVIDES:
        if not held_bands(fit, divide):
            task.points.append(point("logic", corner, divide, None, "not run", f"no band holds {divide * 100} MHz"))
            continue
        task.doing = f"logic N = {divide}"
        task.points.append(logic_point(corner, divide, where, bounds))


def logic_point(corner, divide, where, bounds):
    done = run_command(["phasering.logicbench", "--fit", str(where / "fit.json"), "--cases", "cold,lor", "--divide", str(divide),
                        "--folder", str(where / f"logic_n{divide}")], where / f"logic_n{divide}.txt", LOGIC_MINUTES)
    if done.returncode != 0:
        return point("logic", corner, divide, None, "fail", f"logic runner: {last_error(done.stderr or done.stdout)}")
    try:
        lines = model_bench.logic_lines(done.stdout)
        figures = printed("\n".join(lines), LOGIC_NAMES)
    except (spice.SpiceError, SweepError) as error:
        return point("logic", corner, divide, None, "fail", f"logic output: {error}")
    reasons = judge(figures, bounds, "model")
    reasons += [line.split("# failed ", 1)[1] for line in lines if "# failed " in line]
    return point("logic", corner, divide, None, "fail" if reasons else "pass", "; ".join(reasons), figures)


# TRANSISTOR PART

def reachable(model, divide):
    """Whether a band holds N x fref at the model task's corner: by its fit, else by band 0 at 1.2 V."""
    if model is None:
        return False
    if model.fit is not None:
        return bool(held_bands(model.fit, divide))
    return model.top is not None and divide * FREF <= model.top


def loop_part(task, folder, bounds, model):
    corner, divide = task.corner, task.divide
    if model is None or (model.fit is None and model.top is None):
        task.points.append(point("loop", corner, divide, None, "not run", "the corner has no model fit nor band 0 probe"))
        return
    if not reachable(model, divide):
        source = "the model fit" if model.fit is not None else f"band 0 at 1.2 V ({model.top / 1e6:.1f} MHz)"
        task.points.append(point("loop", corner, divide, None, "not run", f"no band holds {divide * 100} MHz by {source}"))
        return
    task.doing = "loop bench"
    where = folder / "loop"
    where.mkdir(parents=True, exist_ok=True)
    done = run_command(["phasering.benches.loop", "--corner", corner, "--divide", str(divide)],
                       where / f"{corner}_n{divide}.txt", LOOP_MINUTES)
    try:
        figures = printed(done.stdout, LOOP_NAMES)
    except SweepError as error:
        task.points.append(point("loop", corner, divide, None, "fail",
                                 f"loop bench: {last_error(done.stderr or done.stdout)} ({error})"))
        return
    reasons = []
    try:
        figures.update(printed(done.stdout, LOOP_MODEL_NAMES))
    except SweepError:
        reasons.append(f"no model comparison: {last_error(done.stderr or done.stdout)}")
    reasons = judge(figures, bounds, "loop") + reasons
    band = int(figures.pop("band"))
    task.points.append(point("loop", corner, divide, band, "fail" if reasons or done.returncode else "pass", "; ".join(reasons), figures))


# PROGRESS

def settling_progress(now_ns):
    """Stop time (ns) and reference cycles done of the loop bench's settling run at a simulated time."""
    stop = loop_bench.RELEASE + loop_bench.CYCLES / FREF + 2e-9
    return stop * 1e9, max(0.0, (now_ns * 1e-9 - loop_bench.RELEASE) * FREF)


def time_left(remaining, running, workers):
    """Minutes left: the guesses of the waiting points and what the running ones have left, shared over the workers."""
    return (sum(remaining) + sum(max(1.0, left) for left in running)) / max(1, workers)


def describe_running(task, guess):
    """A running point's state and the minutes it has left."""
    elapsed = (clock.time() - task.started) / 60
    text = f"{task.name}: {task.doing}"
    left = guess - elapsed
    if task.part == "loop" and task.doing == "loop bench":
        log = newest_log(loop_folder(task.corner, task.divide))
        if log is not None and log.name == "settling.log":
            now = spice.progress_ns(log)
            if now:
                stop, cycles = settling_progress(now)
                started = (log.parent / "settling.sp").stat().st_mtime
                rate = now / max(1.0, clock.time() - started)
                left = (stop - now) / rate / 60
                text += f", settling run {now:.0f} of {stop:.0f} ns, {cycles:.0f} of {loop_bench.CYCLES} reference cycles"
            else:
                text += ", settling run starting"
        elif log is not None:
            text += f", {log.stem} run"
    elif task.part == "model" and task.doing.startswith("model bench"):
        log = newest_log(corners.ROOT / "build" / "model" / task.corner)
        if log is not None:
            text += f", {log.stem} run"
    return f"{text} ({elapsed:.0f} min in)", left


# SWEEP

class Sweep:
    def __init__(self, tasks, folder, workers, budget_minutes, record):
        self.tasks, self.folder, self.workers, self.record = tasks, folder, workers, record
        self.bounds = limits()
        self.lock = threading.Condition()
        self.started = clock.time()
        self.deadline = self.started + budget_minutes * 60 if budget_minutes else None

    def fit_of(self, corner):
        return next((task for task in self.tasks if task.part == "model" and task.corner == corner), None)

    def ready(self, task):
        if task.part == "model":
            return True
        model = self.fit_of(task.corner)
        return model is None or model.state == "done"

    def order(self, task, index):
        """Crossing fits first, then each crossing's highest N on transistors, then the locked corners'
        fits, then the further N on transistors."""
        if task.part == "model":
            return (0 if task.corner in corners.CROSSINGS else 2, index)
        model = self.fit_of(task.corner)
        above = len([divide for divide in DIVIDES if divide > task.divide and reachable(model, divide)])
        return (1 if above == 0 else 3 + above, index)

    def pick(self):
        with self.lock:
            while True:
                waiting = [(index, task) for index, task in enumerate(self.tasks) if task.state == "waiting"]
                if not waiting:
                    return None
                if self.deadline and clock.time() > self.deadline:
                    for _, task in waiting:
                        task.state = "done"
                        task.points.append(point(task.part if task.part == "loop" else "fit", task.corner, task.divide, None,
                                                 "not run", "the sweep's time budget ran out before it started"))
                    self.save()
                    return None
                ready = [(self.order(task, index), task) for index, task in waiting if self.ready(task)]
                if ready:
                    task = min(ready, key=lambda entry: entry[0])[1]
                    task.state, task.started = "running", clock.time()
                    return task
                self.lock.wait(30)

    def work(self):
        while (task := self.pick()) is not None:
            try:
                if task.part == "model":
                    model_part(task, self.folder, self.bounds)
                else:
                    loop_part(task, self.folder, self.bounds, self.fit_of(task.corner))
            except Exception as error:
                task.points.append(point("fit" if task.part == "model" else task.part, task.corner, task.divide, None, "fail",
                                         f"{type(error).__name__}: {error}"))
            with self.lock:
                task.state, task.finished = "done", clock.time()
                self.save()
                self.lock.notify_all()
            print(f"# done {task.name} in {(task.finished - task.started) / 60:.1f} min: "
                  + ", ".join(f"{entry['status']}" + (f" ({entry['reason']})" if entry["status"] != "pass" and entry["reason"] else "")
                              for entry in task.points[:1]), flush=True)

    def guess(self, part):
        # A point that stopped early on a failure says little about the time of one that runs to its end.
        times = [(task.finished - task.started) / 60 for task in self.tasks if task.part == part and task.finished
                 and task.points and task.points[0]["status"] == "pass"]
        return sum(times) / len(times) if times else GUESS_MINUTES[part]

    def report(self):
        with self.lock:
            done = sum(task.state == "done" for task in self.tasks)
            running = [task for task in self.tasks if task.state == "running"]
            waiting = [task for task in self.tasks if task.state == "waiting"]
        lines, lefts = [], []
        for task in running:
            text, left = describe_running(task, self.guess(task.part))
            lines.append(text)
            lefts.append(left)
        remaining = [self.guess(task.part) for task in waiting]
        total = time_left(remaining, lefts, self.workers)
        elapsed = (clock.time() - self.started) / 60
        print(f"# {elapsed:.0f} min: {done} of {len(self.tasks)} points done, about {total:.0f} min left"
              + "".join(f"\n#   {line}" for line in lines), flush=True)

    def save(self):
        points = [entry for task in self.tasks for entry in task.points]
        self.record["finished"] = datetime.now(timezone.utc).isoformat(timespec="seconds")
        self.record["wall_minutes"] = round((clock.time() - self.started) / 60, 1)
        path = self.folder / "results.json"
        path.with_suffix(".tmp").write_text(json.dumps({"run": self.record, "points": points}, indent=1) + "\n")
        path.with_suffix(".tmp").replace(path)

    def run(self, every=60):
        threads = [threading.Thread(target=self.work, daemon=True) for _ in range(self.workers)]
        for thread in threads:
            thread.start()
        while any(thread.is_alive() for thread in threads):
            threads[0].join(every)
            if any(thread.is_alive() for thread in threads):
                self.report()
        for thread in threads:
            thread.join()
        self.save()


# RECORD TABLES

STATUSES = ["fail", "not run", "pass"]


def read_results(path):
    """The run and its points from a results file; a file that is not one fails."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such results file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("run"), dict) or not isinstance(data.get("points"), list):
        raise SweepError(f"{path}: expected a run and a list of points")
    for key in ("command", "commit", "ring"):
        if key not in data["run"]:
            raise SweepError(f"{path}: the run has no {key}")
    for index, entry in enumerate(data["points"]):
        if not isinstance(entry, dict) or set(point("", "", None, None, "")) - set(entry):
            raise SweepError(f"{path}: point {index} is not a point")
        if entry["status"] not in STATUSES:
            raise SweepError(f"{path}: point {index} has status {entry['status']!r}")
    return data["run"], data["points"]


def table(header, rows):
    """A simple reStructuredText table, or a line saying there is none."""
    if not rows:
        return "None.\n"
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule, ""])


def number(entry, name, digits):
    value = entry["figures"].get(name)
    if value is None:
        return "--"
    return "inf" if isinstance(value, float) and math.isinf(value) else f"{value:.{digits}f}"


def where(entry):
    return [entry["corner"], entry["divide"] or "--", "--" if entry["band"] is None else entry["band"]]


def tables(run, points):
    """The record's tables: failures, points not run, then each part's figures."""
    order = {corner: index for index, corner in enumerate(["tt", "ss", "ff", *corners.CROSSINGS])}
    points = sorted(points, key=lambda entry: (order.get(entry["corner"], len(order)), entry["divide"] or 0,
                                                -1 if entry["band"] is None else entry["band"]))
    parts_order = ["fit", "margin", "logic", "loop"]
    by_status = lambda status: sorted((entry for entry in points if entry["status"] == status),
                                      key=lambda entry: parts_order.index(entry["part"]))
    blocks = [f"Failures\n~~~~~~~~\n\n" + table(["Part", "Corner", "N", "Band", "Reason"],
                                                 [[entry["part"], *where(entry), entry["reason"]] for entry in by_status("fail")]),
              f"Not run\n~~~~~~~\n\n" + table(["Part", "Corner", "N", "Band", "Reason"],
                                               [[entry["part"], *where(entry), entry["reason"]] for entry in by_status("not run")])]
    fits = [entry for entry in points if entry["part"] == "fit" and entry["status"] != "not run"]
    blocks.append("Model fits\n~~~~~~~~~~\n\n" + table(
        ["Corner", "Step N", "Band 0 at 1.2 V (MHz)", "Band 7 at 0.5 V (MHz)", "Crossover at step N (MHz)", "Ring lag (ns)", "Status"],
        [[entry["corner"], entry["figures"].get("step_divide", "--"), number(entry, "band0_top_mhz", 1),
          number(entry, "band7_bottom_mhz", 1), number(entry, "crossover_step_mhz", 3), number(entry, "ring_lag_ns", 3),
          entry["status"]] for entry in fits]))
    margin = [entry for entry in points if entry["part"] == "margin"]
    blocks.append("Margins\n~~~~~~~\n\n" + table(
        ["Corner", "N", "Band", "vlock (V)", "PM lock", "PM 0.5 V", "PM 1.2 V", "fc lock (MHz)", "fc 0.5 V", "fc 1.2 V", "Status"],
        [[*where(entry), number(entry, "vlock_v", 3), number(entry, "pm_lock_deg", 1), number(entry, "pm_low_end_deg", 1),
          number(entry, "pm_high_end_deg", 1), number(entry, "fc_lock_mhz", 2), number(entry, "fc_low_end_mhz", 2),
          number(entry, "fc_high_end_mhz", 2), entry["status"]] for entry in margin]))
    logic = [entry for entry in points if entry["part"] == "logic"]
    blocks.append("Cold start and relock\n~~~~~~~~~~~~~~~~~~~~~\n\n" + table(
        ["Corner", "N", "Cold start (us)", "Relock (us)", "Loss flagged (periods)", "Runts", "Lanes parked", "Status"],
        [[entry["corner"], entry["divide"], number(entry, "cold_lock_us", 2), number(entry, "relock_us", 2),
          number(entry, "lor_flag_ref_periods", 2), number(entry, "lor_runt_pulses", 0), number(entry, "lor_lanes_parked_low", 0),
          entry["status"]] for entry in logic]))
    loop = [entry for entry in points if entry["part"] == "loop"]
    blocks.append("Settling run on transistors\n~~~~~~~~~~~~~~~~~~~~~~~~~~~\n\n" + table(
        ["Corner", "N", "Band", "Cycles held", "Model error (%)", "Final error (ps)", "Final vctrl (V)", "Lock entry (us)", "Status"],
        [[*where(entry), number(entry, "lock_cycles", 0), number(entry, "model_error_pct", 2), number(entry, "final_error_ps", 2),
          number(entry, "final_vctrl_v", 3), number(entry, "pullin_run_lock_us", 3), entry["status"]] for entry in loop]))
    heading = (f"Tables written by ``python -m phasering.sweeps --tables`` from the results of ``{run['command']}`` "
               f"at commit {run['commit']} on the {run['ring']}.\n\n")
    return heading + "\n".join(blocks)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=corners.ROOT, capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=corners.ROOT, capture_output=True,
                               text=True).stdout.strip()
    except FileNotFoundError:
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


def names(text, known, what):
    chosen = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in chosen if name not in known]
    if not chosen or unknown:
        raise SweepError(f"{what} must be some of {', '.join(map(str, known))}, got {text!r}")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    everywhere = ["tt", "ss", "ff", *corners.CROSSINGS]
    parser.add_argument("--corners", default=",".join(everywhere), help="corners of the model part")
    parser.add_argument("--crossings", default=",".join(corners.CROSSINGS), help="corners of the transistor part")
    parser.add_argument("--divides", default="5,6,7,8", help="N of the transistor part")
    parser.add_argument("--parts", default="model,loop", help="model, loop or both")
    parser.add_argument("--workers", type=int, default=2, help="points run side by side, each on one core")
    parser.add_argument("--minutes", type=float, help="start no point after this many minutes")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--tables", metavar="RESULTS", help="print the record's tables from a results file and stop")
    args = parser.parse_args(argv)
    if args.tables:
        print(tables(*read_results(args.tables)), end="")
        return 0
    chosen = names(args.corners, everywhere, "corners")
    crossings = names(args.crossings, everywhere, "crossings")
    divides = [int(divide) for divide in names(args.divides, list(map(str, DIVIDES)), "divides")]
    chosen_parts = names(args.parts, PARTS, "parts")

    # The transistor part takes its reachable N from the model fit of its corner.
    fitted = (set(chosen) if "model" in chosen_parts else set()) | (set(crossings) if "loop" in chosen_parts else set())
    tasks = [Task("model", corner) for corner in sorted(fitted, key=everywhere.index)]
    if "loop" in chosen_parts:
        tasks += [Task("loop", corner, divide) for corner in crossings for divide in sorted(divides, reverse=True)]
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = {"command": " ".join(["python -m phasering.sweeps", *(argv if argv is not None else sys.argv[1:])]),
              "commit": commit(), "ring": parts.ring_kind(), "ring_netlist": os.environ.get("RING_NETLIST", ""),
              "started": datetime.now(timezone.utc).isoformat(timespec="seconds"), "budget_minutes": args.minutes}
    print(f"# sweep of {len(tasks)} points on the {record['ring']}, {args.workers} at a time, commit {record['commit']}", flush=True)
    sweep = Sweep(tasks, folder, args.workers, args.minutes, record)
    sweep.run()
    points = [entry for task in tasks for entry in task.points]
    failed = [entry for entry in points if entry["status"] == "fail"]
    print(f"# {len(points)} results, {len(failed)} failed, {sum(entry['status'] == 'not run' for entry in points)} not run; "
          f"{folder / 'results.json'}")
    for entry in failed:
        print(f"# failed {entry['part']} {entry['corner']}" + (f" N = {entry['divide']}" if entry["divide"] else "")
              + (f" band {entry['band']}" if entry["band"] is not None else "") + f": {entry['reason']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, corners.CornerError) as error:
        print(f"sweeps failed: {error}", file=sys.stderr)
        sys.exit(1)
