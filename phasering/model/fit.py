"""Measured block figures of one corner, as the loop model reads them."""

import bisect
import dataclasses
import json
import math
from pathlib import Path

import numpy
from scipy.interpolate import PchipInterpolator

BANDS = 8
OPTIONAL = ("ring_lag_s", "source")


class FitError(ValueError):
    pass


# CHECKS

def _number(value, name, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FitError(f"{name}: expected a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or (positive and value <= 0):
        raise FitError(f"{name}: must be {'positive and ' if positive else ''}finite, got {value}")
    return value


def _curve(points, name):
    """[[x, y], ...] with x rising and y positive, as a (2, n) array."""
    if not isinstance(points, (list, tuple)) or len(points) < 2:
        raise FitError(f"{name}: need a list of two or more [vctrl, value] points")
    rows = []
    for index, point in enumerate(points):
        if not isinstance(point, (list, tuple)) or len(point) != 2:
            raise FitError(f"{name}[{index}]: expected [vctrl, value], got {point!r}")
        rows.append([_number(point[0], f"{name}[{index}] vctrl", positive=False), _number(point[1], f"{name}[{index}] value")])
    table = numpy.array(rows).T
    if numpy.any(numpy.diff(table[0]) <= 0):
        raise FitError(f"{name}: vctrl does not rise")
    return table


# FIT

@dataclasses.dataclass(frozen=True)
class LoopFit:
    corner: str
    fref: float
    vdd: float
    bands: list            # band 0 fastest, each [[vctrl_V, f_Hz], ...]
    icp_up: list           # [[vctrl_V, A], ...]
    icp_dn: list
    r_ohm: float
    c1_f: float
    c2_f: float
    pfd_reset_s: float
    pfd_delay_s: float
    divider_delay_s: float
    vmid: float
    vlo: float
    vhi: float
    preset_settle_s: float
    bias_settle_s: float
    ring_lag_s: float = 0.0  # time constant of the ring frequency after a vctrl step
    source: str = ""         # how the figures were made

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise FitError(f"corner: expected a name, got {self.corner!r}")
        if not isinstance(self.source, str):
            raise FitError(f"source: expected text, got {self.source!r}")
        for field in dataclasses.fields(self):
            if field.type is float:
                _number(getattr(self, field.name), field.name, positive=field.name not in OPTIONAL)
        if self.ring_lag_s < 0:
            raise FitError(f"ring_lag_s: must not be negative, got {self.ring_lag_s}")
        if not isinstance(self.bands, (list, tuple)) or len(self.bands) != BANDS:
            raise FitError(f"bands: need {BANDS} bands")
        for band, points in enumerate(self.bands):
            if numpy.any(numpy.diff(_curve(points, f"bands[{band}]")[1]) <= 0):
                raise FitError(f"bands[{band}]: frequency does not rise with vctrl")
        _curve(self.icp_up, "icp_up")
        _curve(self.icp_dn, "icp_dn")
        if not self.vlo < self.vmid < self.vhi < self.vdd:
            raise FitError(f"levels must lie in order vlo < vmid < vhi < vdd, got {self.vlo}, {self.vmid}, {self.vhi}, {self.vdd}")

    # FILES

    def to_json(self, path):
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise FitError(f"{path}: no such fit file")
        try:
            data = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise FitError(f"{path}: not JSON ({error})") from None
        if not isinstance(data, dict):
            raise FitError(f"{path}: expected an object of fields")
        names = {field.name for field in dataclasses.fields(cls)}
        missing = sorted(name for name in names - set(OPTIONAL) if name not in data)
        if missing:
            raise FitError(f"{path}: missing fields {missing}")
        unknown = sorted(set(data) - names)
        if unknown:
            raise FitError(f"{path}: unknown fields {unknown}")
        try:
            return cls(**data)
        except FitError as error:
            raise FitError(f"{path}: {error}") from None

    def scaled(self, factor):
        """A copy with every band frequency multiplied by factor."""
        factor = _number(factor, "factor")
        bands = [[[v, f * factor] for v, f in points] for points in self.bands]
        return dataclasses.replace(self, bands=bands, source=f"{self.source} (bands scaled by {factor:g})".strip())

    # CURVES

    def ring(self, band):
        if not (isinstance(band, int) and 0 <= band < BANDS):
            raise FitError(f"band {band!r} is outside 0 to {BANDS - 1}")
        return Curve(self.bands[band])

    def pump(self):
        return Curve(self.icp_up), Curve(self.icp_dn)

    def icp(self, vctrl):
        """Mean of the up and down currents at vctrl (A), the gain the detector and pump give."""
        up, down = self.pump()
        return 0.5 * (up(vctrl) + down(vctrl))

    def levels(self):
        return {1: self.vmid, 2: self.vlo, 3: self.vhi}

    def lock_point(self, band, frequency, low=0.5, high=1.2):
        """vctrl at which the band runs at frequency, or None if it lies outside low to high."""
        return self.ring(band).solve(frequency, low, high)


class Curve:
    """A measured curve, shape-preserving cubic between its points and straight beyond them."""

    def __init__(self, points):
        table = _curve(points, "curve")
        self.x, self.y = table
        self.spline = PchipInterpolator(self.x, self.y, extrapolate=False)
        self.slope = self.spline.derivative()
        self.end_slopes = (float(self.slope(self.x[0])), float(self.slope(self.x[-1])))
        self.floor = 0.01 * float(self.y.min())
        self.knots = [float(x) for x in self.x]
        self.pieces = [tuple(float(c) for c in column) for column in self.spline.c.T]

    def __call__(self, v):
        # Scalar path in plain Python, since the plant calls it at every step.
        if v <= self.knots[0]:
            value = self.y[0] + self.end_slopes[0] * (v - self.knots[0])
        elif v >= self.knots[-1]:
            value = self.y[-1] + self.end_slopes[1] * (v - self.knots[-1])
        else:
            index = bisect.bisect_right(self.knots, v) - 1
            a, b, c, d = self.pieces[index]
            x = v - self.knots[index]
            value = ((a * x + b) * x + c) * x + d
        return max(float(value), self.floor)

    def values(self, v):
        """The curve at an array of points, held above 1% of its smallest measured value."""
        v = numpy.asarray(v, dtype=float)
        inside = numpy.clip(v, self.x[0], self.x[-1])
        y = self.spline(inside)
        y = numpy.where(v < self.x[0], self.y[0] + self.end_slopes[0] * (v - self.x[0]), y)
        y = numpy.where(v > self.x[-1], self.y[-1] + self.end_slopes[1] * (v - self.x[-1]), y)
        return numpy.maximum(y, self.floor)

    def derivative(self, v):
        v = float(v)
        if v < self.x[0]:
            return self.end_slopes[0]
        if v > self.x[-1]:
            return self.end_slopes[1]
        return float(self.slope(v))

    def solve(self, value, low, high):
        """x in [low, high] where a rising curve meets value, or None."""
        if not self(low) <= value <= self(high):
            return None
        for _ in range(200):
            middle = 0.5 * (low + high)
            if self(middle) < value:
                low = middle
            else:
                high = middle
            if high - low < 1e-9:
                break
        return 0.5 * (low + high)
