"""Draws the ring (nine stage tiles in folded order and the V2I) into build/layout."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "capm": (89, 44),
    "m2label": (69, 5), "m2pin": (69, 16), "m3label": (70, 5), "m3pin": (70, 16),
    "m4label": (71, 5), "m4pin": (71, 16),
}

# FOLDED ORDER
# Stage k sits in tile position ORDER.index(k), so neighbouring stages are at most two tiles apart.
ORDER = [0, 8, 1, 7, 2, 6, 3, 5, 4]
STARTS_HIGH = {0, 3, 4, 7, 8}  # set tied to rst, rst tied to vss; the others the other way round

# ROW PLANS
# The stage is two halves stacked about the ring zone: the driver half below it (n row, channel,
# p row) with the starving pair, keeper and band switches, and the logic half above it, drawn the same way
# and mirrored, so both p rows face the zone. The logic half holds the input inverter, both enable
# gates and the switch pair in signal order, so f, xp and xn stay inside it and only c, pm and nm
# cross the zone. Gate partners share a column across a channel where the row orders line them up.
DRIVE_ROWS = {
    "n": [("tie", "vss"), ("nmos", ["Mkn0", "Mkn1", "Msb2", "Msb1", "Msb0", "Mkn2", "Mnst"]), ("tie", "vss")],
    "p": [("tie", "vdd"), ("pmos", ["Mkp0", "Mkp1", "Mtb2", "Mtb1", "Mtb0", "Mkp2", "Mpst"]), ("tie", "vdd")],
}
LOGIC_ROWS = {
    "n": [("tie", "vss"),
          ("nmos", ["Msn", "Min", "Mrn"]),
          ("nlvt", ["Mun3", "Mun4", "Mun2", "Mun1"]),
          ("nmos", ["Mnsw"]),
          ("nlvt", ["Mdn1", "Mdn2"]),
          ("nmos", ["Mdn4", "Mdn3"]),
          ("tie", "vss")],
    "p": [("tie", "vdd"),
          ("pmos", ["Msp", "Mip", "Mrp", "Mup1", "Mup4", "Mup3", "Mup2", "Mpsw", "Mdp3", "Mdp2", "Mdp1", "Mdp4"]),
          ("tie", "vdd")],
}
V2I_ROWS = {
    "n": [("tie", "vss"), ("nmos", ["Mdn", "Mcn", "Mfix", "Mib"]), ("nlvt", ["Min"]), ("res", ["R"]), ("tie", "vss")],
    "p": [("tie", "vdd"), ("plvt", ["Mma", "Mda"]), ("pmos", ["Mdp"]), ("tie", "vdd")],
}
FINGERS = {"Mnst": 6, "Mpst": 6, "Mdp1": 6, "Mun4": 6, "Mpsw": 4}  # fingers chosen for the row height, not WMAX

# Global tracks sit in the lowest rows of the driver and V2I channels, so they run straight through the tiles.
GLOBAL_TRACKS = ["vbn", "vss", "b0", "b1", "b2", "vdd", "vbp"]
CROSSING = ["c", "pm", "nm", "vdd", "vss"]       # across the ring zone from half to half
DRIVE_UP = CROSSING                               # up through the p row into the ring zone
DRIVE_DOWN = ["sb2", "sb1", "sb0", "c"]           # down through the n row to the MIM units
LOGIC_UP = ["f", "r", "set", "rst"] + CROSSING
MIM_ARRAYS = [("sb2", 2, 2), ("sb1", 1, 2), ("sb0", 1, 1)]  # bottom-plate net, units across, units up

# RULES (nm)
WMAX = 5000           # finger width limit when folding
STUB = 330            # met3 stub width (via2 enclosure)
STUB_PITCH = 630
TRACK = 280           # met2 track height (via2 enclosure)
TRACK_PITCH = 420
ZONE_PITCH = 1000     # met4 lines of the ring zone, phase lines and vss shields in turn
ZONE_MARGIN = 800
ZONE_GAP = 1000       # between two phase wires sharing a line
LINE = 300            # met4 line width
MIM_GAP = 1600        # between plates, for the MIM's spacing to other met3
ZONE_COLUMN = 700     # between columns in the ring zone, with their via3 pads
SLOT_MARGIN = 70      # metal kept inside its own slot
DEVICE_GAP = 400      # between device cores
GROUP_GAP = 1200      # between well or threshold groups
BBAR = (-400, -140)   # m1 bar under the devices
RAIL = (-1120, -540)  # m1 power rail
TAP = (-985, -575)    # tap diffusion under the rail
IMPLANT_SPLIT = -450  # tap implant below, device implant above


def um(value):
    return int(round(float(value) * 1000))


def grid(value):
    return 10 * round(value / 10)


def dims(text):
    text = text.strip().lower()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}.get(text[-1], None)
    return float(text[:-1]) * scale if scale else float(text)


# SCHEMATIC
def read_subckt(path, name):
    devices = {}
    inside = False
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X"):
            continue
        params = dict(w.split("=") for w in words if "=" in w)
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes.pop()
        devices[words[0][1:]] = {"model": model, "nodes": nodes,
                                 "params": {k: dims(v) for k, v in params.items()}}
    if not devices:
        raise SystemExit(f"no subcircuit {name} in {path}")
    return devices


def fold(width_nm, fingers=None):
    if fingers:
        if width_nm % (10 * fingers):
            raise SystemExit(f"w={width_nm} nm does not split into {fingers} fingers")
        return fingers, width_nm // fingers
    if width_nm <= WMAX:
        return 1, width_nm
    for fingers in range(2, 200):
        if width_nm % (10 * fingers) == 0 and width_nm // fingers <= WMAX:
            return fingers, width_nm // fingers
    raise SystemExit(f"cannot fold w={width_nm} nm")


def device_key(model, params, fingers=None):
    short = model.replace("sky130_fd_pr__", "")
    if short.startswith(("nfet", "pfet")):
        fingers, finger = fold(um(params["w"]), fingers)
        return f"{short}_w{finger}_l{um(params['l'])}_nf{fingers}"
    if short.startswith("cap_mim"):
        return f"{short}_w{um(params['w'])}_l{um(params['l'])}"
    if short.startswith("res_high_po"):
        return f"res_high_po_0p69_l{um(params['l'])}"
    raise SystemExit(f"no generator for {model}")


# DEVICES FROM MAGIC
def generator_call(key):
    words = key.split("_")
    if key.startswith(("nfet", "pfet")):
        match = re.fullmatch(r"(.+)_w(\d+)_l(\d+)_nf(\d+)", key)
        return (f"magic::gencell sky130::sky130_fd_pr__{match[1]} inst_{key} w {int(match[2]) / 1000} "
                f"l {int(match[3]) / 1000} nf {match[4]} guard 0 topc 1 botc 0 min_allc 0")
    if key.startswith("cap_mim"):
        match = re.search(r"_w(\d+)_l(\d+)_x(\d+)_y(\d+)$", key)
        return (f"magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 inst_{key} "
                f"w {int(match[1]) / 1000} l {int(match[2]) / 1000} nx {match[3]} ny {match[4]}")
    if key.startswith("res_high_po"):
        length = int(key.rsplit("_l", 1)[1])
        return f"magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 inst_{key} l {length / 1000} guard 0"
    raise SystemExit(f"no generator for {key}")


def make_devices(keys, out):
    script = [f"load {key}\nbox 0 0 0 0\n{generator_call(key)}" for key in sorted(keys)]
    script.append("load devices")
    for index, key in enumerate(sorted(keys)):
        script.append(f"box {index * 40}um 0 {index * 40}um 0\ngetcell {key}")
    script.append(f"select top cell\nexpand\ngds write {out}\nquit -noprompt")
    tcl = out.with_suffix(".tcl")
    tcl.write_text("\n".join(script) + "\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)],
                         capture_output=True, text=True, timeout=600, cwd=out.parent)
    (out.parent / "devices.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not out.exists():
        raise SystemExit(f"magic failed on the device generators, see {out.parent / 'devices.log'}")


# GEOMETRY
# GEOMETRY
class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.mirror = None  # y of the axis that the p row is mirrored about

    def y(self, value):
        return value if self.mirror is None else self.mirror - value

    def box(self, layer, x0, y0, x1, y1):
        y0, y1 = sorted((self.y(y0), self.y(y1)))
        x0, x1 = sorted((x0, x1))
        self.cell.shapes(self.index[layer]).insert(db.Box(x0, y0, x1, y1))

    def instance(self, cell, dx, dy, turn=0):
        mirrored = self.mirror is not None
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(turn, mirrored, dx, self.y(dy))))

    def around(self, layer, x, y, half_x, half_y):
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def via1(self, x, y):
        self.around("via1", x, y, 75, 75)
        self.around("m1", x, y, 170, 130)
        self.around("m2", x, y, 185, 140)

    def via2(self, x, y):
        self.around("via2", x, y, 100, 100)
        self.around("m2", x, y, 185, 140)
        self.around("m3", x, y, STUB // 2, STUB // 2)

    def via3(self, x, y):
        self.around("via3", x, y, 100, 100)
        self.around("m3", x, y, 190, 190)
        self.around("m4", x, y, 190, 190)

    def label(self, net, x, y, metal="m2"):
        half = {"m2": TRACK // 2, "m3": STUB // 2}.get(metal, LINE // 2)
        self.around(metal, x, y, 185, half)
        self.around(f"{metal}pin", x, y, 185, half)
        self.cell.shapes(self.index[f"{metal}label"]).insert(db.Text(net, db.Trans(x, y)))


def shapes_of(layout, cell, layer, merged=True):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    if not merged:
        return [polygon.bbox() for polygon in region.each()]
    return [polygon.bbox() for polygon in region.merged().each()]


class Geometry:
    """Pins of one generated transistor, in its own coordinates."""

    def __init__(self, layout, cell):
        diff = shapes_of(layout, cell, "diff")[0]
        self.diff = diff
        metal = shapes_of(layout, cell, "m1")
        self.stripes = sorted((b for b in metal if b.top <= diff.top and b.bottom >= diff.bottom - 5),
                              key=lambda b: b.left)
        self.pads = sorted((b for b in metal if b.bottom > diff.top), key=lambda b: b.left)
        self.poly_pads = sorted((b for b in shapes_of(layout, cell, "poly", False) if b.bottom > diff.top),
                                key=lambda b: b.left)
        self.li_pads = sorted((b for b in shapes_of(layout, cell, "li", False) if b.bottom > diff.top),
                              key=lambda b: b.left)
        core = db.Box()
        for layer in ("diff", "poly", "npc", "li", "m1"):
            for b in shapes_of(layout, cell, layer):
                core += b
        self.core = core
        self.top = self.pads[0].top - diff.bottom + 200 if self.pads else 0
        if len(self.stripes) < 2 or not self.pads:
            raise SystemExit(f"unexpected geometry in {cell.name}")


def terminals(device, kind):
    """Gate, the net on the stripes taken up on met2, the net on the stripes taken down, and
    whether the latter is the row's supply, which then joins the rail."""
    drain, gate, source, _ = device["nodes"]
    power = "vdd" if kind.startswith("p") else "vss"
    if source == power or drain != power:
        return gate, drain, source, source == power
    return gate, source, drain, True


# TILE
class Half:
    """n row, channel and mirrored p row. Through columns leave the channel across a row to its edge."""

    def __init__(self, layout, library, name, devices, rows, globals_, up=(), down=(), high=()):
        self.layout = layout
        self.library = library
        self.devices = devices
        self.rows = rows
        self.globals = globals_ + list(high)
        self.cell = layout.create_cell(name)
        self.draw = Drawing(layout, self.cell)
        self.stubs = []      # (x, y where it leaves its device or None for a through column, net, side)
        self.through = []    # (x, net, side)
        self.rank = self.ranks(up, down, globals_, list(high))
        self.top = 0
        self.last = None
        self.placed = {"n": self.row("n")}

    def stub_nets(self, side):
        for kind, content in self.rows[side]:
            if kind == "tie":
                yield content
            elif kind == "res":
                yield from self.devices[content[0]]["nodes"][:2]
            else:
                for name in content:
                    gate, top, bottom, on_rail = terminals(self.devices[name], kind)
                    yield from [gate, top] + ([] if on_rail else [bottom])

    def ranks(self, up, down, low, high):
        """Track order: low globals, nets by the share of their stubs that come from the p row, high
        globals, so a p stub and an n stub can share a column wherever the p net's track lies higher."""
        count = {}
        for side, extra in (("n", down), ("p", up)):
            for net in list(self.stub_nets(side)) + list(extra):
                count.setdefault(net, {"n": 0, "p": 0})[side] += 1
        local = sorted((n for n in count if n not in self.globals),
                       key=lambda n: (count[n]["p"] / (count[n]["n"] + count[n]["p"]), n))
        return {net: index for index, net in enumerate(low + local + high)}

    def fits(self, x, net, side):
        for other_x, _, other, other_side in self.stubs:
            if abs(x - other_x) >= STUB_PITCH or (other == net and other_x == x):
                continue
            if other_side == side:
                return False
            upper, lower = (net, other) if side == "p" else (other, net)
            if self.rank[upper] - self.rank[lower] < 2:
                return False
        return True

    def column(self, x, net, side, share=True):
        """First free column from x, or a column of the same net from the other row close by."""
        for other_x, _, other, other_side in self.stubs if share else []:
            if other == net and other_side != side and x <= other_x <= x + 2 * STUB_PITCH \
                    and self.fits(other_x, net, side):
                return other_x
        while not self.fits(x, net, side):
            x += 10
        return x

    def row(self, side):
        x = 0
        placed = []
        for kind, content in self.rows[side]:
            if kind == "tie":
                x = self.tie(x, content, side)
                continue
            x += GROUP_GAP if placed else 0
            start = x
            self.last = None
            for name in content:
                x = self.place_resistor(x, name) if kind == "res" else self.place(x, name, kind, side)
            placed.append((kind, start, x))
        return placed, x

    def stub(self, x, y, net, side):
        self.stubs.append((x, self.draw.y(y), net, side))

    def tie(self, x, net, side):
        column = self.column(x + STUB_PITCH, net, side, share=False)
        y = (RAIL[0] + RAIL[1]) // 2
        self.draw.via1(column, y)
        self.draw.via2(column, y)
        self.stub(column, y, net, side)
        self.ties = getattr(self, "ties", []) + [(side, column)]
        return column + STUB_PITCH

    def place(self, x, name, kind, side):
        device = self.devices[name]
        cell = self.library[device["key"]]
        geometry = cell.geometry
        gate, top_net, bottom_net, on_rail = terminals(device, kind)
        diff_top = geometry.diff.height()
        y = max(min(diff_top // 2, diff_top - 210) if diff_top > 420 else diff_top // 2, 160)

        # a series or shared net of the device to the left joins on its bar, without a column
        last = self.last or {}
        swapped = not on_rail and (top_net == last.get("bottom") or (bottom_net == last.get("top") and y == last.get("top_y"))) \
            and bottom_net != last.get("bottom")
        if swapped:
            top_net, bottom_net = bottom_net, top_net
        join_bottom = not on_rail and bottom_net == last.get("bottom")
        join_top = top_net == last.get("top") and y == last.get("top_y")
        nets = [("gate", gate)] + ([] if join_top else [("top", top_net)]) + \
            ([] if on_rail or join_bottom else [("bottom", bottom_net)])
        columns = {}
        column = x + STUB_PITCH // 2
        for role, net in nets:
            column = self.column(column, net, side)
            columns[role] = column
            column += STUB_PITCH
        core_width = geometry.core.width()
        end = max(x + core_width + DEVICE_GAP, column - STUB_PITCH // 2)
        dx = grid(x + (end - x - core_width) // 2 - geometry.core.left)
        dy = -geometry.diff.bottom
        self.draw.instance(cell, dx, dy)
        lo, hi = x + SLOT_MARGIN, end - SLOT_MARGIN
        stripes = [b.moved(dx, dy) for b in geometry.stripes]
        pads = [b.moved(dx, dy) for b in geometry.pads]

        # gate comb
        if len(stripes) > 2:
            poly = [b.moved(dx, dy) for b in geometry.poly_pads]
            li = [b.moved(dx, dy) for b in geometry.li_pads]
            if len(poly) > 1:
                self.draw.box("poly", poly[0].left, poly[0].bottom, poly[-1].right, poly[0].top)
            if len(li) > 1:
                self.draw.box("li", li[0].left, li[0].bottom, li[-1].right, li[0].top)
        pad = pads[0]
        gate_y = pad.center().y
        self.draw.box("m1", min(pad.left, columns["gate"] - 170), pad.bottom,
                      max(pads[-1].right, columns["gate"] + 170), pad.top)
        self.draw.via1(columns["gate"], gate_y)
        self.draw.via2(columns["gate"], gate_y)
        self.stub(columns["gate"], gate_y, gate, side)

        # stripes taken down, to their bar or to the rail
        bottom = stripes[0::2]
        top = stripes[1::2]
        reach = RAIL[1] - 100 if on_rail else BBAR[0]
        for stripe in bottom:
            self.draw.box("m1", stripe.left, reach, stripe.right, stripe.bottom)
        bar_right = None
        if join_bottom:
            self.draw.box("m1", last["bottom_right"] - 10, BBAR[0], bottom[-1].right, BBAR[1])
            bar_right = bottom[-1].right
        elif not on_rail:
            column = columns["bottom"]
            bar_right = max(bottom[-1].right, column + 170)
            self.draw.box("m1", min(bottom[0].left, column - 170), BBAR[0], bar_right, BBAR[1])
            bar_y = (BBAR[0] + BBAR[1]) // 2
            self.draw.via1(column, bar_y)
            self.draw.via2(column, bar_y)
            self.stub(column, bar_y, bottom_net, side)

        # stripes taken up, on a met2 bar
        for stripe in top:
            self.draw.around("via1", stripe.center().x, y, 75, 75)
            self.draw.around("m1", stripe.center().x, y, 130, 160)
        if join_top:
            top_right = top[-1].center().x + 160
            self.draw.box("m2", last["top_right"] - 10, y - TRACK // 2, top_right, y + TRACK // 2)
        else:
            column = columns["top"]
            top_right = min(hi, max(top[-1].center().x + 160, column + 185))
            self.draw.box("m2", max(lo, min(top[0].center().x - 160, column - 185)), y - TRACK // 2,
                          top_right, y + TRACK // 2)
            self.draw.via2(column, y)
            self.stub(column, y, top_net, side)

        self.last = {"bottom": None if on_rail else bottom_net, "bottom_right": bar_right,
                     "top": top_net, "top_y": y, "top_right": top_right}
        self.top = max(self.top, geometry.top)
        return end

    def place_resistor(self, x, name):
        device = self.devices[name]
        cell = self.library[device["key"]]
        pads = sorted(shapes_of(self.layout, cell, "m1"), key=lambda b: b.bottom)
        turned = cell.bbox().transformed(db.Trans(3, False, 0, 0))
        dx = grid(x + DEVICE_GAP // 2 - turned.left)
        dy = grid(200 - turned.bottom)
        self.draw.instance(cell, dx, dy, turn=3)
        placed = db.Trans(3, False, dx, dy)
        for pad, net in zip(pads, device["nodes"][:2]):
            centre = pad.transformed(placed).center()
            x_pad = self.column(grid(centre.x), net, "n")
            if x_pad != grid(centre.x):
                raise SystemExit(f"{self.cell.name}: resistor pad column taken")
            y_pad = grid(centre.y)
            self.draw.via1(x_pad, y_pad)
            self.draw.via2(x_pad, y_pad)
            self.stub(x_pad, y_pad, net, "n")
        self.top = max(self.top, turned.height() + 400)
        return x + turned.width() + DEVICE_GAP

    def finish_rows(self, base):
        """Channel from base up, then the p row mirrored above it."""
        if base < self.top + 300:
            raise SystemExit(f"{self.cell.name}: channel base below the n row")
        self.track_y = {net: base + rank * TRACK_PITCH + TRACK // 2 for net, rank in self.rank.items()}
        p_top = max(self.library[self.devices[name]["key"]].geometry.top
                    for kind, content in self.rows["p"] if kind != "tie" for name in content)
        self.draw.mirror = base + len(self.rank) * TRACK_PITCH + 300 + p_top
        self.top = 0
        self.placed["p"] = self.row("p")
        self.p_mirror = self.draw.mirror
        self.draw.mirror = None
        self.height = self.p_mirror - TAP[0] + 500
        self.bottom = TAP[0] - 500
        self.end = max(end for _, end in self.placed.values())

    def first(self, net):
        return min(x for x, _, other, _ in self.stubs if other == net)

    def route(self, width):
        draw = self.draw
        self.width = width
        for side in ("n", "p"):
            draw.mirror = self.p_mirror if side == "p" else None
            self.wells(side, self.placed[side][0])
        draw.mirror = None

        # tracks, stubs and through columns
        nets = {}
        for x, _, net, _ in self.stubs:
            nets.setdefault(net, []).append(x)
        self.spans = {net: (0, self.width) if net in self.globals else (min(xs) - 185, max(xs) + 185)
                      for net, xs in nets.items()}
        for net, (x0, x1) in self.spans.items():
            y = self.track_y[net]
            draw.box("m2", x0, y - TRACK // 2, x1, y + TRACK // 2)
        for x, y0, net, _ in self.stubs:
            if y0 is None:
                continue
            y = self.track_y[net]
            draw.box("m3", x - STUB // 2, y0 - STUB // 2, x + STUB // 2, y + STUB // 2)
            draw.via2(x, y)
        for x, net, side in self.through:
            y = self.track_y[net]
            draw.via2(x, y)
            edge = self.height if side == "p" else self.bottom
            draw.box("m3", x - STUB // 2, y, x + STUB // 2, edge)

    def wells(self, side, placed):
        draw = self.draw
        for kind, start, end in placed:
            if kind in ("pmos", "plvt", "nmos", "nlvt"):
                implant = "psdm" if kind.startswith("p") else "nsdm"
                draw.box(implant, start - 200, IMPLANT_SPLIT, end + 200, self.top_of(side))
                if kind.endswith("lvt"):
                    draw.box("lvtn", start - 200, IMPLANT_SPLIT + 200, end + 200, self.top_of(side) - 100)
        net = "vdd" if side == "p" else "vss"
        spans = [(s, e) for k, s, e in placed]
        ends = [c for s, c in self.ties if s == side]
        draw.box("m1", min([spans[0][0]] + [c - 300 for c in ends]), RAIL[0],
                 max([spans[-1][1]] + [c + 300 for c in ends]), RAIL[1])
        self.tap(net, spans[0][0], spans[-1][1])
        if side == "p":
            draw.box("nwell", 0, TAP[0] - 300, self.width, self.top_of(side) + 200)

    def top_of(self, side):
        rows = [name for kind, content in self.rows[side] if kind not in ("tie", "res") for name in content]
        tops = [self.library[self.devices[name]["key"]].geometry.top for name in rows]
        if any(kind == "res" for kind, _ in self.rows[side]):
            tops.append(self.top)
        return max(tops)

    def tap(self, net, start, end):
        draw = self.draw
        implant = "nsdm" if net == "vdd" else "psdm"
        draw.box("tap", start, TAP[0], end, TAP[1])
        draw.box(implant, start - 125, TAP[0] - 125, end + 125, IMPLANT_SPLIT)
        draw.box("li", start + 40, TAP[0] + 40, end - 40, TAP[1] - 40)
        centre = (TAP[0] + TAP[1]) // 2
        x = start + 205
        while x + 205 <= end:
            draw.around("licon", x, centre, 85, 85)
            draw.around("mcon", x, centre, 85, 85)
            x += 510



def through_column(net, wants, start, zone, limit=10 ** 6, cheapest=False):
    """A column for net free in every (half, side) of wants and clear of the ring zone's columns:
    the first from start, or the one that lengthens the net's tracks least."""
    free = lambda x: all(half.fits(x, net, side) for half, side in wants) and all(abs(x - z) >= ZONE_COLUMN for z in zone)
    if cheapest:
        ends = [[x for x, _, other, _ in half.stubs if other == net] for half, _ in wants]
        cost = lambda x: sum(max(xs + [x]) - min(xs + [x]) for xs in ends if xs)
        start = min((x for x in range(start, max(half.end for half, _ in wants) + 5000, 10) if free(x)), key=cost)
    own = sorted(x for half, _ in wants for x, _, other, _ in half.stubs if other == net and start <= x <= limit)
    x = next((x for x in own if free(x)), start)
    while not free(x):
        x += 10
        if x > limit:
            raise SystemExit(f"no column for {net} below {limit}")
    for half, side in wants:
        half.stubs.append((x, None, net, side))
        half.through.append((x, net, side))
    return x


# STAGE
class Stage:
    """Driver half below the ring zone, logic half mirrored above it, MIM units below the driver half."""

    def __init__(self, layout, library, drive, logic, zone_lines):
        self.cell = layout.create_cell("stage")
        draw = Drawing(layout, self.cell)
        self.zone = {}
        for net in CROSSING:
            self.zone[net] = through_column(net, [(drive, "p"), (logic, "p")], 600, self.zone.values(), cheapest=True)
        for net in ["f", "r", "set", "rst"]:
            self.zone[net] = through_column(net, [(logic, "p")], max(logic.first(net), 600), self.zone.values())

        # MIM units under the driver half, each array's bottom plates reached by a column on its top row
        arrays = []
        x = 0
        for net, across, up in MIM_ARRAYS:
            cell = library[f"cap_mim_m3_1_w3100_l3100_x{across}_y{up}"]
            plates = shapes_of(layout, cell, "m3")
            dx = grid(x - min(b.left for b in plates))
            top_row = max(b.top for b in plates)
            column = None
            for plate in sorted(b.moved(dx, 0) for b in plates if b.top == top_row):
                try:
                    column = through_column(net, [(drive, "n")], plate.left + 300, [], plate.right - 300)
                    break
                except SystemExit:
                    continue
            if column is None:
                raise SystemExit(f"no column for {net} over its MIM array")
            arrays.append((net, column, cell, dx))
            x = max(b.right for b in plates) + dx + MIM_GAP
        c_down = through_column("c", [(drive, "n")], drive.first("c"), [])
        mim_right = x - MIM_GAP
        self.width = max(drive.end, logic.end, mim_right, c_down + 600) + GROUP_GAP
        drive.route(self.width)
        logic.route(self.width)
        self.zone_bottom = drive.height
        self.zone_top = drive.height + 2 * ZONE_MARGIN + (zone_lines - 1) * ZONE_PITCH
        self.cell.insert(db.CellInstArray(drive.cell.cell_index(), db.Trans(0, 0)))
        self.cell.insert(db.CellInstArray(logic.cell.cell_index(),
                                          db.Trans(db.Trans.M0, 0, self.zone_top + logic.height)))
        for net in CROSSING:
            x = self.zone[net]
            draw.box("m3", x - STUB // 2, self.zone_bottom - 10, x + STUB // 2, self.zone_top + 10)

        # MIM arrays with their top plates joined on met4 to the c column
        bar_y = drive.bottom - 900
        arrays_top = bar_y - 500
        tops = []
        for net, column, cell, dx in arrays:
            box = cell.bbox()
            dy = grid(arrays_top - box.top)
            self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(dx, dy)))
            plates = [b.moved(dx, dy) for b in shapes_of(layout, cell, "m3")]
            for one in plates:
                for other in plates:
                    if one.bottom == other.bottom and one.right < other.left:
                        draw.box("m3", one.right - 10, one.bottom, other.left + 10, one.top)
                    if one.left == other.left and one.top < other.bottom:
                        draw.box("m3", one.left, one.top - 10, one.right, other.bottom + 10)
            plate_top = max(b.top for b in plates)
            draw.box("m3", column - STUB // 2, plate_top - 100, column + STUB // 2, drive.bottom + 10)
            tops += [b.moved(dx, dy) for b in shapes_of(layout, cell, "m4") if b.width() > 1000]
        for plate in tops:
            draw.box("m4", plate.left, plate.bottom, plate.right, bar_y + 100)
        draw.box("m4", min(c_down - 190, min(p.left for p in tops)), bar_y, max(c_down + 190, max(p.right for p in tops)), bar_y + 600)
        draw.box("m3", c_down - STUB // 2, bar_y + 300 - 190, c_down + STUB // 2, drive.bottom + 10)
        draw.via3(c_down, bar_y + 300)
        self.bottom = min(arrays_top - max(cell.bbox().height() for _, _, cell, _ in arrays), drive.bottom)
        self.height = self.zone_top + logic.height - logic.bottom


# TOP
def build(out_dir, only_stage):
    out_dir.mkdir(parents=True, exist_ok=True)
    stage = read_subckt(ROOT / "spice/stage.spice", "stage")
    v2i = read_subckt(ROOT / "spice/v2i.spice", "v2i")
    for devices in (stage, v2i):
        for name, device in devices.items():
            device["key"] = device_key(device["model"], device["params"], FINGERS.get(name) if devices is stage else None)
    keys = {d["key"] for d in list(stage.values()) + list(v2i.values()) if "cap_mim" not in d["key"]}
    for net, across, up in MIM_ARRAYS:
        units = sum(1 for d in stage.values() if "cap_mim" in d["key"] and d["nodes"] == ["c", net])
        if units != across * up:
            raise SystemExit(f"{units} MIM units on {net} in the schematic, {across} x {up} in the plan")
        keys.add(f"cap_mim_m3_1_w3100_l3100_x{across}_y{up}")
    unit = {d["key"] for d in stage.values() if "cap_mim" in d["key"]}
    if unit != {"cap_mim_m3_1_w3100_l3100"}:
        raise SystemExit(f"MIM units other than 3.1 x 3.1 um: {unit}")
    placed = {n for rows in (DRIVE_ROWS, LOGIC_ROWS) for side in rows.values() for kind, content in side
              if kind != "tie" for n in content}
    missing = {n for n, d in stage.items() if "cap_mim" not in d["key"]} ^ placed
    if missing:
        raise SystemExit(f"devices not placed exactly once: {sorted(missing)}")

    devices_gds = out_dir / "devices.gds"
    make_devices(keys, devices_gds)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(str(devices_gds))
    library = {}
    for key in keys:
        cell = layout.cell(key)
        if cell is None:
            raise SystemExit(f"generator gave no cell {key}")
        if key.startswith(("nfet", "pfet")):
            cell.geometry = Geometry(layout, cell)
        library[key] = cell

    zone_lines = 2 * (1 + ring_plan(None)) + 2  # phase lines (one more for the dummy stubs), shields and rst
    bias = Half(layout, library, "v2i", v2i, V2I_ROWS, GLOBAL_TRACKS)
    drive = Half(layout, library, "stage_drive", stage, DRIVE_ROWS, GLOBAL_TRACKS, DRIVE_UP, DRIVE_DOWN)
    logic = Half(layout, library, "stage_logic", stage, LOGIC_ROWS, ["vss"], LOGIC_UP, high=["vdd"])
    base = max(drive.top, bias.top) + 300
    drive.finish_rows(base)
    bias.finish_rows(base)
    logic.finish_rows(logic.top + 300)
    tile = Stage(layout, library, drive, logic, zone_lines)
    bias.route(bias.end + GROUP_GAP)
    # the stage's own ports, for checks of the tile alone; the ring's top cell carries its own
    draw = Drawing(layout, tile.cell)
    for net, x in tile.zone.items():
        if net in ("f", "r", "c", "set", "rst", "vss", "vdd"):
            draw.label(net, x, tile.zone_bottom + ZONE_MARGIN if net in CROSSING else tile.zone_top + 200, "m3")
    for net in ["vbp", "vbn", "b0", "b1", "b2"]:
        draw.label(net, 400, drive.track_y[net], "m2")
    write(layout, tile.cell, out_dir / "stage.gds")
    for layer in ("m2label", "m2pin", "m3label", "m3pin"):
        tile.cell.shapes(layout.layer(*LAYERS[layer])).clear()
    report = {"stage": (tile.width, tile.height - tile.bottom)}
    if not only_stage:
        ring = assemble(layout, tile, drive, bias, zone_lines)
        write(layout, ring.cell, out_dir / "ring.gds")
        report["ring"] = (ring.width, ring.height)
    for name, (width, height) in report.items():
        print(f"{name}: {width / 1000:.2f} x {height / 1000:.2f} um, {width * height / 1e6:.0f} um2")


def write(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)


def ring_plan(tile):
    """Ring wires by tile position; without a tile, the phase tracks that they need."""
    nets = {}
    for position, stage in enumerate(ORDER):
        phase = lambda k: f"p{(2 * k) % 9}"
        nets.setdefault(phase(stage), []).append((position, "c"))
        nets.setdefault(phase(stage - 1), []).append((position, "f"))
        nets.setdefault(phase(stage + 1), []).append((position, "r"))
    if tile is None:
        spans = {net: (min(p for p, _ in ends), max(p for p, _ in ends)) for net, ends in nets.items()}
        longest = max(abs(ORDER.index(k) - ORDER.index((k + 1) % 9)) for k in range(9))
        if longest > 2:
            raise SystemExit(f"neighbouring stages {longest} tiles apart")
        return max(sum(1 for a, b in spans.values() if a <= p <= b) for p in range(9))
    return nets


def assemble(layout, tile, drive, bias, zone_lines):
    ring = layout.create_cell("ring")
    draw = Drawing(layout, ring)
    if bias.track_y["vbp"] != drive.track_y["vbp"]:
        raise SystemExit("v2i and stage channels do not line up")
    ring.insert(db.CellInstArray(bias.cell.cell_index(), db.Trans(0, 0)))
    origin = bias.width
    for position in range(9):
        ring.insert(db.CellInstArray(tile.cell.cell_index(), db.Trans(origin + position * tile.width, 0)))
    right = origin + 9 * tile.width
    line_y = lambda row: tile.zone_bottom + ZONE_MARGIN + row * ZONE_PITCH

    # ring zone: phase wires packed from the bottom, then the rst and vss lines
    nets = ring_plan(tile)
    column = lambda position, port: origin + position * tile.width + tile.zone[port]
    spans = {net: (min(column(p, port) for p, port in ends) - 190, max(column(p, port) for p, port in ends) + 190)
             for net, ends in nets.items()}
    # dummy stubs: every phase wire runs on to the longest one's length, over the V2I too where needed,
    # and the wires are packed into lines, each placed as far left as its line allows
    longest = max(x1 - x0 for x0, x1 in spans.values())
    rows = {}
    reach = {}
    ends = []
    for net in sorted(spans, key=lambda n: spans[n][0]):
        x0, x1 = spans[net]
        for index in range(len(ends) + 1):
            start = max(x1 - longest, 0 if index == len(ends) else ends[index] + ZONE_GAP)
            if start <= x0 and start + longest <= right:
                break
        else:
            raise SystemExit(f"no room for the dummy stub of {net}")
        if index == len(ends):
            ends.append(0)
        ends[index] = start + longest
        rows[net] = 2 * index + 1
        reach[net] = (start, start + longest)
    if 2 * len(ends) + 2 > zone_lines:
        raise SystemExit(f"ring zone too small: {len(ends)} phase lines")

    # a vss line either side of every phase line, so that no two phases couple through the zone
    shields = list(range(0, zone_lines - 1, 2))
    rows["rst"] = zone_lines - 1
    rows["vss"] = shields[-1]
    y = {net: line_y(row) for net, row in rows.items()}
    for row in shields + [rows["rst"]]:
        draw.box("m4", origin, line_y(row) - LINE // 2, right, line_y(row) + LINE // 2)
    for net, (x0, x1) in reach.items():
        draw.box("m4", x0, y[net] - LINE // 2, x1, y[net] + LINE // 2)

    # port columns from the zone's edge to their line
    # f and r columns cross the whole zone, as c does, whatever line they land on
    def drop(x, port, net):
        if port in ("f", "r"):
            draw.box("m3", x - STUB // 2, tile.zone_bottom + ZONE_MARGIN // 2, x + STUB // 2, tile.zone_top + 10)
        elif port not in CROSSING:
            draw.box("m3", x - STUB // 2, y[net] - 190, x + STUB // 2, tile.zone_top + 10)
        draw.via3(x, y[net])

    for net, ends_ in nets.items():
        for position, port in ends_:
            drop(column(position, port), port, net)
    for position, stage in enumerate(ORDER):
        high = stage in STARTS_HIGH
        for row in shields:
            draw.via3(column(position, "vss"), line_y(row))
        drop(column(position, "set"), "set", "rst" if high else "vss")
        drop(column(position, "rst"), "rst", "vss" if high else "rst")

    # ports
    for net in ["vctrl", "ibias"]:
        draw.label(net, bias.spans[net][0] + 185, bias.track_y[net])
    for net in ["b0", "b1", "b2", "vdd", "vss"]:
        draw.label(net, origin + 400, drive.track_y[net])
    draw.label("rst", origin + 400, y["rst"], "m4")
    for net in nets:
        draw.label(net, spans[net][0] + 190, y[net], "m4")

    class Ring:
        pass
    result = Ring()
    result.cell = ring
    result.width = right
    result.height = max(tile.height, bias.height) - min(tile.bottom, bias.bottom)
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/layout"))
    parser.add_argument("--stage", action="store_true", help="draw the stage tile alone")
    args = parser.parse_args()
    build(Path(args.out).resolve(), args.stage)


if __name__ == "__main__":
    sys.exit(main())
