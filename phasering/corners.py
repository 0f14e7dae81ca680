"""Process, supply and temperature corners, and the model lines that load them."""

import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


class CornerError(ValueError):
    pass


# CROSSINGS
# Runs by hand only: signoff runs the locked corners. Supply and temperature cross the process,
# and the passives go against the transistors.
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 1.71, "temp": -40.0, "res": "high", "cap": "high"},
    "ff_hot": {"process": "ff", "vdd": 1.71, "temp": 125.0, "res": "low", "cap": "low"},
    "ss_rc_low": {"process": "ss", "vdd": 1.71, "temp": 125.0, "res": "low", "cap": "low"},
    "ff_rc_high": {"process": "ff", "vdd": 1.89, "temp": -40.0, "res": "high", "cap": "high"},
}


def corners():
    """The corners of the locked limits, by name."""
    if not LIMITS.is_file():
        raise CornerError(f"{LIMITS} is missing")
    found = {}
    for entry in tomllib.loads(LIMITS.read_text()).get("corner", []):
        found[entry["name"]] = {"process": entry["process"], "vdd": float(entry["vdd"]), "temp": float(entry["temp"]),
                                "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ")}
    if not found:
        raise CornerError(f"{LIMITS} has no [[corner]]")
    return found


def corner(name):
    known = corners() | CROSSINGS
    if name not in known:
        raise CornerError(f"there is no corner {name!r}; there are {', '.join(known)}")
    return known[name]


def _section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise CornerError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(name):
    """The kit's model cards for a corner, with its resistor and capacitor corner swapped in."""
    values = corner(name)
    if not LIBRARY.is_file():
        raise CornerError(f"the kit's model library {LIBRARY} is missing")
    text = "\n".join(_section(LIBRARY, values["process"]))

    # The kit pairs its passive corners with typical transistors only.
    if values["res"] != "typ":
        text = text.replace("res_nom", f"res_{values['res']}").replace("cap_nom", f"cap_{values['cap']}")
        text = text.replace("res_typical__cap_typical", f"res_{values['res']}__cap_{values['cap']}")
    return text.split("\n")


def header(name, vdd=None, temp=None):
    """Model, temperature and supply lines for a deck: signoff's header when it runs the bench, else our own.
    vdd and temp move the corner's supply and temperature, for checks across the temperature range."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given and name in CROSSINGS:
        raise CornerError(f"{name} is a crossing, which signoff does not run")
    if given:
        if os.environ.get("SIGNOFF_CORNER", name) != name:
            raise CornerError(f"signoff runs corner {os.environ.get('SIGNOFF_CORNER')}, not {name}")
        if vdd is None and temp is None:
            return f'.include "{given}"\n'
        lines = [line for line in Path(given).read_text().split("\n") if not re.match(r"\.temp\b|\.param vdd=", line)]
    else:
        lines = model_lines(name) + [".option seed=1"]
    values = corner(name) | {key: value for key, value in (("vdd", vdd), ("temp", temp)) if value is not None}
    lines += [f".temp {values['temp']:g}", f".param vdd={values['vdd']:g}"]
    return "\n".join(lines) + "\n"


def current():
    """The corner that signoff runs, or CORNER from make, else tt."""
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER") or "tt"
