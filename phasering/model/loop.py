"""Linearised open-loop gain of the sampled loop, and its margins by python-control."""

import math

import control
import numpy

from .fit import FitError

PADE_ORDER = 6


def filter_impedance(r_ohm, c1_f, c2_f):
    """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
    total = c1_f + c2_f
    series = c1_f * c2_f / total
    return control.tf([r_ohm * c1_f, 1.0], [total * r_ohm * series, total, 0.0])


def loop_delay(fit):
    """Half a reference period for the sample and hold, plus the detector and divider delays."""
    return 0.5 / fit.fref + fit.pfd_delay_s + fit.divider_delay_s


def open_loop(icp_a, kvco_hz_v, divide, r_ohm, c1_f, c2_f, delay_s, lag_s=0.0):
    """L(s) = Icp/(2 pi) Z(s) 2 pi Kvco/(s (1 + s lag)) 1/N exp(-s delay), the delay as a Pade approximant."""
    if min(icp_a, kvco_hz_v, r_ohm, c1_f, c2_f) <= 0 or divide < 1 or min(delay_s, lag_s) < 0:
        raise FitError("open loop needs positive Icp, Kvco, R, C1, C2 and N, and a delay and lag of zero or more")
    detector_pump = control.tf([icp_a / (2 * math.pi)], [1.0])
    ring = control.tf([2 * math.pi * kvco_hz_v], [lag_s, 1.0, 0.0])
    divider = control.tf([1.0], [float(divide)])
    gain = detector_pump * filter_impedance(r_ohm, c1_f, c2_f) * ring * divider
    if delay_s > 0:
        gain = gain * control.tf(*control.pade(delay_s, PADE_ORDER))
    return gain


def gain_margins(gain):
    """Phase margin (deg), crossover and closed-loop -3 dB bandwidth (Hz) of an open-loop gain."""
    _, phase_margin, _, _, crossover, _ = control.stability_margins(gain)
    closed = control.feedback(gain, 1)
    bandwidth = control.bandwidth(closed)
    figures = {"phase_margin_deg": float(phase_margin), "crossover_hz": float(crossover) / (2 * math.pi),
               "bandwidth_hz": float(bandwidth) / (2 * math.pi)}
    if not all(numpy.isfinite(list(figures.values()))) or figures["crossover_hz"] <= 0:
        raise FitError(f"no unity-gain crossover in the open loop: {figures}")
    return figures


def margins(fit, band, divide, vctrl):
    """Margins of the loop locked in band at vctrl, with Kvco the slope of the band's measured curve there."""
    ring = fit.ring(band)
    kvco = ring.derivative(vctrl)
    if kvco <= 0:
        raise FitError(f"band {band} has no positive gain at {vctrl} V")
    gain = open_loop(fit.icp(vctrl), kvco, divide, fit.r_ohm, fit.c1_f, fit.c2_f, loop_delay(fit), fit.ring_lag_s)
    figures = gain_margins(gain)
    figures.update(kvco_hz_v=kvco, icp_a=fit.icp(vctrl), frequency_hz=ring(vctrl))
    return figures
