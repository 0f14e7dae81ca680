"""Mismatch sensitivity of the phase spacing by device group, on the spacing bench's deck at 800 MHz."""

import argparse
import concurrent.futures
import math
import re
import sys
from pathlib import Path

import numpy

from .. import corners, measure, spice, tokens, waves
from . import parts, ringruns

# DEVICE GROUPS
# Keys are (subcircuit, instance) of the ring's stage and the phase buffer. Every other device in
# the deck (bias, V2I, loads) is shared by all phases or is not in the ring, and is held matched.
GROUPS = {
    "starving": [("stage", "XMpst"), ("stage", "XMnst")],
    "switches": [("stage", "XMpsw"), ("stage", "XMnsw")],
    "enable gates": [("stage", f"XM{name}{index}") for name in ("un", "up", "dp", "dn") for index in (1, 2, 3, 4)],
    "reverse inverter": [("stage", "XMrp"), ("stage", "XMrn")],
    "keeper, set and reset": [("stage", name) for name in ("XMkp0", "XMkp1", "XMkp2", "XMkn0", "XMkn1", "XMkn2", "XMsp", "XMsn", "XMip", "XMin")],
    "band switches": [("stage", f"{kind}{bit}") for kind in ("XMsb", "XMtb") for bit in (0, 1, 2)]
    + [("stage", f"XCb{bit}_{unit}") for bit, units in ((0, 1), (1, 2), (2, 4)) for unit in range(units)],
    "buffer input": [("buffer", "XN1"), ("buffer", "XP1")],
    "buffer driver": [("buffer", "XN2"), ("buffer", "XP2")],
}
SAMPLES = 6
DEVICE = re.compile(r"^(X\S+)\s.*\bsky130_fd_pr__(?:[np]fet_01v8\w*|cap_mim_m3_1)\b", re.I)

# THRESHOLD SIGMA
# The kit's threshold mismatch coefficient (V um) of each model, and for the standard nfet the size
# factor by which its model scales it.
COEFFICIENT = {"nfet_01v8": 3.356e-3, "nfet_01v8_lvt": 5.456e-3, "pfet_01v8": 5.856e-3, "pfet_01v8_lvt": 10.89e-3}


class SensitivityError(RuntimeError):
    pass


def threshold_sigma(model, width, length):
    """One-sigma threshold mismatch of a kit device (V), width and length in um."""
    if model not in COEFFICIENT:
        raise SensitivityError(f"no mismatch coefficient for {model}")
    if width <= 0 or length <= 0:
        raise SensitivityError(f"device size {width} by {length} um is not positive")
    sigma = COEFFICIENT[model] / math.sqrt(width * length)
    if model == "nfet_01v8":
        sigma *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return sigma


# NETLIST EDITS

def flatten(text, seen=None):
    """The deck with every project .include replaced by the file's text; the kit's model lines stay."""
    seen = set() if seen is None else seen
    lines = []
    for line in text.split("\n"):
        match = re.match(r'^\.include\s+"?([^"\s]+)"?\s*$', line)
        path = Path(match[1]) if match else None
        if path is not None and spice.ROOT in path.resolve().parents and path.suffix == ".spice":
            if not path.is_file():
                raise SensitivityError(f"{path} is missing")
            if path not in seen:
                seen.add(path)
                lines.append(flatten(path.read_text(), seen))
            continue
        lines.append(line)
    return "\n".join(lines)


def matched_except(text, keep):
    """The netlist with mult=1e12 on every kit device outside keep, a set of (subcircuit, instance),
    which takes its mismatch out and leaves its size alone (the kit uses mult only there).
    Returns the text and the devices kept, so a group that names no device is caught."""
    current, kept, lines = None, set(), []
    for line in text.split("\n"):
        opened = re.match(r"^\.subckt\s+(\S+)", line, re.I)
        if opened:
            current = opened[1].lower()
        elif re.match(r"^\.ends\b", line, re.I):
            current = None
        device = DEVICE.match(line)
        if device:
            key = (current, device[1])
            if key in keep:
                kept.add(key)
            else:
                if re.search(r"\bmult\s*=", line, re.I):
                    raise SensitivityError(f"{device[1]} already sets mult")
                body, _, comment = line.partition(" $ ")
                line = f"{body} mult=1e12" + (f" $ {comment}" if comment else "")
        lines.append(line)
    return "\n".join(lines), kept


def with_offset(text, subcircuit, instance, volts, copy):
    """The netlist with a copy of subcircuit whose instance has volts in series with its gate.
    A series gate source shifts the threshold exactly as the kit's mismatch does."""
    match = re.search(rf"^\.subckt {subcircuit}\b.*?^\.ends {subcircuit}\b[^\n]*$", text, re.S | re.M)
    if not match:
        raise SensitivityError(f"no subcircuit {subcircuit}")
    body = match[0]
    found = re.search(rf"^{re.escape(instance)} (\S+) (\S+) (.*)$", body, re.M)
    if not found:
        raise SensitivityError(f"no {instance} in {subcircuit}")
    shifted = body.replace(found[0], f"{instance} {found[1]} offset_gate {found[3]}\nVoffset offset_gate {found[2]} dc {volts:.6g}", 1)
    shifted = re.sub(rf"^\.subckt {subcircuit}\b", f".subckt {copy}", shifted, flags=re.M)
    shifted = re.sub(rf"^\.ends {subcircuit}\b", f".ends {copy}", shifted, flags=re.M)
    return text + "\n" + shifted + "\n"


# STEP DEVIATIONS

def settled_deviations(edges, start, cycles=4):
    """Deviation of each of the nine steps from the mean step, averaged over the last cycles of
    each parity, as one vector of 18 (even cycles, then odd)."""
    times, steps = tokens.cycle_steps(edges, start)
    if len(steps) < 2 * cycles + 2:
        raise measure.MeasureError(f"{len(steps)} whole cycles after {start:g}, need {2 * cycles + 2}")
    count = len(steps) // 2 * 2
    last = steps[count - 2 * cycles:count]
    deviations = last - numpy.mean(last, axis=1, keepdims=True)
    return numpy.concatenate([deviations[0::2].mean(axis=0), deviations[1::2].mean(axis=0)])


def step_variance(deviations):
    """Mean variance of a phase step (s^2) from a vector of 18 step deviations of both parities."""
    deviations = numpy.asarray(deviations, dtype=float)
    if deviations.shape != (2 * parts.PHASES,) or not numpy.all(numpy.isfinite(deviations)):
        raise SensitivityError(f"need {2 * parts.PHASES} finite step deviations, got shape {deviations.shape}")
    return float(numpy.mean(deviations ** 2))


# RUNS

def run_deck(folder, text, corner, node="q"):
    spice.run(folder, "spacing", text)
    table = waves.read_wrdata(folder / "run.txt")
    vdd = parts.supplies(corner)
    edges = [measure.crossings(table["time"], waves.require(table, f"v({node}{k})")[0], vdd / 2, "rise") for k in range(parts.PHASES)]
    return settled_deviations(edges, ringruns.FIT_FROM_NS * 1e-9)


def base_deck(corner, sample, band, vctrl):
    saved = [f"v(q{k})" for k in range(parts.PHASES)]
    stop = ringruns.RUN_NS * 1e-9
    max_step = 1 / ringruns.TARGET / ringruns.STEPS_A_CYCLE
    return flatten(ringruns.spacing_deck("sensitivity", corner, sample, band, vctrl, stop, max_step, saved))


def group_job(arguments):
    folder, corner, sample, band, vctrl, members = arguments
    text, kept = matched_except(base_deck(corner, sample, band, vctrl), set(members))
    if kept != set(members):
        raise SensitivityError(f"devices not found in the netlist: {sorted(set(members) - kept)}")
    return step_variance(run_deck(folder, text, corner))


def device_job(arguments):
    folder, corner, band, vctrl, subcircuit, instance, volts = arguments
    text = base_deck(corner, None, band, vctrl)
    if instance is not None:
        text = with_offset(text, subcircuit, instance, volts, f"{subcircuit}_offset")
        if subcircuit == "stage":
            text = re.sub(r"^(Xs0 .*) stage$", r"\1 stage_offset", text, count=1, flags=re.M)
        else:
            text = re.sub(r"^(Xbuffer0 p0 q0 vdd 0) buffer$", r"\1 buffer_offset", text, count=1, flags=re.M)
    return run_deck(folder, text, corner)


def devices_of(text, subcircuit):
    """(instance, model, width, length) of each transistor of a subcircuit."""
    match = re.search(rf"^\.subckt {subcircuit}\b.*?^\.ends {subcircuit}\b", text, re.S | re.M)
    if not match:
        raise SensitivityError(f"no subcircuit {subcircuit}")
    found = []
    for instance, model, width, length in re.findall(r"^(X\S+) \S+ \S+ \S+ \S+ sky130_fd_pr__(\w+) w=(\S+) l=(\S+)", match[0], re.M):
        if model in COEFFICIENT:
            found.append((instance, model, float(width), float(length)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch seeds 1 to N for each group")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    folder = spice.work_folder("sensitivity", args.corner)
    vdd = parts.supplies(args.corner)
    band, vctrl = ringruns.operating_point(folder / "operating_point", args.corner, None, vdd)
    print(f"# band {band}, vctrl {vctrl:.4f} V at {args.corner}, schematic with estimated wire loads, no mismatch")

    # ONE DEVICE OFFSET AT A TIME
    # Stage 0 or buffer 0 gets two sigma of threshold offset on one device. The ring's symmetry
    # makes the share of that device in all nine stages the squared step change of this one run.
    text = base_deck(args.corner, None, band, vctrl)
    offsets = [(subcircuit, instance, 2 * threshold_sigma(model, width, length))
               for subcircuit in ("stage", "buffer") for instance, model, width, length in devices_of(text, subcircuit)]
    jobs = [(folder / "nominal", args.corner, band, vctrl, None, None, 0.0)]
    jobs += [(folder / f"offset_{subcircuit}_{instance}", args.corner, band, vctrl, subcircuit, instance, volts)
             for subcircuit, instance, volts in offsets]
    # GROUPS WITH MISMATCH
    groups = [(folder / f"group_{name.replace(', ', '_').replace(' ', '_')}_seed{seed}", args.corner, seed, band, vctrl, members)
              for name, members in [("all", sum(GROUPS.values(), []))] + list(GROUPS.items()) for seed in range(1, args.samples + 1)]
    with concurrent.futures.ProcessPoolExecutor(max(1, args.jobs)) as pool:
        device_results = list(pool.map(device_job, jobs))
        group_results = list(pool.map(group_job, groups))

    nominal = device_results[0]
    print(f"# nominal step deviations (ps, even then odd cycles): " + " ".join(f"{value * 1e12:.3f}" for value in nominal))
    shares = {}
    print("# device, two-sigma offset (mV), share of the step variance (ps^2)")
    for (subcircuit, instance, volts), result in zip(offsets, device_results[1:]):
        share = step_variance((result - nominal) / 2) * parts.PHASES
        shares[(subcircuit, instance)] = share
        print(f"# {subcircuit}.{instance} {volts * 1e3:.2f} {share * 1e24:.3f}")
    linear = sum(shares.values())
    print(f"linear_step_rms_ps = {math.sqrt(linear) * 1e12:.3f}")

    print(f"# group, step variance from {args.samples} mismatch samples (ps^2), and the linear sum of its devices")
    names = ["all"] + list(GROUPS)
    for index, name in enumerate(names):
        values = group_results[index * args.samples:(index + 1) * args.samples]
        members = set(sum(GROUPS.values(), [])) if name == "all" else set(GROUPS[name])
        linear_group = sum(share for key, share in shares.items() if key in members)
        key = name.replace(", ", "_").replace(" ", "_")
        print(f"# {name}: {numpy.mean(values) * 1e24:.3f} (samples " + " ".join(f"{value * 1e24:.2f}" for value in values)
              + f"), linear {linear_group * 1e24:.3f}")
        print(f"variance_{key}_ps2 = {numpy.mean(values) * 1e24:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SensitivityError, spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, ValueError) as error:
        print(f"sensitivity run failed: {error}", file=sys.stderr)
        sys.exit(1)
