"""Stage bench: Dff, Drr and the Charlie delay of a stage between stages, and the forward weight from benches/stage.sp."""

import argparse
import re
import sys

from .. import corners, spice, waves
from ..model import charlie
from . import parts, stagedelays

DECK = spice.ROOT / "benches" / "stage.sp"
LEAVES = ["stage", "v2i", "bias"]
OPERATING_POINT = (0, 0.85)
STAGE_GAP = 2e-9  # between input edges, over a ring period at every corner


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

    # STAGE BETWEEN STAGES
    band, vctrl = OPERATING_POINT
    stages, statics, joints = stagedelays.stage_delays(args.corner, folder, [OPERATING_POINT], [STAGE_GAP])
    figures, static, joint = stages[0], statics[0], joints[0]
    print(f"# band {band}, vctrl {vctrl:g} V at {args.corner}, stage driven by stages and loaded as in the ring, "
          f"input edges {STAGE_GAP * 1e9:g} ns apart, schematic with estimated wire loads")
    for edge, name in (("rise", "rising"), ("fall", "falling")):
        print(f"# {name} c: Dff {static[f'dff_{edge}'] * 1e12:.2f} ps, Drr {static[f'drr_{edge}'] * 1e12:.2f} ps, "
              f"Dcharlie {joint[edge] * 1e12:.2f} ps")
    print(f"dff_ps = {figures.dff * 1e12:.2f}")
    print(f"drr_ps = {figures.drr * 1e12:.2f}")
    print(f"dcharlie_ps = {figures.dcharlie * 1e12:.2f}")
    print(f"dff_over_drr = {figures.dff / figures.drr:.3f}")
    print(f"charlie_period_ps = {charlie.period(figures) * 1e12:.1f}")

    # IDEAL INPUT EDGES
    found = spice.values(spice.run(folder, "stage", deck(args.corner)))
    for name in ("dff_ps", "drr_ps", "dcharlie_ps", "forward_weight"):
        if name not in found:
            raise spice.SpiceError(f"the stage bench printed no {name}")
    ideal = charlie.Stage(dff=found["dff_ps"] * 1e-12, drr=found["drr_ps"] * 1e-12, dcharlie=found["dcharlie_ps"] * 1e-12)
    print(f"# ideal 100 ps input edges and a lighter load: Dff {found['dff_ps']:.2f} ps, Drr {found['drr_ps']:.2f} ps, "
          f"Dcharlie {found['dcharlie_ps']:.2f} ps, Charlie-model period {charlie.period(ideal) * 1e12:.1f} ps")
    print(f"forward_weight = {found['forward_weight']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, corners.CornerError, ValueError) as error:
        print(f"stage bench failed: {error}", file=sys.stderr)
        sys.exit(1)
