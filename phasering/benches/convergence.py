"""Whole-deck convergence study: the inlock deck run for many reference cycles at one set of tolerances.

The same lock point (prepared once per corner) is run at each setting in its own folder, so the
settings can run side by side, one ngspice thread each; `--compare` then prints how far each
setting's figures lie from the finest one. Outside CI; its runs are recorded in the loop record.
"""

import argparse
import json
import sys
import time as clock

import numpy

from .. import corners, measure, spice, waves
from . import parts, ringruns, whole

SETTINGS = whole.TOLERANCE_SETTINGS
OFFSET = 300e-12


def prepare(folder, corner, vdd):
    """Band, vctrl for 800 MHz and the first fb edge, by secant steps over ring-and-divider timing runs."""
    levels = ringruns.bias_levels(folder, corner)
    at_vmid = ringruns.bands_at_vmid(folder, corner, levels, vdd)
    band = ringruns.choose_band(at_vmid, ringruns.DIVIDE * whole.FREF)
    (folder / "fit").mkdir(exist_ok=True)
    spice.run(folder / "fit", "fit", ringruns.ring_deck(corner, [(band, v) for v in ringruns.FIT_CONTROL], run=ringruns.FIT_RUN))
    fitted = ringruns.frequencies(folder / "fit", len(ringruns.FIT_CONTROL), vdd)
    vlock, first_fb, _ = ringruns.lock_point(folder, corner, band, fitted, vdd)
    point = {"corner": corner, "band": band, "vlock": vlock, "first_fb": first_fb}
    (folder / "lock.json").write_text(json.dumps(point, indent=1) + "\n")
    return point


def deck(point, vdd, cycles, setting):
    tolerances, max_step = SETTINGS[setting]
    period = 1 / whole.FREF
    ref_delay = point["first_fb"] - OFFSET - 50e-12
    release = point["first_fb"] + 1e-9
    stop = release + cycles * period + 2e-9
    vlock = point["vlock"]
    initial = {"xpll.vctrl": vlock, "xpll.xfilter.zero": vlock, "xpll.xpfd.qb_up": vdd, "xpll.xpfd.qb_dn": vdd}
    saved = ["v(ref)", "v(fb)", "v(xpll.xfilter.zero)", "v(xpll.vctrl)", "i(vdd)", "v(xpll.up)", "v(xpll.dn)"]
    saved += [f"v(xpll.q{k})" for k in range(parts.PHASES)]
    text = whole.deck(f"convergence {setting}", point["corner"], point["band"], ringruns.DIVIDE, ref_delay, ringruns.RESET_UNTIL,
                      release, 0, stop, saved, initial, max_step=max_step, tolerances=tolerances)
    return release, stop, text


def analyse(folder, vdd, release, stop):
    period = 1 / whole.FREF
    table = waves.read_wrdata(folder / "whole.txt")
    time, ref, fb, zero, current = waves.require(table, "time", "v(ref)", "v(fb)", "v(xpll.xfilter.zero)", "i(vdd)")
    ref_edges = measure.crossings(time, ref, vdd / 2, "rise")
    fb_edges = measure.crossings(time, fb, vdd / 2, "rise")
    released = ref_edges[ref_edges > release]
    errors = measure.phase_errors(released, fb_edges, period)
    window = (float(time[-1]) - 10 * period, float(time[-1]))
    spacing = whole.spacing_per_cycle(folder, table, vdd, released[1:], period / ringruns.DIVIDE)
    return {
        "errors_ps": [float(e) * 1e12 for e in errors],
        "spacing_ps": [float(e) * 1e12 for e in spacing],
        "up_ps_last_10": whole.mean_high_time(table, "v(xpll.up)", vdd, window),
        "dn_ps_last_10": whole.mean_high_time(table, "v(xpll.dn)", vdd, window),
        "zero_mv_change": float(zero[-1] - numpy.interp(release, time, zero)) * 1e3,
        "power_mw_last_10": measure.average_power(time, -current, vdd, *window) * 1e3,
        "time_points": len(time),
    }


def compare(folder):
    """Largest difference of each figure from the finest setting that has finished."""
    records = {name: json.loads((folder / name / "record.json").read_text())
               for name in SETTINGS if (folder / name / "record.json").exists()}
    if not records:
        raise ValueError(f"no finished setting in {folder}")
    reference = [name for name in SETTINGS if name in records][-1]
    base = records[reference]
    print(f"# differences from setting {reference}")
    for name, record in records.items():
        cycles = min(len(record["errors_ps"]), len(base["errors_ps"]))
        spaced = min(len(record["spacing_ps"]), len(base["spacing_ps"]))
        error = numpy.abs(numpy.subtract(record["errors_ps"][:cycles], base["errors_ps"][:cycles]))
        space = numpy.abs(numpy.subtract(record["spacing_ps"][:spaced], base["spacing_ps"][:spaced]))
        print(f"{name}: {record['wall_s'] / 60:.1f} min, {record['time_points']} points, final error {record['errors_ps'][-1]:+.2f} ps, "
              f"phase error worst difference {error.max():.2f} ps (cycle {int(error.argmax())}), "
              f"spacing worst difference {space.max():.3f} ps, up {record['up_ps_last_10']:.1f} dn {record['dn_ps_last_10']:.1f} ps, "
              f"C1 moved {record['zero_mv_change']:+.3f} mV, power {record['power_mw_last_10']:.3f} mW")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    parser.add_argument("--setting", choices=list(SETTINGS))
    parser.add_argument("--cycles", type=int, default=30)
    parser.add_argument("--prepare", action="store_true", help="find the lock point once for this corner")
    parser.add_argument("--compare", action="store_true")
    args = parser.parse_args(argv)
    corner, vdd = args.corner, parts.supplies(args.corner)
    folder = spice.work_folder("convergence", corner)
    if args.compare:
        return compare(folder)
    if args.prepare:
        print(json.dumps(prepare(folder, corner, vdd)))
        return 0
    if not args.setting:
        raise ValueError("name a --setting, or --prepare or --compare")
    point = json.loads((folder / "lock.json").read_text())
    run_folder = folder / args.setting
    run_folder.mkdir(exist_ok=True)
    release, stop, text = deck(point, vdd, args.cycles, args.setting)
    started = clock.time()
    with whole.Progress(run_folder / "whole.log", stop, release, 1 / whole.FREF):
        spice.run(run_folder, "whole", text, minutes=900, progress=True)
    record = dict(analyse(run_folder, vdd, release, stop), setting=args.setting, wall_s=clock.time() - started)
    (run_folder / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    print(json.dumps({key: value for key, value in record.items() if not isinstance(value, list)}))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, ValueError, OSError) as error:
        print(f"convergence study failed: {error}", file=sys.stderr)
        sys.exit(1)
