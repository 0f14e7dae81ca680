"""doc/datasheet.rst from a signoff run folder and the project's sources."""

import argparse
import json
import re
import shlex
import sys
import textwrap
import tomllib
from pathlib import Path

from . import corners, rowtable

ROOT = corners.ROOT
CORNERS = rowtable.CORNERS
TYPICAL = "tt"


class DatasheetError(RuntimeError):
    pass


# PORTS
# Direction (analog top only), domain and meaning of every port, keyed by name or by the name
# without its index. Both tables are checked against the sources, so a port added or removed
# there fails the generator until it is described here.
ANALOG_PORTS = {
    "ref": ("in", "reference", "Reference clock, 100 MHz."),
    "b": ("in", "reference", "Band code, 0 fastest."),
    "n": ("in", "reference", "Divider ratio, N = 5 + n."),
    "rst_ring": ("in", "reference", "Ring, divider and selectors held in reset."),
    "cp_hold": ("in", "reference, fb on loss of reference", "Pump currents parked in the dummy branch."),
    "cp_preset": ("in", "reference", "vctrl preset (cp_preset1, cp_preset0): 00 off, 01 vmid, 10 vlo, 11 vhi."),
    "lane_en": ("in", "reference, fb on loss of reference", "Lane enable. A disabled lane parks low."),
    "lane_step": ("in", "reference", "Lane step. A toggle moves the lane one phase."),
    "lane_dir": ("in", "reference", "Step direction, 1 is the later phase."),
    "fb": ("out", "fb", "Divided ring clock, to the control logic."),
    "lockwin": ("out", "fb", "Lock window, set while up and dn are both short."),
    "lane": ("out", "lane clock", "Lane clock, one of the nine phases."),
    "vdd": ("supply", "", "Supply, 1.8 V."),
    "vss": ("supply", "", "Ground."),
}

LOGIC_PORTS = {
    "rst_n": ("asynchronous", "Reset, active low."),
    "ref_clk": ("reference", "Reference clock, 100 MHz."),
    "fb": ("fb", "Divided ring clock from the analog top."),
    "lockwin": ("fb", "Lock window from the analog top, sampled on the falling edge of fb."),
    "reg_write": ("reference", "Register write, taken on the rising edge of ref_clk."),
    "reg_address": ("reference", "Register address."),
    "reg_write_data": ("reference", "Register write data."),
    "reg_read_data": ("reference", "The register at reg_address, combinational."),
    "band": ("reference", "Band code, to b2 to b0."),
    "n": ("reference", "N - 5, to n1 and n0."),
    "rst_ring": ("reference", "Ring, divider and selectors held in reset."),
    "cp_hold": ("reference, fb on loss of reference", "Pump currents parked."),
    "cp_preset": ("reference", "vctrl preset, to cp_preset1 and cp_preset0."),
    "lane_en": ("reference, fb on loss of reference", "Lane enables."),
    "lane_step": ("reference", "Lane step toggles."),
    "lane_dir": ("reference", "Lane step directions."),
    "lock": ("reference", "Status bit lock."),
    "lor": ("fb", "Status bit lor."),
    "lol": ("reference", "Status bit lol."),
    "cal_fail": ("reference", "Status bit cal_fail."),
    "band_found": ("reference", "Status bit band_found."),
}

# REGISTER FIELDS
# Access, meaning and, for the status inputs, the value after reset; the register block's own
# fields take their reset value from its reset branch.
FIELDS = {
    "enable": ("read/write", None, "Setting it starts a cold start, and clearing it returns to reset with the ring held."),
    "n_code": ("read/write", None, "N - 5."),
    "override": ("read/write", None, "Band override."),
    "override_band": ("read/write", None, "Band used while override is set."),
    "target": ("read/write", None, "Target phase of the lane, 0 to 8. A value above 8 is stored as 8."),
    "lock": ("read", "0", "Loop in lock."),
    "lor": ("read", "0", "Loss of reference. It is the fb-domain flag itself, so it reads set with no reference."),
    "lol": ("read, write 1 to clear", "0", "Loss of lock, held until a one is written to it."),
    "cal_fail": ("read", "0", "Band search failed."),
    "band_found": ("read", "0", "Band search ended on a band."),
    "band": ("read", "0", "Band in use."),
    "reserved": ("read", "0", "Reads 0."),
}

# SOURCES
# What each bench simulates, where its cells do not say it.
BENCH_SOURCES = {"model": "model", "loop": "{ring}, ring fitted", "spur": "{ring}, ring and divider fitted", "logic": "RTL",
                 "flow": "gate level (flow)"}
ROW_SOURCES = {"loop.model_error_pct": "model against {ring}", "inlock.model_error_pct": "model against {ring}"}

# DRAWN RING FIGURES (ring-alone bench)
RING_FIGURES = [
    ("band 0 at vctrl 1.2 V (MHz)", "band0_1v2_mhz"),
    ("band 7 at vctrl 0.5 V (MHz)", "band7_0v5_mhz"),
    ("schematic band 0 at vctrl 1.2 V (MHz)", "schematic_band0_1v2_mhz"),
    ("extracted over schematic, band 0 at 1.2 V", "speed_ratio"),
    ("phase-node wiring, smallest (fF)", "phase_wiring_min_ff"),
    ("phase-node wiring, spread (fF)", "phase_wiring_spread_ff"),
    ("ring frequency nearest 800 MHz (MHz)", "freq_mhz"),
    ("step error without mismatch there (ps)", "step_error_ps"),
    ("spacing_drawn (ps)", "spacing_error_ps"),
]

PLOTS = [
    ("tuning_curves.png", "Tuning curves of every band at ss, tt and ff (make plots). The run that made them is named under the plot."),
    ("lock_transient.png", "Lock transient of the settling run on the whole transistor deck (make plots). The run is named under the plot."),
    ("phase_noise.png", "Phase noise by source at ss, N = 5, on the extracted ring: an estimate from simulated sensitivities "
                        "and device noise, not a measurement (make jitter at commit 0deea11, before the V2I's Mib went to two "
                        "fingers; jitter notes)."),
    ("ring_layout.png", "The drawn ring, rendered from make draw's GDS by make layout-plot (layout notes)."),
]

CHARLIE_SECTION = "Charlie model on the extracted ring"


# SOURCE PARSING

def read(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text()


def group(name):
    """A port's name without its index (lane_en2 gives lane_en)."""
    found = re.fullmatch(r"(\w*?[a-z_])(\d+)", name)
    return found[1] if found else name


def analog_ports(project):
    """Port names of the pll subcircuit, in order."""
    text = read(Path(project) / "spice" / "pll.spice")
    found = re.search(r"^\.subckt\s+pll\s+(.*?)\n(?!\+)", text, re.M | re.S | re.I)
    if not found:
        raise DatasheetError("spice/pll.spice holds no .subckt pll")
    return found[1].replace("\n+", " ").split()


def logic_ports(project):
    """(name, direction, width) of every port of pll_ctrl, in order."""
    text = read(Path(project) / "rtl" / "pll_ctrl.sv")
    header = re.search(r"module\s+pll_ctrl\s*\((.*?)\);", text, re.S)
    if not header:
        raise DatasheetError("rtl/pll_ctrl.sv holds no module pll_ctrl")
    ports = [(name, direction, int(high) - int(low) + 1 if high else 1)
             for direction, high, low, name in re.findall(r"\b(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", header[1])]
    if not ports:
        raise DatasheetError("module pll_ctrl has no ports")
    return ports


def check_described(names, described, where):
    missing = sorted(set(names) - set(described))
    stale = sorted(set(described) - set(names))
    if missing or stale:
        raise DatasheetError(f"{where}: ports without a description {missing}, descriptions without a port {stale}")


def join_names(names):
    if len(names) == 1:
        return names[0]
    if len(names) == 2:
        return f"{names[0]}, {names[1]}"
    return f"{names[0]} to {names[-1]}"


def analog_port_rows(project):
    grouped = {}
    for name in analog_ports(project):
        grouped.setdefault(group(name), []).append(name)
    check_described(grouped, ANALOG_PORTS, "spice/pll.spice")
    return [(join_names(names),) + ANALOG_PORTS[key] for key, names in grouped.items()]


def logic_port_rows(project):
    ports = logic_ports(project)
    check_described([name for name, _, _ in ports], LOGIC_PORTS, "rtl/pll_ctrl.sv")
    return [(name + (f"[{width - 1}:0]" if width > 1 else ""), "in" if direction == "input" else "out") + LOGIC_PORTS[name]
            for name, direction, width in ports]


def literal(text):
    """The value of a SystemVerilog literal such as 2'd3, 1'b0 or '0."""
    found = re.fullmatch(r"(?:\d*)'([bdh])?(\w+)", text.strip())
    if not found:
        raise DatasheetError(f"{text!r} is not a literal")
    return int(found[2], {"b": 2, "d": 10, "h": 16, None: 10}[found[1]])


def signal_widths(text):
    return {name: int(high) - int(low) + 1 if high else 1
            for high, low, name in re.findall(r"\b(?:input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", text)}


def registers(project):
    """[(address, name, [(bits, field, reset)])] from the register block's address map, read mux and
    reset branch, with the status bits and lane targets as pll_ctrl connects them."""
    text = read(Path(project) / "rtl" / "ctrl_registers.sv")
    top = read(Path(project) / "rtl" / "pll_ctrl.sv")
    addresses = {name: literal(value) for name, value in re.findall(r"localparam\s+logic\s*\[[^\]]*\]\s*(\w+)\s*=\s*([^;]+);", text)}
    widths = signal_widths(text)
    reset_branch = re.search(r"if\s*\(!reset_n\)\s*begin(.*?)end", text, re.S)
    read_mux = re.search(r"assign\s+read_data\s*=(.*?);", text, re.S)
    instance = re.search(r"ctrl_registers\s+\w+\s*\((.*?)\);", top, re.S)
    status = re.search(r"\.status\(\{([^}]*)\}\)", top)
    lanes = re.search(r"targets\[(\d+)\s*\*\s*lane\s*\+:\s*(\d+)\]", top)
    if not (addresses and reset_branch and read_mux and instance and status and lanes):
        raise DatasheetError("rtl/ctrl_registers.sv or rtl/pll_ctrl.sv lacks the address map, reset branch, read mux, status bits or lane targets")
    resets = {name: literal(value) for name, value in re.findall(r"(\w+)\s*<=\s*([^;]+);", reset_branch[1])}
    status_bits = [name.strip() for name in status[1].split(",")]
    lane_width = int(lanes[2])
    inside = {outer: inner for inner, outer in re.findall(r"\.(\w+)\((\w+)\)", instance[1])}

    term = r"(\{[^}]*\}|\w+(?:\[\d+:\d+\])?)"
    named = dict(re.findall(rf"\(address\s*==\s*(\w+)\)\s*\?\s*{term}", read_mux[1]))
    last = re.search(rf":\s*{term}\s*$", read_mux[1])
    if not last:
        raise DatasheetError("the read mux of rtl/ctrl_registers.sv has no last choice")
    named.update({name: last[1] for name in addresses if name not in named})

    found = []
    for name, address in sorted(addresses.items(), key=lambda item: item[1]):
        fields, bit = [], 8
        expression = named[name].strip()
        parts = [part.strip() for part in expression.strip("{}").split(",")]
        for part in parts:
            slice_ = re.fullmatch(r"targets\[(\d+):(\d+)\]", part)
            if re.fullmatch(r"\d+'[bd]\d+", part):
                pieces = [(int(part.split("'")[0]), "reserved")]
            elif slice_:
                lows = range(int(slice_[1]) - lane_width + 1, int(slice_[2]) - 1, -lane_width)
                pieces = [(lane_width, f"lane {low // lane_width} target") for low in lows]
            elif part == "status":
                pieces = [(1, status_name) for status_name in status_bits]
            elif part in widths:
                pieces = [(widths[part], part)]
            else:
                raise DatasheetError(f"register {name}: cannot read the field {part!r}")
            for width, field in pieces:
                fields.append((bit - width, bit - 1, field))
                bit -= width
        if bit != 0:
            raise DatasheetError(f"register {name}: its fields fill {8 - bit} of 8 bits")
        rows = []
        for low, high, field in fields:
            key = "target" if field.endswith("target") else field
            if key not in FIELDS:
                raise DatasheetError(f"register {name}: field {field} has no description")
            own = "targets" if key == "target" else inside.get(field, field)
            reset = resets[own] if own in resets else FIELDS[key][1]
            if key == "target" and own in resets:
                reset = (resets[own] >> (int(field.split()[1]) * lane_width)) & ((1 << lane_width) - 1)
            rows.append((f"{high}:{low}" if high != low else f"{low}", field, reset))
        found.append((address, name, rows))
    return found


# RUN FOLDER PARSING

def printed(text, name):
    """The last 'name = number' line of a bench log, or None."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    return float(found[-1]) if found else None


def ring_tables(text):
    """The ring bench's printed tables: (kind, control levels, {band: frequencies in MHz},
    {band: [(Kvco in MHz/V, Kvco/f in 1/V)]})."""
    title = re.search(r"^# ring frequency in MHz at \w+, (.*)$", text, re.M)
    header = re.search(r"^# band((?:\s+[\d.]+V)+)\s*$", text, re.M)
    kvco_title = re.search(r"^# Kvco in MHz/V", text, re.M)
    if not (title and header and kvco_title):
        raise DatasheetError("the ring bench's log lacks its frequency or Kvco table")
    control = [float(word.rstrip("V")) for word in header[1].split()]
    frequencies, kvco = {}, {}
    for line in text[header.end():kvco_title.start()].splitlines():
        words = line.lstrip("#").split()
        if len(words) == len(control) + 1:
            frequencies[int(words[0])] = [float(word) for word in words[1:]]
    for line in text[kvco_title.end():].splitlines()[1:]:
        pairs = re.findall(r"(-?[\d.]+)\(\s*(-?[\d.]+)\)", line)
        band = re.match(r"#\s+(\d+)\s", line)
        if not (pairs and band):
            break
        kvco[int(band[1])] = [(float(k), float(r)) for k, r in pairs]
    if not frequencies or set(frequencies) != set(kvco) or any(len(row) != len(control) - 1 for row in kvco.values()):
        raise DatasheetError("the ring bench's frequency and Kvco tables do not match")
    return title[1], control, frequencies, kvco


def cell_area(pll_run):
    text = read(Path(pll_run) / "spec" / "flow" / TYPICAL / "command.log")
    area = printed(text, "cell_area_um2")
    if area is None:
        raise DatasheetError("the flow bench's log prints no cell_area_um2")
    return area


def report(run):
    path = Path(run) / "report.json"
    return json.loads(path.read_text()) if path.is_file() else None


def check_text(data, check):
    if data is None:
        return "not in this run"
    entry = data.get("checks", {}).get(check)
    if not entry:
        raise DatasheetError(f"report.json has no {check} check")
    return "; ".join(f"{entry['status']}, {item['text']}" for item in entry.get("items", [])) or entry["status"]


# A pending reason that opens with a verdict, such as "missed at ss, 13.92 ps rms against 10 (make
# jitter at commit X)", judges the row at those corners from a run outside the sign-off run.
CORNER_NAME = "(?:" + "|".join(CORNERS) + ")"
VERDICT = re.compile(rf"(missed|not met) at ({CORNER_NAME}(?:(?:, | and ){CORNER_NAME})*)\b")


def verdict_by_hand(reason):
    """(verdict, corners, lead) of a pending reason that opens with a verdict, or None when it opens
    otherwise. The lead runs to the end of the sentence that names its run in parentheses."""
    match = VERDICT.match(reason)
    if not match:
        return None
    verdict, corners = match.group(1), re.split(r", | and ", match.group(2))
    depth, named = 0, False
    for index, char in enumerate(reason):
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
            if depth < 0:
                raise DatasheetError(f"unbalanced parentheses in the pending reason '{reason}'")
            named = named or depth == 0
        elif char == "." and depth == 0 and named and reason[index + 1:index + 2] in ("", " "):
            return verdict, corners, reason[:index]
    if depth:
        raise DatasheetError(f"unbalanced parentheses in the pending reason '{reason}'")
    if not named:
        raise DatasheetError(f"the verdict of the pending reason '{reason}' names no run in parentheses")
    return verdict, corners, reason.rstrip(".")


def pending_rows(project):
    rows = {}
    for line in read(Path(project) / "signoff" / "pending").splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def results_table(project, section):
    """The cells of the first list-table under a section heading of doc/results.rst."""
    lines = read(Path(project) / "doc" / "results.rst").splitlines()
    for index, line in enumerate(lines[:-1]):
        if line.strip() == section and re.fullmatch(r"[-~=^]{3,}", lines[index + 1].strip()):
            break
    else:
        raise DatasheetError(f"doc/results.rst has no section {section}")
    rows, start = [], None
    for line in lines[index + 2:]:
        if re.fullmatch(r"[-~=^]{3,}", line.strip()) and rows:
            break
        if line.startswith(".. list-table::"):
            start = True
            continue
        if start and line.startswith("   * - "):
            rows.append([line[7:].strip()])
        elif start and line.startswith("     - ") and rows:
            rows[-1].append(line[7:].strip())
        elif start and line.startswith("       ") and rows:
            rows[-1][-1] += " " + line.strip()
        elif start and rows and line and not line.startswith(" "):
            break
    if len(rows) < 2:
        raise DatasheetError(f"section {section} of doc/results.rst holds no table")
    return rows


# ROWS

def configuration(project, config):
    """Benches by name and the drawn cells of signoff/CONFIG.toml."""
    data = tomllib.loads(read(Path(project) / "signoff" / f"{config}.toml"))
    benches = {bench["name"]: bench for bench in data.get("bench", [])}
    drawn = {cell["name"] for cell in data.get("cell", []) if "layout" in cell}
    library = data.get("library", {})
    if "layout" in library:
        drawn |= set(library.get("cells", []))
    return benches, drawn


def source(row, benches, drawn):
    bench_name = row["figure"].split(".")[0]
    ring = "extracted" if "ring" in drawn else "schematic"
    if row["figure"] in ROW_SOURCES:
        return ROW_SOURCES[row["figure"]].format(ring=ring)
    if bench_name in BENCH_SOURCES:
        return BENCH_SOURCES[bench_name].format(ring=ring)
    bench = benches.get(bench_name)
    if bench is None:
        raise DatasheetError(f"row {row['name']} reads bench {bench_name}, which the configuration does not hold")
    return "extracted" if drawn & set(bench.get("cell", [])) else "schematic"


def held(row):
    """Corners at which signoff judges the row: its own list, or the typical corner for mismatch samples."""
    if "corners" in row:
        return row["corners"]
    return [TYPICAL] if "samples" in row else list(CORNERS)


def decimals(text):
    return len(text.split(".")[1]) if "." in text and "e" not in text else 0


def margin(row, value):
    """Distance inside the row's limit (negative outside it), the nearer bound where both are set."""
    distances = ([value - row["min"]] if "min" in row else []) + ([row["max"] - value] if "max" in row else [])
    if not distances:
        raise DatasheetError(f"row {row['name']} has no limit")
    return min(distances)


def figure_text(row, value, judged):
    shown = f"{value:g}"
    distance = round(margin(row, value), decimals(shown))
    inside = "0" if distance == 0 else f"{distance:+.{decimals(shown)}f}"
    return f"{shown if judged else f'({shown})'}, margin {inside}"


class Notes:
    """Footnotes, one for each distinct text, in order of first use."""

    def __init__(self):
        self.texts = {}

    def cite(self, text, label=None):
        if text not in self.texts:
            self.texts[text] = re.sub(r"[^A-Za-z0-9]+", "-", label).strip("-").lower() if label else f"note-{len(self.texts) + 1}"
        return f"[#{self.texts[text]}]_"

    def rst(self):
        return "".join(wrapped(text, f".. [#{label}] ", "   ") + "\n" for text, label in self.texts.items())


def row_cells(project, config, run, run_label, notes, pending, stopped=None):
    """[(row, cells, states, source, run label, lead)] for every row of a configuration, where states
    holds met, missed, printed, by hand, not measured or not held at each corner. A held corner
    without a figure is judged by hand where the row's pending reason opens with a verdict at that
    corner, and lead is then that verdict's words. stopped is the reason when the run did not
    finish."""
    benches, drawn = configuration(project, config)
    if stopped:
        found_rows = [(row, {}) for row in rowtable.rows(project, config)]
    else:
        found_rows = rowtable.figures(project, config, run)
    keys = {}
    for row, _ in found_rows:
        key = f"{config}:spec:{row['name']}"
        if key in pending:
            keys.setdefault(row["figure"], key)
    result = []
    for row, found in found_rows:
        # A stretch row shares its figure, and so its reason, with a row that has a pending entry.
        key = f"{config}:spec:{row['name']}"
        key = key if key in pending else keys.get(row["figure"], key)
        cells, states, lead = [], [], None
        # The reason is read for a verdict only where a held corner has no figure from the run.
        unjudged = any(corner in held(row) and corner not in found for corner in CORNERS)
        verdict = verdict_by_hand(pending[key]) if unjudged and key in pending and not stopped else None
        for corner in CORNERS:
            if corner not in held(row):
                reason = row.get("reason", "samples with mismatch run at the typical corner") + "."
                cells.append("not held " + notes.cite(reason[0].upper() + reason[1:]))
                states.append("not held")
            elif corner in found:
                value, judged = found[corner]
                states.append("printed" if not judged else "missed" if margin(row, value) < 0 else "met")
                cited = f" {notes.cite(f'{key}: {pending[key]}', key)}" if states[-1] == "missed" and key in pending else ""
                cells.append(figure_text(row, value, judged) + cited)
            elif verdict and corner in verdict[1]:
                cells.append(f"{verdict[0]}, by hand {notes.cite(f'{key}: {pending[key]}', key)}")
                states.append("by hand")
                lead = verdict[2]
            else:
                if stopped:
                    reason = notes.cite(stopped, f"{config}-stopped")
                elif key in pending:
                    reason = notes.cite(f"{key}: {pending[key]}", key)
                else:
                    reason = notes.cite("No row of signoff/pending names it.", "no-pending")
                cells.append(f"not measured {reason}")
                states.append("not measured")
        result.append((row, cells, states, source(row, benches, drawn), run_label, lead))
    return result


# RST

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(wrapped(str(cell), "   * - " if index == 0 else "     - ", "       ").rstrip())
    return "\n".join(lines) + "\n\n"


def wrapped(text, first, after):
    return textwrap.fill(text, 100, initial_indent=first, subsequent_indent=after, break_on_hyphens=False,
                         break_long_words=False) + "\n" if text.strip() else first + "\n"


def in_words(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def paragraph(text):
    return wrapped(text, "", "") + "\n"


def bullet(text):
    return wrapped(text, "- ", "  ")


def heading(title, mark="-"):
    return f"{title}\n{mark * len(title)}\n\n"


def row_name(row):
    notes = [row["unit"]] if row.get("unit") else []
    notes += ["stretch"] if row.get("stretch") else []
    return row["name"] + (f" ({', '.join(notes)})" if notes else "")


# SECTIONS

def pinout_section(project):
    text = heading("Pinout")
    text += paragraph("The analog top ``pll`` (spice/pll.spice) holds the bias, the ring and its nine phase buffers, the "
             "divider, the detector, the pump and filter, and the four lane selectors. Every input but ref comes "
             "from the control logic. Signals in the reference domain change on the rising edge of ref_clk, and "
             "those in the fb domain follow the divided ring clock. On loss of reference the control logic parks "
             "the pump and the lanes from the fb domain, because no reference edge is left to clock them.")
    rows = analog_port_rows(project)
    text += list_table(["Port", "Direction", "Domain", "Meaning"], [list(row) for row in rows], [20, 10, 22, 48])
    text += "The control logic ``pll_ctrl`` (rtl/pll_ctrl.sv) drives the analog top and holds the registers.\n\n"
    text += list_table(["Port", "Direction", "Domain", "Meaning"], [list(row) for row in logic_port_rows(project)], [24, 10, 22, 44])
    return text


def register_section(project):
    text = heading("Registers")
    text += paragraph("The registers sit in the reference domain and are written on the rising edge of ref_clk while "
             "reg_write is high. Reads are combinational. Writing CONTROL with a new N or a new override parks "
             "the lanes and restarts from the band search.")
    rows = []
    for address, name, fields in registers(project):
        for index, (bits, field, reset) in enumerate(fields):
            key = "target" if field.endswith("target") else field
            access, _, meaning = FIELDS[key]
            rows.append([str(address) if index == 0 else "", name if index == 0 else "", bits, field, access, str(reset), meaning])
    text += list_table(["Address", "Register", "Bits", "Field", "Access", "Reset", "Meaning"], rows, [8, 14, 6, 14, 14, 6, 38])
    return text


def rows_section(runs, pll_rows, ring_rows, notes):
    text = heading("Rows of the sign-off configurations")
    text += paragraph("Every row of signoff/pll.toml (the locked rows of signoff/pll.limits.toml first) and of "
             "signoff/ring.toml is listed at tt, ss and ff with its limit. The margin is the distance inside "
             "the limit, negative where the row is missed, and where a row has both bounds it is taken to the "
             "nearer one. A row with mismatch samples gives its worst sample. A figure in parentheses was printed by "
             "its bench, but signoff did not judge the row, because the bench gave no figure at another corner. "
             "A cell marked by hand has no figure from the run, and its verdict comes from the run by hand that its "
             "note names. Stretch rows are printed and gate nothing. Source says what the figure was simulated on: "
             "the transistor schematics, the drawn ring's extraction with the other blocks as schematics, the "
             "settling run's ring stand-in fitted to the extracted ring (ring fitted), the spur bench's ring "
             "stand-in, the extracted ring's tangent and lag from a step run of the same bench, driving a "
             "behavioural divider (ring and divider fitted), or the loop model fitted to block runs of the same "
             "bench.")
    text += list_table(["Run", "What it gave"], runs, [30, 70])
    for title, rows in (("signoff/pll.toml", pll_rows), ("signoff/ring.toml", ring_rows)):
        text += f"{title}:\n\n"
        table = [[row_name(row), rowtable.limit(row)] + cells + [origin, label] for row, cells, _, origin, label, _ in rows]
        text += list_table(["Row", "Limit", "tt", "ss", "ff", "Source", "Run"], table, [18, 12, 16, 16, 16, 12, 6])
    return text


def kvco_section(pll_run, label):
    text = heading("Tuning")
    tables = {}
    for corner in CORNERS:
        tables[corner] = ring_tables(read(Path(pll_run) / "spec" / "ring" / corner / "command.log"))
    kind, control, _, _ = tables[TYPICAL]
    bands = sorted(tables[TYPICAL][2])
    middles = [(low + high) / 2 for low, high in zip(control, control[1:])]
    text += paragraph(f"The ring bench sweeps every band at vctrl {in_words(f'{v:g}' for v in control)} V ({kind}, run {label}). "
             f"Kvco is the slope between adjacent points, at vctrl {in_words(f'{v:.3f}' for v in middles)} V, "
             "and Kvco/f divides it by the mean frequency of the two points.")
    rows = [[str(band)] + [" / ".join(f"{f:.1f}" for f in tables[corner][2][band]) for corner in CORNERS] for band in bands]
    text += f"Ring frequency (MHz) at vctrl {' / '.join(f'{v:g}' for v in control)} V:\n\n"
    text += list_table(["Band", "tt", "ss", "ff"], rows)
    rows = [[str(band)] + [" / ".join(f"{k:g} ({r:.2f})" for k, r in tables[corner][3][band]) for corner in CORNERS] for band in bands]
    text += f"Kvco in MHz/V (Kvco/f in 1/V) at vctrl {' / '.join(f'{v:.3f}' for v in middles)} V:\n\n"
    text += list_table(["Band", "tt", "ss", "ff"], rows)
    return text


def plots_section(project):
    text = heading("Plots")
    for name, caption in PLOTS:
        if (Path(project) / "doc" / "plots" / name).is_file():
            text += f".. figure:: plots/{name}\n   :width: 100%\n\n" + wrapped(caption, "   ", "   ") + "\n"
        else:
            text += f"{caption[:-1]} (plots/{name}): not built yet.\n\n"
    return text


def gds_size(path):
    """Width and height in um of a GDS file's top cell."""
    try:
        import klayout.db as db
    except ImportError:
        raise DatasheetError("the klayout module is missing; run the generator with $PYTHON_EXE (make datasheet)") from None
    if not Path(path).is_file():
        raise DatasheetError(f"{path} is missing; run make draw first")
    layout = db.Layout()
    layout.read(str(path))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def size_text(size):
    # Sizes are rounded half up, because the 5 nm grid puts many edges on a half hundredth of a um.
    return " x ".join(f"{round(value + 1e-9, 2):.2f}" for value in size)


def area_section(project, layout_folder, ring_report, ring_label, pll_run, pll_label):
    text = heading("Area")
    stage = gds_size(Path(layout_folder) / "stage.gds")
    ring = gds_size(Path(layout_folder) / "ring.gds")
    rows = [["stage tile", size_text(stage), f"{stage[0] * stage[1]:.0f}", "make draw"],
            ["ring (nine tiles and the V2I)", size_text(ring), f"{ring[0] * ring[1]:.0f}", "make draw"]]
    figure = (ring_report or {}).get("figures", {}).get("ring.area_um2")
    if figure is not None:
        rows.append(["ring, signoff's ring.area_um2", "", f"{figure:.0f}", f"LVS of run {ring_label}"])
    rows.append(["control logic, standard cells", "", f"{cell_area(pll_run):.0f}", f"flow bench of run {pll_label}"])
    text += paragraph("Only the ring is drawn (layout/ring.py). The bias, phase buffers, loop blocks and selectors "
             "are not drawn yet. A size is the bounding box of the shapes in make draw's GDS, which is also how "
             "signoff takes ring.area_um2 at LVS. The control logic's area is the cell area that the flow bench "
             "prints after placement and routing on sky130_fd_sc_hd.")
    text += list_table(["Block", "Size (um)", "Area (um2)", "From"], rows, [30, 20, 14, 36])
    return text


def drawn_ring_section(ring_run, ring_label, ring_report):
    text = heading("Drawn ring on its own")
    text += paragraph(f"The ring-alone bench of signoff/ring.toml (run {ring_label}) runs the extracted ring with its bias "
             "and nine phase buffers from their schematics, and the schematic ring beside it for the speed ratio. "
             "The step error and spacing_drawn are taken at the band and vctrl nearest 800 MHz, without mismatch. "
             "-- is a figure that the bench did not print, because no band reaches 800 MHz inside the control "
             "range there or the run stopped.")
    logs = {corner: Path(ring_run) / "spec" / "ring_alone" / corner / "command.log" for corner in CORNERS}
    texts = {corner: path.read_text() if path.is_file() else "" for corner, path in logs.items()}
    rows = []
    for title, name in RING_FIGURES:
        values = [printed(texts[corner], name) for corner in CORNERS]
        rows.append([title] + ["--" if value is None else f"{value:g}" for value in values])
    rows.append(["DRC", check_text(ring_report, "drc"), "", ""])
    rows.append(["LVS", check_text(ring_report, "lvs"), "", ""])
    text += list_table(["Figure", "tt", "ss", "ff"], rows, [40, 20, 20, 20])
    return text


def charlie_section(project):
    text = heading("Charlie model")
    rows = results_table(project, CHARLIE_SECTION)
    text += paragraph("The ring bench of make ring prints the period that the Charlie model predicts beside every period "
             "it measures, from stage delays measured on the schematic stage in the same run. On the extracted "
             f"ring the error takes in the wiring that the stage decks lack (Results, section {CHARLIE_SECTION}).")
    text += list_table(rows[0], rows[1:])
    return text


def open_section(pll_rows, ring_rows, pending):
    text = heading("Missed and not measured")
    text += "Each item below stands in signoff/pending with its reason and the runs that show it.\n\n"
    for config, rows in (("pll", pll_rows), ("ring", ring_rows)):
        for row, _, states, _, _, lead in rows:
            if row.get("stretch"):
                continue
            parts = [f"{kind} at {in_words(corner for corner, state in zip(CORNERS, states) if state == kind)}"
                     for kind in ("missed", "not measured") if kind in states]
            if lead:
                text += bullet(f"{config}:spec:{row['name']}: {'; '.join([lead] + parts)}.")
            elif parts:
                text += bullet(f"{config}:spec:{row['name']}: {' and '.join(parts)}.")
    faults = [key for key in pending if ":faults:" in key]
    parts = [key for key in pending if ":" not in key]
    if faults:
        text += bullet(f"Faults that signoff cannot show caught: {', '.join(faults)}.")
    if parts:
        text += bullet(f"Open items without a row: {', '.join(parts)}.")
    return text + "\n"


def intro():
    return (heading("invariant-phase-ring datasheet", "=") + paragraph(
        "invariant-phase-ring is a nine-phase receive clock on SKY130. A self-timed ring of nine Muller "
        "C-element stages, holding four tokens and five bubbles, gives nine phases spaced T/9, and a "
        "charge-pump PLL locks it to N x 100 MHz (N = 5 to 8). Four glitch-free selectors hand one phase "
        "each to the lanes, and the control logic (SystemVerilog) starts the loop, picks the band, watches "
        "lock and the reference and moves the lanes. The ring is drawn, and every bench that holds it "
        "simulates its extraction. The other analog blocks run as schematics with the wire estimate.") + paragraph(
        "Every figure names the run that made it. Sign-off runs go by their number in the table of runs "
        "under Rows of the sign-off configurations, and runs by hand by their command and commit."))


# GENERATOR

def generate(project, folder, run, ring_folder=None, ring_run=None, layout_folder=None, command=""):
    project, folder = Path(project), Path(folder)
    pll_run = folder / "pll"
    ring_run_own = folder / "ring"
    if report(pll_run) is None:
        raise DatasheetError(f"{pll_run} holds no report.json, so its run did not finish")
    pending = pending_rows(project)
    notes = Notes()
    runs = [["1", f"{run}: signoff/pll.toml, the ring bench's tables and the control logic's area"]]

    ring_report = report(ring_run_own)
    stopped = None
    ring_source, ring_label = ring_run_own, "1"
    if ring_report is None and ring_folder:
        ring_source, ring_label = Path(ring_folder), "2"
        ring_report = report(ring_source)
        if ring_report is None:
            raise DatasheetError(f"{ring_source} holds no report.json, so its run did not finish")
        runs.append(["2", f"{ring_run}: signoff/ring.toml and the drawn ring's own figures, because the "
                     f"signoff/ring.toml run of run 1 stopped before it finished"])
    elif ring_report is None:
        stopped = "The signoff/ring.toml run stopped before it finished."
        runs[0][1] += " (its signoff/ring.toml run stopped before it finished)"
    else:
        runs[0][1] = f"{run}: signoff/pll.toml and signoff/ring.toml, the ring bench's tables and the control logic's area"

    pll_rows = row_cells(project, "pll", pll_run, "1", notes, pending)
    ring_rows = row_cells(project, "ring", ring_source, ring_label, notes, pending, stopped)

    text = "".join([
        ".. Generated by make datasheet, which ran\n" + textwrap.indent(textwrap.fill(command, 96, break_on_hyphens=False, break_long_words=False), "   ")
        + "\n   Do not edit. Run the command again.\n\n",
        intro(),
        pinout_section(project),
        register_section(project),
        rows_section(runs, pll_rows, ring_rows, notes),
        kvco_section(pll_run, "1"),
        drawn_ring_section(ring_source, ring_label, ring_report),
        charlie_section(project),
        area_section(project, layout_folder or project / "build" / "layout", ring_report, ring_label, pll_run, "1"),
        plots_section(project),
        open_section(pll_rows, ring_rows, pending),
        heading("Notes"),
        notes.rst(),
    ])
    return text.rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "signoff", help="signoff run folder holding pll/ and ring/")
    parser.add_argument("--run", required=True, help="the run that made the folder, for example \"clean-clone CI run of commit X\"")
    parser.add_argument("--ring-folder", type=Path, help="another run's ring/ folder, used when the folder's ring run did not finish")
    parser.add_argument("--ring-run", help="the run that made --ring-folder")
    parser.add_argument("--layout", type=Path, help="make draw's folder (default build/layout)")
    parser.add_argument("--project", type=Path, default=ROOT)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.rst")
    args = parser.parse_args(argv)
    if args.ring_folder and not args.ring_run:
        parser.error("--ring-folder needs --ring-run")
    command = "python -m phasering.datasheet " + " ".join(shlex.quote(word) for word in (argv if argv is not None else sys.argv[1:]))
    text = generate(args.project, args.folder, args.run, args.ring_folder, args.ring_run, args.layout, command)
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, rowtable.RowError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        sys.exit(1)
