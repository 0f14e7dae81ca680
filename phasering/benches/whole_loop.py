"""The settling run on the whole transistor deck, from a preset band and vctrl with a phase error."""

import argparse
import json
import sys
import time as clock

import numpy

from .. import corners, measure, spice, waves
from . import blocks, parts, ringruns, whole

INITIAL_ERROR = 500e-12
# The static offset and the dn pulse width move by 16 ps between the default chgtol and 1e-16 in the
# whole-deck tolerance runs (Whole-deck settling run, Tolerances of the whole deck), so the record
# is taken at the finer charge tolerance.
TOLERANCES = {"chgtol": 1e-16}
RELEASE_EDGE = 3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    parser.add_argument("--divide", type=int, default=8)
    parser.add_argument("--cycles", type=int, default=250)
    parser.add_argument("--reuse", action="store_true", help="measure the waveforms of the last finished run again")
    parser.add_argument("--chgtol", type=float, default=TOLERANCES["chgtol"],
                        help="ngspice chgtol of the run (ngspice's own default is 1e-14)")
    args = parser.parse_args(argv)
    corner, vdd, divide = args.corner, parts.supplies(args.corner), args.divide
    if not 5 <= divide <= 8:
        raise ValueError(f"N = {divide} is outside 5 to 8")
    folder = spice.work_folder("whole_loop", f"{corner}_n{divide}")
    period = 1 / whole.FREF

    if args.reuse:
        setup = json.loads((folder / "setup.json").read_text())
        if (setup["corner"], setup["divide"]) != (corner, divide):
            raise ValueError(f"the last run in {folder} was at {setup['corner']}, N = {setup['divide']}")
        release, stop = setup["release_ns"] * 1e-9, setup["stop_ns"] * 1e-9
        wall = json.loads((folder / "wall.json").read_text())["wall_s"]
    else:
        release, stop, setup, text = prepare(folder, corner, divide, vdd, args.cycles, dict(TOLERANCES, chgtol=args.chgtol))
        started = clock.time()
        with whole.Progress(folder / "whole.log", stop, release, period):
            spice.run(folder, "whole", text, minutes=600, progress=True)
        wall = clock.time() - started
        (folder / "wall.json").write_text(json.dumps({"wall_s": wall}) + "\n")
    record = dict(setup, **analyse(folder, vdd, divide, release, stop, period, wall))
    (folder / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    failed = [key for key, value in record.items() if isinstance(value, str) and value.startswith("failed:")]
    for key, value in record.items():
        print(f"{key} = {value}" if isinstance(value, str) else f"{key} = {value:.6g}")
    if failed:
        print(f"whole-deck settling run: the run finished but {', '.join(failed)} could not be measured", file=sys.stderr)
        return 1
    return 0


def prepare(folder, corner, divide, vdd, cycles, tolerances):
    """Band and vctrl preset as the sequencer leaves them, the ring's timing there, and the deck released
    with the reference INITIAL_ERROR early."""
    target = divide * whole.FREF
    period = 1 / whole.FREF

    # PRESET BAND AND LEVEL
    levels = ringruns.bias_levels(folder, corner)
    spice.run(folder, "bands", ringruns.ring_deck(corner, [(band, levels["vmid"]) for band in range(8)]))
    # Four periods, since band 7 of the drawn ring runs near 300 MHz at vmid at ss.
    at_vmid = ringruns.frequencies(folder, 8, vdd, periods=ringruns.BAND_PERIODS)
    band = ringruns.choose_band(at_vmid, target)
    preset = "mid"
    if band in (0, 7):
        end_level = levels[blocks.PRESET_LEVELS[blocks.end_preset(band)]]
        (folder / "end").mkdir(exist_ok=True)
        spice.run(folder / "end", "end", ringruns.ring_deck(corner, [(band, end_level)]))
        preset = blocks.start_preset(band, at_vmid[band], float(ringruns.frequencies(folder / "end", 1, vdd, periods=ringruns.BAND_PERIODS)[0]), target)
    start_level = levels[blocks.PRESET_LEVELS[preset]]

    # TIMING AT THE START LEVEL
    (folder / "timing").mkdir(exist_ok=True)
    ring_frequency, first_fb = ringruns.timing(folder / "timing", corner, band, start_level, vdd)

    # The reference leads the fb edge that follows the release by INITIAL_ERROR.
    fb_period = divide / ring_frequency
    fb_at_release = first_fb + (RELEASE_EDGE - 1) * fb_period
    reference = fb_at_release - INITIAL_ERROR
    # The first reference edge comes next to the first fb edge, so the detector pairs them from the start.
    ref_delay = reference - round((reference - first_fb) / period) * period - 50e-12
    release = reference - 300e-12
    stop = release + cycles * period + 2e-9
    initial = {"xpll.xpfd.qb_up": vdd, "xpll.xpfd.qb_dn": vdd}
    saved = ["v(ref)", "v(fb)", "v(xpll.vctrl)", "v(lane0)", "i(vdd)", "v(xpll.up)", "v(xpll.dn)"]
    saved += [f"v(xpll.q{k})" for k in range(parts.PHASES)]  # the nine phases show the ring's token spacing
    setup = {"corner": corner, "divide": divide, "ring": "drawn" if spice.ring_drawn(whole.LEAVES) else "schematic", "band": band, "preset": preset, "vctrl_start": start_level, "chgtol": tolerances["chgtol"],
             "ring_at_start_mhz": ring_frequency / 1e6,
             "release_ns": release * 1e9, "stop_ns": stop * 1e9}
    (folder / "setup.json").write_text(json.dumps(setup, indent=1) + "\n")
    text = whole.deck("whole-deck settling run", corner, band, divide, ref_delay, ringruns.RESET_UNTIL, release, release,
                      stop, saved, initial, max_step=25e-12, preset=preset, tolerances=tolerances)
    return release, stop, setup, text


def figure(record, key, compute):
    """One figure of the record; a figure that cannot be measured is written down as failed, with its reason."""
    try:
        record[key] = compute()
    except (measure.MeasureError, waves.WaveError, ValueError, IndexError) as error:
        record[key] = f"failed: {error}"


def analyse(folder, vdd, divide, release, stop, period, wall):
    """Figures of a finished run from its waveforms; each is measured on its own, so one failure spoils no other."""
    table = waves.read_wrdata(folder / "whole.txt")
    time, ref, fb, q0, vctrl, current = waves.require(table, "time", "v(ref)", "v(fb)", "v(xpll.q0)", "v(xpll.vctrl)", "i(vdd)")
    end = float(time[-1])
    ref_edges = measure.crossings(time, ref, vdd / 2, "rise")
    fb_edges = measure.crossings(time, fb, vdd / 2, "rise")
    released = ref_edges[ref_edges > release]
    record = {"simulated_ns": end * 1e9, "wall_s": wall, "ns_per_wall_s": end * 1e9 / wall}
    errors = measure.phase_errors(released, fb_edges, period)
    numpy.savetxt(folder / "phase_errors.txt", numpy.column_stack([released[:len(errors)], errors]))
    step = max(1, len(time) // 20000)
    numpy.savetxt(folder / "vctrl.txt", numpy.column_stack([time[::step], vctrl[::step]]))
    record.update({"cycles_run": len(errors), "initial_error_ps": errors[0] * 1e12, "final_error_ps": errors[-1] * 1e12,
                   "final_vctrl_v": float(vctrl[-1])})
    figure(record, "lock_cycles", lambda: measure.lock_cycles(errors))
    # The last 20 reference periods end at the last sample, whatever the deck's written stop time.
    window = (end - 20 * period, end)
    counted = fb_edges[fb_edges > window[0] - period]
    figure(record, "count_errors_last_20",
           lambda: measure.count_errors(measure.crossings(time, q0, vdd / 2, "rise"), counted, divide))
    figure(record, "power_mw_last_20", lambda: measure.average_power(time, -current, vdd, *window) * 1e3)

    # A static phase offset balances the charge of unequal pump pulses, so the detector's pulse widths
    # in lock say which side of the pump delivers more charge.
    for name in ("up", "dn"):
        figure(record, f"{name}_pulse_ps_last_20", lambda name=name: whole.mean_high_time(table, f"v(xpll.{name})", vdd, window))

    # The spacing of the nine buffered phases after each reference edge shows the ring's token pattern.
    figure(record, "spacing", lambda: whole.spacing_per_cycle(folder, table, vdd, released[1:], period / divide))
    spacing = record.pop("spacing")
    if isinstance(spacing, str):
        record["spacing_error_ps_last_20"] = record["spacing_change_ps_last_20"] = spacing
    else:
        settled = spacing[-21:-1]
        figure(record, "spacing_error_ps_last_20", lambda: float(numpy.max(settled)) * 1e12)
        figure(record, "spacing_change_ps_last_20", lambda: float(numpy.ptp(settled)) * 1e12)
    return record


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, ValueError) as error:
        print(f"whole-deck settling run failed: {error}", file=sys.stderr)
        sys.exit(1)
