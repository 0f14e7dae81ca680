"""Phase-step response of the loop, linearised about its lock point, through the event-driven detector."""

import dataclasses

import numpy

from .fit import FitError
from .plant import Plant

LINEAR_SPAN = 0.25  # V each side of the lock point


def linearised(fit, band, vctrl):
    """A fit whose band is the straight tangent at vctrl and whose pump currents are those at vctrl."""
    ring = fit.ring(band)
    frequency, kvco = ring(vctrl), ring.derivative(vctrl)
    if kvco <= 0:
        raise FitError(f"band {band} has no positive gain at {vctrl} V")
    span = min(LINEAR_SPAN, 0.5 * frequency / kvco)
    bands = [list(points) for points in fit.bands]
    bands[band] = [[vctrl - span, frequency - span * kvco], [vctrl + span, frequency + span * kvco]]
    up, down = fit.pump()
    flat = lambda current: [[0.0, current], [fit.vdd, current]]
    return dataclasses.replace(fit, bands=bands, icp_up=flat(up(vctrl)), icp_dn=flat(down(vctrl)))


def static_offset(fit, vctrl):
    """Phase error (s) at which the up and down charges of one cycle balance, from the pump mismatch."""
    up, down = fit.pump()
    i_up, i_down = up(vctrl), down(vctrl)
    if i_down >= i_up:
        return fit.pfd_reset_s * (i_down - i_up) / i_up
    return -fit.pfd_reset_s * (i_up - i_down) / i_down


SLIP_ROOM = 4


def response(fit, band, divide, initial_error_s, cycles, frequency_error=0.0, offset_s=0.0):
    """Phase error of each reference cycle (s, fb late positive) after a phase step of initial_error_s.

    The loop starts at the vctrl that gives divide x fref in band, with C1 settled. frequency_error
    starts the ring that share fast, and offset_s skews the detector so that the loop settles with
    fb that much later than it would from the pump mismatch alone."""
    ring = fit.ring(band)
    vlock = _lock_point(fit, band, divide)
    start = vlock + frequency_error * divide * fit.fref / ring.derivative(vlock)
    return _run(linearised(fit, band, vlock), band, divide, start, initial_error_s, cycles, offset_s, SLIP_ROOM)


def stepped_response(fit, band, divide, initial_error_s, delays_s, frequency_error=0.0, offset_s=0.0):
    """Phase error of each reference cycle (s, fb late positive) with reference edge k moved later by
    delays_s[k], one cycle for each delay. The loop starts as in response, its first fb edge
    initial_error_s after the first reference edge's place on the grid plus delays_s[0]."""
    delays = numpy.asarray(delays_s, dtype=float)
    if delays.ndim != 1 or len(delays) == 0 or not numpy.all(numpy.isfinite(delays)):
        raise FitError("delays_s must be a list of finite reference delays, one a cycle")
    ring = fit.ring(band)
    vlock = _lock_point(fit, band, divide)
    start = vlock + frequency_error * divide * fit.fref / ring.derivative(vlock)
    return _run(linearised(fit, band, vlock), band, divide, start, initial_error_s, len(delays), offset_s, SLIP_ROOM,
                delays)


def pull_in(fit, band, divide, vctrl, initial_error_s, cycles, offset_s=0.0, slip_room=40):
    """Phase error of each reference cycle, in turn, of the loop closed at vctrl with C1 settled there,
    on the measured curves (not linearised), so that it slips cycles as the fitted loop would."""
    return _run(fit, band, divide, vctrl, initial_error_s, cycles, offset_s, slip_room)


def _lock_point(fit, band, divide):
    target = divide * fit.fref
    ring = fit.ring(band)
    vlock = ring.solve(target, float(ring.x[0]), float(ring.x[-1]))
    if vlock is None:
        raise FitError(f"band {band} does not reach {target / 1e6:.1f} MHz over its measured curve")
    return vlock


def _run(fit, band, divide, vctrl, initial_error_s, cycles, offset_s, slip_room, delays=None):
    if not (isinstance(cycles, int) and cycles >= 1):
        raise FitError(f"cycles must be a positive whole number, got {cycles!r}")
    period = 1 / fit.fref
    if abs(initial_error_s) >= 0.5 * period:
        raise FitError(f"initial error {initial_error_s} s is not within half a reference period")
    delays = numpy.zeros(cycles) if delays is None else delays
    if numpy.any(numpy.abs(numpy.diff(delays)) >= 0.5 * period) or abs(delays[0]) >= 0.5 * period:
        raise FitError("a reference step must stay within half a reference period")

    plant = Plant(fit, divide=divide)
    plant.band = band
    plant.hold, plant.preset = False, 0
    plant._skew = offset_s
    first = fit.bias_settle_s + 2 * period
    plant.time = first - period
    plant.start(vctrl, first + delays[0] + initial_error_s)

    # A pull-in that slips cycles ends with fewer fb edges than reference edges, so the reference
    # runs on a few periods past the cycles compared, at its last delay.
    edges = first + period * numpy.arange(cycles + slip_room + 1)
    edges += numpy.concatenate([delays, numpy.full(slip_room + 1, delays[-1])])
    plant.advance(edges[-1] + 0.25 * period, edges)
    return in_turn(edges[:cycles], numpy.array(plant.fb_edges), period)


def in_turn(ref, fb, period):
    """fb edge minus reference edge, the fb edges taken in turn from the one nearest the first reference
    edge, as the settling run's measurement takes them, so a slipped cycle keeps counting."""
    if len(fb) == 0:
        raise FitError("the model gave no fb edge")
    first = int(numpy.argmin(numpy.abs(fb - ref[0])))
    if abs(fb[first] - ref[0]) > 0.5 * period:
        raise FitError(f"no fb edge within half a period of the first reference edge at {ref[0]:.4g} s")
    if len(fb) - first < len(ref):
        raise FitError(f"only {len(fb) - first} fb edges for {len(ref)} reference cycles")
    return fb[first:first + len(ref)] - ref
