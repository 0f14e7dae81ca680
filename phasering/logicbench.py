"""pll_ctrl in Icarus through cocotb, closed around the loop model: cold start and loss of reference on one fit."""

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TB = ROOT / "tb"
TOP = "logic_top"
TEST_MODULE = "test_pll_ctrl"
RUNNER_CASES = {"cold": ["cold"], "lor": ["lor"]}
RUNNER_FIGURES = {
    "cold": ["cold_lock_flag_us", "cold_lock_phase_us"],
    "lor": ["lor_flag_ref_periods", "lor_runt_pulses", "lor_lanes_parked_low", "relock_flag_us", "relock_phase_us"],
}
SIMULATION_MINUTES = 20


class LogicError(RuntimeError):
    pass


def sources():
    found = sorted(RTL.glob("*.sv")) + [TB / f"{TOP}.sv"]
    missing = [path for path in [RTL / "pll_ctrl.sv", TB / f"{TOP}.sv", TB / f"{TEST_MODULE}.py"] if not path.is_file()]
    if missing:
        raise LogicError(f"missing {', '.join(str(path) for path in missing)}")
    return found


def simulate(folder, tests, environment=None, minutes=SIMULATION_MINUTES):
    """Build logic_top and run the named cocotb tests; return the results file's entries."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.jsonl"
    results.unlink(missing_ok=True)
    compiled = folder / "logic_top.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), "-s", TOP, *map(str, sources())],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed: {(build.stderr or build.stdout).strip()[:2000]}")

    try:
        import find_libpython
        from cocotb_tools import config
    except ImportError as error:
        raise LogicError(f"cocotb is not installed: {error}") from None
    libpython = find_libpython.find_libpython()
    if libpython is None:
        raise LogicError("no libpython for cocotb to load")
    env = dict(os.environ)
    env.update(environment or {})
    env.update({
        "COCOTB_TOPLEVEL": TOP,
        "COCOTB_TEST_MODULES": TEST_MODULE,
        "COCOTB_TEST_FILTER": r"(^|\.)(" + "|".join(tests) + ")$",
        "COCOTB_RESULTS_FILE": str(folder / "results.xml"),
        "TOPLEVEL_LANG": "verilog",
        "PYGPI_PYTHON_BIN": sys.executable,
        "GPI_USERS": f"{libpython};{config.pygpi_entry_point()}",
        "PYTHONPATH": os.pathsep.join([str(TB), str(ROOT)] + [p for p in sys.path if p]),
        "LOGIC_RESULTS": str(results),
        "COCOTB_RANDOM_SEED": "1",
    })
    command = ["vvp", "-m", config.lib_entry("vpi", "icarus"), str(compiled), "-none"]
    try:
        with open(folder / "simulation.log", "w") as log:
            done = subprocess.run(command, cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise LogicError(f"simulation ran over {minutes} minutes") from None
    if done.returncode != 0:
        raise LogicError(f"vvp exited with {done.returncode}; see {folder / 'simulation.log'}")
    return read_results(results)


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"{path}: the simulation wrote no results")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
        except json.JSONDecodeError:
            raise LogicError(f"{path}:{number}: not a result line: {line[:80]!r}") from None
        if not isinstance(entry, dict) or "case" not in entry or not ({"check", "figure", "done"} & set(entry)):
            raise LogicError(f"{path}:{number}: not a result line: {line[:80]!r}")
        entries.append(entry)
    return entries


def summarise(entries, cases):
    """(failed checks, figures, unfinished cases) of the named cases."""
    failed = [entry for entry in entries if "check" in entry and not entry["ok"]]
    figures = {}
    for entry in entries:
        if "figure" in entry:
            figures[entry["figure"]] = entry["value"]
    finished = {entry["case"] for entry in entries if entry.get("done")}
    unfinished = [case for case in cases if case not in finished]
    return failed, figures, unfinished


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", required=True, help="loop fit JSON of one corner")
    parser.add_argument("--cases", default="cold,lor", help="comma-separated: cold, lor")
    parser.add_argument("--divide", type=int, choices=[5, 6, 7, 8], help="one N in place of 5 to 8")
    parser.add_argument("--folder", help="run folder (default: signoff's, else build/logicbench/<fit folder>_<fit name>)")
    args = parser.parse_args(argv)

    fit = Path(args.fit).resolve()
    if not fit.is_file():
        raise LogicError(f"{fit}: no such fit file")
    cases = [case.strip() for case in args.cases.split(",") if case.strip()]
    unknown = [case for case in cases if case not in RUNNER_CASES]
    if not cases or unknown:
        raise LogicError(f"cases must be some of {', '.join(RUNNER_CASES)}, got {args.cases!r}")
    # Under signoff each corner's run has its own folder, and the runs go on side by side.
    if args.folder:
        folder = Path(args.folder)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "logicbench"
    else:
        folder = ROOT / "build" / "logicbench" / f"{fit.parent.name}_{fit.stem}"
    environment = {"LOGIC_FIT": str(fit)}
    if args.divide:
        environment["LOGIC_DIVIDE"] = str(args.divide)

    tests = [test for case in cases for test in RUNNER_CASES[case]]
    started = time.time()
    entries = simulate(folder, tests, environment)
    failed, figures, unfinished = summarise(entries, tests)
    for entry in failed:
        print(f"# failed {entry['case']}.{entry['check']}: {entry['detail']}")
    if unfinished:
        raise LogicError(f"cases that did not finish: {', '.join(unfinished)}; see {folder / 'simulation.log'}")
    for case in cases:
        for name in RUNNER_FIGURES[case]:
            if name not in figures:
                raise LogicError(f"case {case} printed no {name}")
            print(f"{name} = {figures[name]:.4g}")
    print(f"# {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
