"""Every row of a signoff configuration with its figure at each corner, read from a run's folder."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

from . import corners

CORNERS = ("tt", "ss", "ff")
SAMPLE = re.compile(r"^(\w+) sample \d+$")


class RowError(RuntimeError):
    pass


def rows(project, config):
    """The [[spec]] rows of signoff/CONFIG.toml and the files it includes, in order."""
    path = Path(project) / "signoff" / f"{config}.toml"
    if not path.is_file():
        raise RowError(f"{path} is missing")
    found, pending = [], [path]
    while pending:
        data = tomllib.loads(pending.pop(0).read_text())
        found = list(data.get("spec", [])) + found
        if "include" in data:
            pending.append(Path(project) / data["include"])
    for row in found:
        if "." not in row.get("figure", ""):
            raise RowError(f"row {row.get('name')} has no BENCH.NAME figure")
    return found


def worst(row, numbers):
    """The worst of several samples: the largest against a lone max, else the smallest."""
    return max(numbers) if "max" in row and "min" not in row else min(numbers)


def read_values(run):
    """values.csv of a run: {row: {corner: [numbers]}}; samples go under their corner."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise RowError(f"{path} is missing")
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RowError(f"{path} has no row, where and value columns")
        for record in reader:
            where = record["where"]
            sampled = SAMPLE.match(where)
            corner = sampled[1] if sampled else where
            try:
                value = float(record["value"])
            except ValueError:
                raise RowError(f"{path}: {record['value']!r} is not a number") from None
            table.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return table


def logged(run, figure, corner):
    """A figure that a bench printed at a corner whose row was not judged there (the bench stopped
    later), from its command or deck log; None where it printed none."""
    bench, name = figure.split(".")
    for log in ("command.log", "run.log"):
        path = Path(run) / "spec" / bench / corner / log
        if path.is_file():
            found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", path.read_text(), re.M)
            if found:
                return float(found[-1])
    return None


def figures(project, config, run):
    """[(row, {corner: (value, judged)})]: judged is False for a figure read from a log only."""
    table = read_values(run)
    result = []
    for row in rows(project, config):
        where = row.get("corners", list(CORNERS))
        found = {}
        for corner in where:
            numbers = table.get(row["name"], {}).get(corner)
            if numbers:
                found[corner] = (worst(row, numbers), True)
            else:
                value = logged(run, row["figure"], corner)
                if value is not None:
                    found[corner] = (value, False)
        result.append((row, found))
    return result


def limit(row):
    parts = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
    return ", ".join(part for part in parts if part)


def cell(row, found, corner):
    if corner not in row.get("corners", CORNERS):
        return ""
    if corner not in found:
        return "--"
    value, judged = found[corner]
    return f"{value:g}" if judged else f"({value:g})"


def table(project, config, run, before=None):
    """An RST list-table of every row, with a second run's figures beside it where given."""
    now = figures(project, config, run)
    then = dict((row["name"], found) for row, found in figures(project, config, before)) if before else None
    header = ["Row", "tt", "ss", "ff", "Limit"] + (["Before (tt / ss / ff)"] if then else [])
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for index, title in enumerate(header):
        lines.append(("   * - " if index == 0 else "     - ") + title)
    for row, found in now:
        lines.append(f"   * - {row['name']}" + (f" ({row['unit']})" if row.get("unit") else ""))
        lines += [f"     - {cell(row, found, corner)}" for corner in CORNERS]
        lines.append(f"     - {limit(row)}")
        if then is not None:
            lines.append("     - " + " / ".join(cell(row, then.get(row["name"], {}), corner) or "n/a" for corner in CORNERS))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="configuration name, such as pll")
    parser.add_argument("--run", type=Path, help="signoff's folder of the run (default build/signoff/CONFIG)")
    parser.add_argument("--before", type=Path, help="another run's folder, printed beside it")
    parser.add_argument("--project", type=Path, default=corners.ROOT)
    args = parser.parse_args(argv)
    run = args.run or args.project / "build" / "signoff" / args.config
    print(table(args.project, args.config, run, args.before), end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RowError, tomllib.TOMLDecodeError) as error:
        print(f"row table failed: {error}", file=sys.stderr)
        sys.exit(1)
