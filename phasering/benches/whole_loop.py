"""The settling run on the whole transistor deck, from a preset band and vctrl with a phase error."""

import argparse
import json
import sys
import time as clock

import numpy

from .. import corners, measure, spice, waves
from . import inlock, loop, parts, whole

INITIAL_ERROR = 500e-12
RELEASE_EDGE = 3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    parser.add_argument("--divide", type=int, default=8)
    parser.add_argument("--cycles", type=int, default=250)
    args = parser.parse_args(argv)
    corner, vdd, divide = args.corner, parts.supplies(args.corner), args.divide
    if not 5 <= divide <= 8:
        raise ValueError(f"N = {divide} is outside 5 to 8")
    folder = spice.work_folder("whole_loop", f"{corner}_n{divide}")
    target = divide * whole.FREF
    period = 1 / whole.FREF

    # PRESET BAND AND TIMING AT VMID
    levels = loop.bias_levels(folder, corner)
    spice.run(folder, "bands", loop.ring_deck(corner, [(band, levels["vmid"]) for band in range(8)]))
    band = loop.choose_band(loop.frequencies(folder, 8, vdd), target)
    (folder / "timing").mkdir(exist_ok=True)
    ring_frequency, first_fb = inlock.timing(folder / "timing", corner, band, levels["vmid"], vdd)

    # The reference leads the fb edge that follows the release by INITIAL_ERROR.
    fb_period = divide / ring_frequency
    fb_at_release = first_fb + (RELEASE_EDGE - 1) * fb_period
    reference = fb_at_release - INITIAL_ERROR
    # The first reference edge comes next to the first fb edge, so the detector pairs them from the start.
    ref_delay = reference - round((reference - first_fb) / period) * period - 50e-12
    release = reference - 300e-12
    stop = release + args.cycles * period + 2e-9
    initial = {"xpll.xpfd.qb_up": vdd, "xpll.xpfd.qb_dn": vdd}
    saved = ["v(ref)", "v(fb)", "v(xpll.q0)", "v(xpll.vctrl)", "v(lane0)", "i(vdd)"]
    text = whole.deck("whole-deck settling run", corner, band, divide, ref_delay, inlock.RESET_UNTIL, release, release,
                      stop, saved, initial, max_step=25e-12)
    started = clock.time()
    spice.run(folder, "whole", text, minutes=600)
    wall = clock.time() - started

    table = waves.read_wrdata(folder / "whole.txt")
    time, ref, fb, q0, vctrl, current = waves.require(table, "time", "v(ref)", "v(fb)", "v(xpll.q0)", "v(xpll.vctrl)", "i(vdd)")
    ref_edges = measure.crossings(time, ref, vdd / 2, "rise")
    fb_edges = measure.crossings(time, fb, vdd / 2, "rise")
    errors = measure.phase_errors(ref_edges[ref_edges > release], fb_edges, period)
    counted = fb_edges[fb_edges > stop - 21 * period]
    record = {
        "corner": corner, "divide": divide, "band": band, "vmid": levels["vmid"], "ring_at_vmid_mhz": ring_frequency / 1e6,
        "cycles_run": len(errors), "initial_error_ps": errors[0] * 1e12, "final_error_ps": errors[-1] * 1e12,
        "lock_cycles": measure.lock_cycles(errors), "final_vctrl_v": float(vctrl[-1]),
        "count_errors_last_20": measure.count_errors(measure.crossings(time, q0, vdd / 2, "rise"), counted, divide),
        "power_mw_last_20": measure.average_power(time, -current, vdd, stop - 20 * period, stop) * 1e3,
        "simulated_ns": stop * 1e9, "wall_s": wall, "ns_per_wall_s": stop * 1e9 / wall,
    }
    (folder / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    numpy.savetxt(folder / "phase_errors.txt", numpy.column_stack([ref_edges[ref_edges > release][:len(errors)], errors]))
    step = max(1, len(time) // 20000)
    numpy.savetxt(folder / "vctrl.txt", numpy.column_stack([time[::step], vctrl[::step]]))
    for key, value in record.items():
        print(f"{key} = {value}" if isinstance(value, str) else f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, ValueError) as error:
        print(f"whole-deck settling run failed: {error}", file=sys.stderr)
        sys.exit(1)
