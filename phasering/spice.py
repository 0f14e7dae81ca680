"""Decks, ngspice runs and their logs."""

import os
import re
import subprocess
from pathlib import Path

from . import corners

ROOT = corners.ROOT
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\n"
FATAL = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|could not find a valid modelname|"
                   r"is not a valid .* line", re.I | re.M)


class SpiceError(RuntimeError):
    pass


def work_folder(bench, corner):
    """signoff's run folder, or build/BENCH/CORNER when run by hand."""
    given = os.environ.get("SIGNOFF_DIR")
    folder = Path(given) if given else ROOT / "build" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# A schematic ring is three files. RING_NETLIST names a drawn ring's extraction for runs by hand.
HIERARCHY = {"ring": ["ring", "stage", "v2i"]}


def netlist(cells):
    """The leaf blocks: signoff's netlist of the bench's cells, else the project's files."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return f'.include "{given}"\n'
    lines = []
    for cell in cells:
        if cell == "ring" and os.environ.get("RING_NETLIST"):
            path = Path(os.environ["RING_NETLIST"])
            if not path.is_file():
                raise SpiceError(f"{path} is missing")
            lines.append(f'.include "{path.resolve()}"')
            continue
        for name in HIERARCHY.get(cell, [cell]):
            path = ROOT / "spice" / f"{name}.spice"
            if not path.is_file():
                raise SpiceError(f"{path} is missing")
            lines.append(f'.include "{path}"')
    return "\n".join(lines) + "\n"


def ring_drawn(cells):
    """Whether the ring among the leaf blocks is drawn. An extraction is one flat subcircuit, so a
    leaf netlist that defines the ring and no stage holds the drawn ring."""
    if "ring" not in cells:
        return False
    given = os.environ.get("SIGNOFF_NETLIST") or os.environ.get("RING_NETLIST")
    if not given:
        return False
    path = Path(given)
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    text = path.read_text()
    if not re.search(r"^\.subckt\s+ring\s", text, re.M | re.I):
        raise SpiceError(f"{path} defines no ring")
    return re.search(r"^\.subckt\s+stage\s", text, re.M | re.I) is None


def upper(*names):
    """Levels above the leaf blocks, which benches include themselves."""
    lines = []
    for name in names:
        path = ROOT / "spice" / f"{name}.spice"
        if not path.is_file():
            raise SpiceError(f"{path} is missing")
        lines.append(f'.include "{path}"')
    return "\n".join(lines) + "\n"


def subckt(cell, name):
    """Definition of subcircuit name in the cell's schematic, for a deck that needs a part outside the cell's hierarchy."""
    path = ROOT / "spice" / f"{cell}.spice"
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    match = re.search(rf"^\.subckt {re.escape(name)}\s.*?^\.ends {re.escape(name)}[ \t]*$", path.read_text(), re.M | re.S)
    if not match:
        raise SpiceError(f"{path} has no subcircuit {name}")
    return match[0]


def run(folder, name, text, minutes=180, progress=False):
    """Run one deck in batch mode and return its log; any ngspice error raises.

    minutes is a backstop for runs by hand, set above every bench's limit, so that under signoff
    the bench's own time-out decides and a loaded machine does not stop a deck that would finish.

    With progress, ngspice prints its simulated time ('Reference value') into the log as it runs,
    so a long run can be followed with progress_ns(log)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text if text.rstrip().endswith(".end") else text + "\n.end\n")
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        init = SPICEINIT.replace("set norefvalue\n", "") if progress else SPICEINIT
        (folder / ".spiceinit").write_text(init)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=stream,
                                  stderr=subprocess.STDOUT, text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck} ran over {minutes} minutes") from None
    text = log.read_text(errors="replace")
    found = [line.strip() for line in text.split("\n") if FATAL.search(line)]
    if done.returncode != 0 or found:
        raise SpiceError(f"ngspice failed on {deck}: {(found or [f'exit code {done.returncode}'])[0]}")
    return text


REFERENCE_VALUE = re.compile(r"Reference value\s*:\s*([-+0-9.eE]+)")


def progress_ns(log):
    """The last simulated time (ns) that a running ngspice wrote into its log, or None before the first."""
    try:
        with open(log, "rb") as stream:
            stream.seek(0, os.SEEK_END)
            stream.seek(max(0, stream.tell() - 4096))
            tail = stream.read().decode(errors="replace")
    except FileNotFoundError:
        return None
    found = REFERENCE_VALUE.findall(tail)
    return float(found[-1]) * 1e9 if found else None


def values(text):
    """{name: float} of the lines 'name = number' that a deck printed."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        try:
            found[name.lower()] = float(number)
        except ValueError:
            raise SpiceError(f"{name} = {number} is not a number") from None
    return found
