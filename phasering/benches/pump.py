"""Pump balance bench: net charge per reference period against fb skew, with the detector driving the pump."""

import argparse
import sys

import numpy

from .. import agreement, corners, measure, spice, waves
from . import blocks, parts

FREF = 100e6
EDGE = 2e-9
PERIODS = 2
CONTROLS = (0.5, 0.85, 1.2)
SKEWS = tuple(numpy.round(numpy.concatenate(([-80, -70, -60, -50], numpy.arange(-40, 41, 5), [50, 60, 70, 80])) * 1e-12, 15))
SLOPE_RANGE = (5e-12, 80e-12)
SAVE_AHEAD = 0.5e-9


# BALANCE SWEEP

def window():
    """Start and end of the period whose charge is taken, the last of each run."""
    last = EDGE + (PERIODS - 1) / FREF
    return round(last - 0.5 / FREF, 15), round(last + 0.5 / FREF, 15)


def balance_deck(corner):
    """The detector driving a pump held at each control voltage through the loop's wire loads, one run of
    PERIODS reference periods for every fb skew. Only the last period is written."""
    vdd = parts.supplies(corner)
    period = 1 / FREF
    width = 0.5 * period - 100e-12
    start, stop = window()
    body = blocks.block_lines("balance", vdd, CONTROLS[0])
    body += [f"Vref ref_drive 0 pulse(0 {vdd:g} {EDGE:g} 100p 100p {width:g} {period:g})", "Rref ref_drive ref 100",
             f"Vfb fb_drive 0 pulse(0 {vdd:g} {EDGE:g} 100p 100p {width:g} {period:g})", "Rfb fb_drive fb 100",
             "Xpfd ref fb up upb dn dnb vdd 0 pfd", blocks.pump_text("balance", "up upb dn dnb"),
             "Xloop_wires out_balance up upb dn dnb fb 0 wires_loop", f".ic v(xpfd.qb_up)={vdd:g} v(xpfd.qb_dn)={vdd:g}"]

    # The net charge of a period is the small difference of two pulses of several fC, so the
    # tolerance is tightened until the charge curve is smooth on the 5 ps grid.
    body += [".option method=trap reltol=1e-5", ".control", "set wr_singlescale", "set wr_vecnames"]
    for control_index, vctrl in enumerate(CONTROLS):
        body.append(f"alter vout_balance dc = {vctrl:g}")
        for skew_index, skew in enumerate(SKEWS):
            body += [f"alter @vfb[pulse] = [ 0 {vdd:g} {EDGE + skew:.6g} 100p 100p {width:g} {period:g} ]",
                     f"tran 5p {stop:.9g} {start - SAVE_AHEAD:.9g} 300p",
                     f"wrdata balance_{control_index}_{skew_index}.txt i(vout_balance) v(up) v(dn)", "destroy all"]
    body += ["quit", ".endc"]
    return parts.deck("pump balance", corner, ["bias", "pfd", "chargepump"], ["wires"], "\n".join(body))


def period_charges(folder, control_index, vdd):
    """Net charge into the held output over the last period of each skew's run, and the up and dn widths."""
    start, stop = window()
    charges, widths = [], []
    for skew_index in range(len(SKEWS)):
        table = waves.read_wrdata(folder / f"balance_{control_index}_{skew_index}.txt")
        time, current, up, down = waves.require(table, "time", "i(vout_balance)", "v(up)", "v(dn)")
        charges.append(agreement.charge(time, current, start, stop))
        widths.append([agreement.pulse_widths(time, wave, vdd / 2)[0] for wave in (up, down)])
    return numpy.array(charges), numpy.array(widths)


# FIGURES

def zero_skew(skews, charges):
    """Skew at which the net charge crosses zero, interpolated between the two points that bracket it.
    Where the curve crosses more than once, as a dead zone can make it, the crossing farthest from zero
    skew is returned."""
    skews = measure._increasing(skews, "skews", 2)
    charges = measure._vector(charges, "charges")
    if len(charges) != len(skews):
        raise measure.MeasureError(f"{len(charges)} charges for {len(skews)} skews")
    if charges[0] >= 0 or charges[-1] <= 0:
        raise measure.MeasureError("net charge does not go from negative to positive over the skews; "
                                   "are up and dn swapped or is the range too small?")
    found = []
    for low in range(len(skews) - 1):
        high = low + 1
        if charges[low] == 0:
            found.append(skews[low])
        elif charges[low] * charges[high] < 0:
            found.append(skews[low] - charges[low] * (skews[high] - skews[low]) / (charges[high] - charges[low]))
    return float(max(found, key=abs))


def local_slopes(skews, charges, inner=SLOPE_RANGE[0], outer=SLOPE_RANGE[1]):
    """dQ/dskew between neighbouring skews that both lie on one side with inner <= |skew| <= outer."""
    skews = measure._increasing(skews, "skews", 2)
    charges = measure._vector(charges, "charges")
    if len(charges) != len(skews):
        raise measure.MeasureError(f"{len(charges)} charges for {len(skews)} skews")
    tolerance = 1e-15
    inside = (numpy.abs(skews) >= inner - tolerance) & (numpy.abs(skews) <= outer + tolerance)
    pairs = [index for index in range(len(skews) - 1)
             if inside[index] and inside[index + 1] and numpy.sign(skews[index]) == numpy.sign(skews[index + 1])]
    if len(pairs) < 2:
        raise measure.MeasureError(f"fewer than two neighbouring skews between {inner:g} and {outer:g} s")
    pairs = numpy.array(pairs)
    return skews[pairs], numpy.diff(charges)[pairs] / numpy.diff(skews)[pairs]


def gain_error_pct(skews, charges, current):
    """Largest deviation of the local slope dQ/dskew from the pump current, in percent of it."""
    current = measure._positive(current, "current")
    _, slopes = local_slopes(skews, charges)
    return float(100 * numpy.max(numpy.abs(slopes / current - 1)))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = measure._vector(values, "values", 1)
    return float(values[numpy.argmax(numpy.abs(values))])


def pump_at(folder, vctrl):
    """Up and down currents at vctrl from the static sweep of blocks.pump_deck."""
    found = []
    for name, sign in (("up", 1), ("down", -1)):
        sweep, current = waves.require(waves.read_wrdata(folder / f"pump_{name}.txt"), "v-sweep", "i(vout_steer)")
        table = numpy.array(agreement.current_table(sweep, sign * current, f"{name} current"))
        if not table[0, 0] <= vctrl <= table[-1, 0]:
            raise measure.MeasureError(f"{vctrl} V is outside the pump sweep")
        found.append(float(numpy.interp(vctrl, table[:, 0], table[:, 1])))
    return tuple(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=corners.current())
    args = parser.parse_args(argv)
    corner, vdd = args.corner, parts.supplies(args.corner)
    folder = spice.work_folder("pump", corner)

    spice.run(folder, "currents", blocks.pump_deck(corner, CONTROLS[1]))
    spice.run(folder, "balance", balance_deck(corner))

    offsets, errors = [], []
    skews = numpy.array(SKEWS)
    for index, vctrl in enumerate(CONTROLS):
        up, down = pump_at(folder, vctrl)
        current = (up + down) / 2
        charges, widths = period_charges(folder, index, vdd)
        offset = zero_skew(skews, charges)
        error = gain_error_pct(skews, charges, current)
        at, slopes = local_slopes(skews, charges)
        aligned = int(numpy.argmin(numpy.abs(skews)))
        offsets.append(offset)
        errors.append(error)
        print(f"# vctrl {vctrl:.2f} V: up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA; aligned up {widths[aligned, 0] * 1e12:.0f} ps, "
              f"dn {widths[aligned, 1] * 1e12:.0f} ps, net {charges[aligned] * 1e15:+.3f} fC")
        print("#   skew (ps) / charge (fC): " + " ".join(f"{s * 1e12:.0f}:{q * 1e15:+.3f}" for s, q in zip(skews, charges)))
        print("#   slope (uA): " + " ".join(f"{s * 1e12:.0f}:{g * 1e6:.1f}" for s, g in zip(at, slopes)))
        tag = f"{vctrl:.2f}".replace(".", "v")
        print(f"balance_offset_ps_{tag} = {offset * 1e12:.2f}")
        print(f"gain_error_pct_{tag} = {error:.1f}")
        print(f"pump_current_ua_{tag} = {current * 1e6:.2f}")

    print(f"balance_offset_ps = {worst(offsets) * 1e12:.2f}")
    print(f"gain_error_pct = {max(errors):.1f}")
    up, down = pump_at(folder, CONTROLS[1])
    print(f"pump_current_ua = {(up + down) / 2 * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, waves.WaveError, measure.MeasureError, corners.CornerError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
