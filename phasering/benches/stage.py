"""Stage bench: Dff, Drr, the Charlie delay and the forward weight of one loaded stage, from benches/stage.sp."""

import argparse
import re
import sys

from .. import corners, spice
from . import parts

DECK = spice.ROOT / "benches" / "stage.sp"
LEAVES = ["stage", "v2i", "bias"]


def deck(corner):
    """The bench deck with the corner's models and the project's blocks in place of its own lines."""
    if not DECK.is_file():
        raise spice.SpiceError(f"{DECK} is missing")
    lines = DECK.read_text().split("\n")[1:]
    body = [line for line in lines if not re.match(r"\.(lib|temp|include)\b|\.param supply=", line)]
    supply = f".param supply={parts.supplies(corner):g}"
    return parts.deck("stage bench", corner, LEAVES, ["wires"], "\n".join([supply, *body]).replace("\n.end\n", "\n"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    args = parser.parse_args(argv)
    folder = spice.work_folder("stage", args.corner)
    found = spice.values(spice.run(folder, "stage", deck(args.corner)))
    for name in ("dff_ps", "drr_ps", "dcharlie_ps", "dff_over_drr", "forward_weight"):
        if name not in found:
            raise spice.SpiceError(f"the stage bench printed no {name}")
        print(f"{name} = {found[name]:.2f}" if name.endswith("_ps") else f"{name} = {found[name]:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, corners.CornerError, ValueError) as error:
        print(f"stage bench failed: {error}", file=sys.stderr)
        sys.exit(1)
