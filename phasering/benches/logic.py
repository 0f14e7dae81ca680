"""Logic bench: every cocotb case of pll_ctrl in Icarus around the loop model, as failed checks and reset unknowns."""

import argparse
import sys
import time

from .. import logicbench, spice

CASES = ["reset_outputs", "cold", "lor", "calibration", "scaled", "target_sweep", "jitter", "fb_sweep", "search_lor",
         "lol", "lane_moves", "parked_target"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="ignored: no transistor corner bears on RTL simulation")
    parser.add_argument("--cases", default=",".join(CASES), help="comma-separated subset, for work on one case")
    args = parser.parse_args(argv)
    cases = [case.strip() for case in args.cases.split(",") if case.strip()]
    unknown = [case for case in cases if case not in CASES]
    if not cases or unknown:
        raise logicbench.LogicError(f"cases must be some of {', '.join(CASES)}, got {args.cases!r}")

    started = time.time()
    folder = spice.work_folder("logic", "rtl")
    entries = logicbench.simulate(folder, cases)
    failed, figures, unfinished = logicbench.summarise(entries, cases)
    for entry in failed:
        print(f"# failed {entry['case']}.{entry['check']}: {entry['detail']}")
    for case in unfinished:
        print(f"# case {case} did not finish; see {folder / 'simulation.log'}")
    checks = sum(1 for entry in entries if "check" in entry)
    for name in ("cold_lock_flag_us", "cold_lock_phase_us", "lor_flag_ref_periods", "relock_flag_us", "relock_phase_us",
                 "sweep_vctrl_low", "sweep_vctrl_high"):
        if name in figures:
            print(f"# {name} {figures[name]:.4g}")
    if "reset_outputs" in cases and "reset_unknowns" not in figures:
        raise logicbench.LogicError("the reset case printed no reset_unknowns")
    print(f"# {checks} checks in {len(cases)} cases, {time.time() - started:.1f} s")
    print(f"failures = {len(failed) + len(unfinished)}")
    if "reset_unknowns" in figures:
        print(f"reset_unknowns = {figures['reset_unknowns']:g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (logicbench.LogicError, spice.SpiceError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
