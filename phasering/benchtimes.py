"""Time of every bench run in a signoff run folder, each bench's sum and the total."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


# Folders where signoff runs Magic, KLayout and netgen on a drawn cell; no bench runs there.
DRAWN_CHECKS = {"drc", "cells", "lef", "abutment", "original", "routed"}


class TimesError(Exception):
    pass


def runs(folder):
    """(bench, where, seconds) for each run: a command or deck log and the .cmd file written as it started."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TimesError(f"{folder} is not a folder")
    found = []
    every = sorted(started for started in folder.rglob("*.log.cmd")
                   if started.relative_to(folder).parts[0] not in DRAWN_CHECKS)
    # A fault reruns benches inside its own folder, and its own logs span those runs; a log whose
    # folder holds other runs' logs further down is such a wrapper and is not counted again.
    wrappers = {started.parent for started in every for other in every if started.parent in other.parent.parents}
    for started in every:
        if started.parent in wrappers:
            continue
        log = started.with_suffix("")
        if not log.is_file():
            raise TimesError(f"{started} has no {log.name} beside it")
        seconds = log.stat().st_mtime - started.stat().st_mtime
        if seconds < 0:
            raise TimesError(f"{log} is older than the command that started it")
        parts = started.relative_to(folder).parts
        if len(parts) < 3:
            raise TimesError(f"{started} is not inside a bench's run folder")
        bench = "/".join(parts[:-2])
        found.append((bench, parts[-2], seconds))
    if not found:
        raise TimesError(f"no bench run under {folder}")
    return found


def sums(found):
    """Seconds and run count of each bench, in the order the benches first appear."""
    table = defaultdict(lambda: [0.0, 0])
    for bench, _, seconds in found:
        table[bench][0] += seconds
        table[bench][1] += 1
    return dict(table)


def longest(found):
    return max(found, key=lambda run: run[2])


def print_table(folder, found):
    table = sums(found)
    print(f"== bench times in {folder} (one core a run)")
    print(f"{'bench':40s} {'runs':>5s} {'CPU min':>9s}")
    for bench, (seconds, count) in table.items():
        print(f"{bench:40s} {count:5d} {seconds / 60:9.1f}")
    total = sum(seconds for seconds, _ in table.values())
    bench, where, seconds = longest(found)
    print(f"{'sum':40s} {len(found):5d} {total / 60:9.1f}")
    print(f"longest run: {bench} at {where}, {seconds / 60:.1f} min")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff run folders, for example build/signoff/pll")
    parser.add_argument("--total", action="store_true", help="print only the sum over every folder and the longest run")
    args = parser.parse_args(argv)
    try:
        found = {folder: runs(folder) for folder in args.folders}
    except TimesError as error:
        print(f"bench times: {error}", file=sys.stderr)
        return 1
    if not args.total:
        for folder, rows in found.items():
            print_table(folder, rows)
        return 0
    every = [(f"{folder}: {bench}", where, seconds) for folder, rows in found.items() for bench, where, seconds in rows]
    bench, where, seconds = longest(every)
    print(f"== bench minutes of {', '.join(args.folders)}: {sum(run[2] for run in every) / 60:.1f} in {len(every)} runs; "
          f"longest run {bench} at {where}, {seconds / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
