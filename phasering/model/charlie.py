"""Charlie model of a self-timed ring: stage delays to oscillation period.

Equations of "Asynchronous Ring Oscillators: from Theory to Practice" (O. El Issati, Université de
Grenoble, 2011), chapter 3, section 3.4. Times are in seconds and s is half the time by which the
forward input follows the reverse one, (tF - tR) / 2."""

import dataclasses
import math

TOKENS = 4
BUBBLES = 5


class CharlieError(ValueError):
    pass


def _time(value, name, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CharlieError(f"{name}: expected a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or (positive and value <= 0) or value < 0:
        raise CharlieError(f"{name}: must be {'positive' if positive else 'zero or more'} and finite, got {value}")
    return value


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CharlieError(f"{name}: expected a finite number, got {value!r}")
    return float(value)


def _ring(tokens, bubbles):
    for value, name in ((tokens, "tokens"), (bubbles, "bubbles")):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise CharlieError(f"{name}: must be a positive whole number, got {value!r}")
    if tokens % 2:
        raise CharlieError(f"a ring holds an even number of tokens, got {tokens}")
    if tokens + bubbles < 3:
        raise CharlieError(f"a ring has three stages or more, got {tokens + bubbles}")
    return tokens / bubbles


@dataclasses.dataclass(frozen=True)
class Stage:
    dff: float       # static forward delay, F long after R
    drr: float       # static reverse delay, R long after F
    dcharlie: float  # Charlie delay at s = smin, above dmean

    def __post_init__(self):
        _time(self.dff, "dff")
        _time(self.drr, "drr")
        _time(self.dcharlie, "dcharlie", positive=False)

    @property
    def dmean(self):
        return (self.drr + self.dff) / 2

    @property
    def smin(self):
        return (self.drr - self.dff) / 2


# CHARLIE 2D, EQUATION 3-6

def charlie_s(stage, s):
    """Time from the mean input arrival to the output switching, at separation s."""
    s = _finite(s, "s")
    return stage.dmean + math.sqrt(stage.dcharlie ** 2 + (s - stage.smin) ** 2)


def dcharlie_from_edge(dff, drr, s, charlie):
    """Equation 3-6 solved for Dcharlie, from one output edge that followed inputs at separation s.

    Near s = smin the result hardly depends on s, so a joint edge placed within a few ps of it
    gives the Charlie delay as the thesis defines it."""
    dff, drr, charlie = _time(dff, "dff"), _time(drr, "drr"), _time(charlie, "charlie")
    s = _finite(s, "s")
    above = charlie - (drr + dff) / 2
    offset = s - (drr - dff) / 2
    if above <= 0 or above ** 2 < offset ** 2:
        raise CharlieError(f"an edge {above * 1e12:.2f} ps above Dmean at {offset * 1e12:.2f} ps from smin "
                           "lies below the Charlie diagram's asymptotes")
    return math.sqrt(above ** 2 - offset ** 2)


# SEPARATION FROM THE TOKEN RATIO, EQUATION 3-15

def separation(stage, tokens=TOKENS, bubbles=BUBBLES):
    ratio = _ring(tokens, bubbles)
    if ratio >= stage.dff / stage.drr:
        return stage.drr / 2 * (1 - ratio)
    return stage.dff / 2 * (1 / ratio - 1)


# CHARLIE(R), EQUATION 3-16

def charlie_r(stage, tokens=TOKENS, bubbles=BUBBLES):
    ratio = _ring(tokens, bubbles)
    dff, drr, dmean, dcharlie = stage.dff, stage.drr, stage.dmean, stage.dcharlie
    if ratio >= dff / drr:
        return dmean + math.sqrt(dcharlie ** 2 + (drr / 2 * (dff / drr - ratio)) ** 2)
    return dmean + math.sqrt(dcharlie ** 2 + (dff / 2 * (1 / ratio - drr / dff)) ** 2)


# PERIOD, EQUATION 3-12

def period(stage, tokens=TOKENS, bubbles=BUBBLES):
    return 4 * charlie_r(stage, tokens, bubbles)


def error_pct(model, measured):
    """Model period against the measured one, in % of the measured."""
    model, measured = _time(model, "model period"), _time(measured, "measured period")
    return 100 * (model - measured) / measured


def worst(errors):
    """The error of largest magnitude, with its sign."""
    values = [float(value) for value in errors]
    if not values:
        raise CharlieError("no errors to pick the worst from")
    if not all(math.isfinite(value) for value in values):
        raise CharlieError(f"NaN or infinite error in {values}")
    return max(values, key=abs)
