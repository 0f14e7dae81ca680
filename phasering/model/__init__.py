"""Sampled loop model: measured block figures, the plant for the control logic, step response and margins."""

from .fit import FitError, LoopFit
from .loop import margins
from . import extract
from .plant import Plant
from .response import pull_in, response, static_offset, stepped_response

__all__ = ["FitError", "LoopFit", "Plant", "margins", "pull_in", "response", "static_offset", "stepped_response"]
