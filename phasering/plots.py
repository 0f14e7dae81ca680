"""The datasheet plots, drawn from the run folders that make ring and make loop leave in build/."""

import argparse
import json
import sys
from pathlib import Path

import numpy

from . import corners

ROOT = corners.ROOT
PLOTS = ROOT / "doc" / "plots"
CORNERS = ("ss", "tt", "ff")


def need(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run the bench that writes it first")
    return path


def tuning_table(path):
    """Control levels and the (band, frequencies) rows of a ring bench's tuning.csv."""
    need(path)
    control = [float(word) for word in path.read_text().split("\n")[0].lstrip("# ").split(",")[1:]]
    table = numpy.atleast_2d(numpy.loadtxt(path, delimiter=","))
    if table.shape[1] != len(control) + 1:
        raise ValueError(f"{path} has {table.shape[1] - 1} frequencies a band for {len(control)} control levels")
    return control, table


def tuning_curves(pyplot, runs=None, name=None, label="schematic", schematic=None):
    """Tuning curves from the ring bench's tuning.csv of each corner under runs (make ring's build/ring
    by default, or a signoff run's spec/ring), labelled label, with a schematic run's curves dashed
    beside them where given, and name, the run, under the figure."""
    runs = Path(runs) if runs else ROOT / "build" / "ring"
    figure, axes = pyplot.subplots(1, len(CORNERS), figsize=(9, 3.6), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        control, table = tuning_table(runs / corner / "tuning.csv")
        for row in table:
            line, = axis.plot(control, row[1:], marker=".", label=f"band {int(row[0])}")
            if schematic:
                reference_control, reference = tuning_table(Path(schematic) / corner / "tuning.csv")
                match = reference[reference[:, 0] == row[0]]
                if len(match):
                    axis.plot(reference_control, match[0, 1:], linestyle="--", linewidth=0.7, color=line.get_color())
        axis.axhspan(500, 800, color="0.9", zorder=0)
        axis.set_title(f"{corner}: {label}" + (", schematic dashed" if schematic else ""), fontsize=9)
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("ring frequency (MHz)")
    axes[-1].legend(fontsize=6, loc="upper left")
    if name:
        figure.text(0.5, 0.01, name, ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.05 if name else 0, 1, 1))
    figure.savefig(PLOTS / "tuning_curves.png", dpi=90)


def lock_transient(pyplot, run="tt_n8", name=None):
    folder = ROOT / "build" / "whole_loop" / run
    time, vctrl = numpy.loadtxt(need(folder / "vctrl.txt"), unpack=True)
    edges, errors = numpy.loadtxt(need(folder / "phase_errors.txt"), unpack=True)
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    upper.plot(time * 1e6, vctrl, linewidth=0.6)
    upper.set_ylabel("vctrl (V)")
    lower.plot(edges * 1e6, errors * 1e12, marker=".", markersize=2, linewidth=0.6)
    lower.axhspan(-50, 50, color="0.9", zorder=0)
    lower.set_ylabel("fb - ref (ps)")
    lower.set_xlabel("time (us)")
    setup = folder / "setup.json"
    kind = json.loads(setup.read_text()).get("ring", "schematic") if setup.is_file() else "schematic"
    kind = "extracted ring" if kind == "drawn" else "schematic"
    upper.set_title(f"settling run, whole transistor deck, {run.replace('_n', ', N = ')} ({kind})")
    if name:
        figure.text(0.5, 0.01, name, ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.04 if name else 0, 1, 1))
    figure.savefig(PLOTS / "lock_transient.png", dpi=90)


def phase_noise(pyplot, table, name=None):
    """Phase noise by source at the output with the loop closed, from a model bench's
    phase_noise_nN.csv, labelled as the estimate it is."""
    path = need(Path(table))
    lines = path.read_text().split("\n")
    title = lines[0].lstrip("# ")
    names = lines[1].lstrip("# ").split(",")
    data = numpy.loadtxt(path, delimiter=",")
    if data.ndim != 2 or data.shape[1] != len(names) or names[0] != "offset_hz":
        raise ValueError(f"{path} holds {data.shape} values for the columns {names}")
    figure, axis = pyplot.subplots(figsize=(6.4, 3.8))
    for column, source in enumerate(names[1:], start=1):
        axis.semilogx(data[:, 0], data[:, column], linewidth=1.6 if source == "total" else 0.9,
                      color="black" if source == "total" else None, label=source.replace("_", " and "))
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_ylim(max(data[:, 1:].min(), data[:, -1].max() - 80), data[:, 1:].max() + 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title(f"ESTIMATE from device noise and the ring's ISF, {title}", fontsize=8)
    if name:
        figure.text(0.5, 0.01, name, ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.04 if name else 0, 1, 1))
    figure.savefig(PLOTS / "phase_noise.png", dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", default=["tuning", "lock"])
    parser.add_argument("--ring-runs", help="folder holding CORNER/tuning.csv, for example build/signoff/pll/spec/ring")
    parser.add_argument("--name", help="the run that made the figures, printed under the plot")
    parser.add_argument("--label", default="schematic", help="what the ring runs hold, for the tuning curves' titles")
    parser.add_argument("--schematic-runs", help="a schematic run's CORNER/tuning.csv folder, drawn dashed beside the tuning curves")
    parser.add_argument("--lock-run", default="tt_n8", help="make loop's run folder under build/whole_loop")
    parser.add_argument("--noise-table", help="a model bench's phase_noise_nN.csv, for the phase noise plot")
    args = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    PLOTS.mkdir(parents=True, exist_ok=True)
    makers = {"tuning": tuning_curves, "lock": lock_transient}
    for plot in args.plots:
        if plot == "tuning":
            tuning_curves(pyplot, args.ring_runs, args.name, args.label, args.schematic_runs)
        elif plot == "lock":
            lock_transient(pyplot, args.lock_run, args.name)
        elif plot == "phase_noise":
            if not args.noise_table:
                raise ValueError("the phase noise plot needs --noise-table")
            phase_noise(pyplot, args.noise_table, args.name)
        else:
            makers[plot](pyplot)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FileNotFoundError, ValueError, KeyError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
