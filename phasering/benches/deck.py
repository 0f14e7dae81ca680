"""A bench deck of benches/ run by hand at one corner, with the kit's models taken from PDK_ROOT."""

import argparse
import re
import sys
from pathlib import Path

from .. import corners, spice

OWN_LINES = re.compile(r"\.(lib|temp)\b|\.param (supply|vdd)=", re.I)
INCLUDE = re.compile(r"\.include\s+(\S+)", re.I)


def deck(path, corner):
    """The deck with its kit, temperature and supply lines replaced by the corner's, and its blocks found
    in the project wherever it is checked out."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"{path} is missing")
    lines = path.read_text().split("\n")
    vdd = corners.corner(corner)["vdd"]
    body = []
    for line in lines[1:]:
        if OWN_LINES.match(line):
            continue
        found = INCLUDE.match(line)
        if found:
            included = (path.parent / found[1].strip("\"'")).resolve()
            if not included.is_file():
                raise spice.SpiceError(f"{path}: {found[1]} is missing")
            line = f'.include "{included}"'
        body.append(line)
    return "\n".join([lines[0], corners.header(corner), f".param supply={vdd:g}", *body])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="a deck of benches/, for example benches/pfd.sp")
    parser.add_argument("--corner", default=corners.current())
    args = parser.parse_args(argv)
    name = Path(args.deck).stem
    folder = spice.work_folder(name, args.corner)
    print(spice.run(folder, name, deck(args.deck, args.corner), minutes=60), end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, corners.CornerError) as error:
        print(f"deck failed: {error}", file=sys.stderr)
        sys.exit(1)
