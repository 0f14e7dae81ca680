"""README results table from a signoff run folder: every row's value at each corner against its limit."""

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

from . import corners

ROOT = corners.ROOT
CORNERS = ("tt", "ss", "ff")
BEGIN = "<!-- results table: written by python -m phasering.results from a signoff run folder -->"
END = "<!-- end of results table -->"


class ResultsError(Exception):
    pass


def rows_of(*configs):
    """The [[spec]] rows of the configuration and the files it includes, in order."""
    found = {}
    for path in configs:
        table = tomllib.loads(Path(path).read_text())
        for row in table.get("spec", []):
            found[row["name"]] = row
    return found


def values(path):
    """{row: {where: value}} from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing")
    table = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}: row {line.get('row')} at {line.get('where')} has no number: {line.get('value')!r}")
            table.setdefault(line["row"], {}).setdefault(line["where"], []).append(value)
    if not table:
        raise ResultsError(f"{path} holds no value")
    return table


def worst(row, found):
    """The value furthest toward the row's limit: the largest for a max, the smallest for a min."""
    return max(found) if "max" in row and "min" not in row else min(found)


def corner_of(where):
    return next((corner for corner in CORNERS if where == corner or where.startswith(f"{corner}/") or where.startswith(f"{corner} ")), None)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return f"at most {row['max']:g}{unit}" if "max" in row else f"at least {row['min']:g}{unit}"


def holds(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def table(rows, found):
    lines = ["| Row | tt | ss | ff | Limit | Met |", "|---|---|---|---|---|---|"]
    for name, row in rows.items():
        if name not in found:
            continue
        cells, met = [], True
        for corner in CORNERS:
            picked = [value for where, group in found[name].items() if corner_of(where) == corner for value in group]
            if not picked:
                cells.append("")
                continue
            value = worst(row, picked)
            met = met and holds(row, value)
            cells.append(f"{value:.4g}" + (f" (worst of {len(picked)})" if len(picked) > 1 else ""))
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {name}{stretch} | {' | '.join(cells)} | {limit_text(row)} | {'yes' if met else 'no'} |")
    return "\n".join(lines)


def rewrite(readme, text):
    body = Path(readme).read_text()
    if body.count(BEGIN) != 1 or body.count(END) != 1 or body.index(BEGIN) > body.index(END):
        raise ResultsError(f"{readme} has no single results block")
    head, rest = body.split(BEGIN)
    _, tail = rest.split(END)
    Path(readme).write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the run folder, for example build/signoff/pll")
    parser.add_argument("--write", action="store_true", help="rewrite the README's results block")
    args = parser.parse_args(argv)
    try:
        folder = Path(args.folder)
        report = json.loads((folder / "report.json").read_text()) if (folder / "report.json").is_file() else {}
        text = table(rows_of(ROOT / "signoff" / "pll.limits.toml", ROOT / "signoff" / "pll.toml"), values(folder / "spec" / "values.csv"))
        if report:
            text += f"\n\nThe run ended SIGNOFF {report.get('verdict', '?')}."
        if args.write:
            rewrite(ROOT / "README.md", text)
        print(text)
    except (ResultsError, OSError, KeyError, tomllib.TOMLDecodeError, json.JSONDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
