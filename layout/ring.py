"""Draws the ring (nine stage tiles in two rows about a phase channel, and the V2I) into build/layout."""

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

# FLOORPLAN
# Stages 0 to 4 run left to right in the upper row and stages 8 to 5 right to left in the lower
# row, turned half round, with the V2I below stage 4. Every phase net then spans at most two
# pitches, and the nets of stages 8, 0, 4 and 5 cross the phase channel between the rows.
UPPER = [0, 1, 2, 3, 4]
LOWER = [8, 7, 6, 5]
STARTS_HIGH = {0, 3, 4, 7, 8}  # set tied to rst, rst tied to vss; the others the other way round

# ROW PLANS
# The output half faces the phase channel. It holds both enable gates, the switch pair, the
# reverse inverter, the keeper and the band switches, with the MIM units along the tile's edge
# below it, so c, xp and xn never leave it. The drive half above holds the starving pair, the set and reset
# inverters, the stack breaks and the long keeper devices, and is mirrored so its p row faces the
# output half. The f gates come first, so the f port sits at the tile's left edge.
OUT_ROWS = {
    "n": [("tie", "vss"),
          ("nlvt", ["Mun1", "Mun2", "Mun3"]),
          ("nmos", ["Mnsw"]),
          ("nlvt", ["Mdn1", "Mdn2"]),
          ("nmos", ["Mdn4", "Mrn", "Mkn1", "Mkn2", "Msb0", "Msb1", "Msb2"]),
          ("tie", "vss")],
    "p": [("tie", "vdd"),
          ("pmos", ["Mup2", "Mup3", "Mup4", "Mpsw", "Mdp3", "Mdp2", "Mdp4", "Mrp", "Mkp1", "Mkp2", "Mtb0", "Mtb1", "Mtb2"]),
          ("tie", "vdd")],
}
DRIVE_ROWS = {
    "n": [("tie", "vss"), ("nmos", ["Mnst", "Mdn3"]), ("nlvt", ["Mun4"]), ("nmos", ["Msn", "Min", "Mkn0"]), ("tie", "vss")],
    "p": [("tie", "vdd"), ("pmos", ["Mpst", "Mdp1", "Mup1", "Msp", "Mip", "Mkp0"]), ("tie", "vdd")],
}
V2I_ROWS = {
    "n": [("tie", "vss"), ("nmos", ["Mdn", "Mcn", "Mfix", "Mib"]), ("nlvt", ["Min"]), ("res", ["R"]), ("tie", "vss")],
    "p": [("tie", "vdd"), ("plvt", ["Mma", "Mda"]), ("pmos", ["Mdp"]), ("tie", "vdd")],
}

# Finger widths (nm) are set by each row's height, and a device is folded only where it is taller.
ROW_HEIGHT = {"out": 3600, "drive": 7200, "v2i": 10800}

OUT_GLOBALS = ["vss", "b0", "b1", "b2"]
DRIVE_GLOBALS = ["vbn", "vss", "vdd", "vbp"]   # lowest tracks of the drive and V2I channels, so they line up
CROSSING = ["pm", "nm", "u2", "u3", "d1", "d3", "kp", "kn", "set", "rstb", "vdd", "vss"]
PORTS = ["f", "r", "c"]                          # down through the output half's n row to the channel
MIM_NETS = ["c", "sb2", "sb1", "sb0"]            # down through its n row to the MIM units
TIES = ["set", "rst", "vss"]                     # up through the drive half's n row to the tie lines
MIM_ARRAYS = [("sb2", 2, 2), ("sb1", 1, 2), ("sb0", 1, 1)]  # bottom-plate net, units across, units up

# RULES (nm)
STUB = 330            # met3 stub width (via2 enclosure)
STUB_PITCH = 630
STACK_CLEARANCE = 700 # a via stack's met3 pad from other met3
COLUMN_SPACING = 700  # between met4 columns of the two halves
TRACK = 280           # met2 track height (via2 enclosure)
TRACK_PITCH = 420
TRACK_GAP = 300       # between two nets on one track
LOCAL_TRACK = 140     # met2 track of a net inside the stage, widened to the via pads at its stubs
LINE = 300            # met4 line width
LINE_PITCH = 1800     # phase line to its grounded neighbours, three met4 pitches
CHANNEL_MARGIN = 1200
CHANNEL_TRACKS = 4    # phase tracks, each between two grounded lines
LINE_END = 400        # line past its outermost drop
LINE_GAP = 1500       # between two phase lines on one track
MIM_GAP = 1600        # between plates, for the MIM's spacing to other met3
MIM_UNIT = 4960       # bottom plate of one unit
# The arrays start 7 um in, towards the band switches' end of the rows, and their bottom plates end
# 4.8 um short of the tile's right edge. A plate at the edge couples to the next tile's f port, and
# the stages at the ends of a row, which have no such neighbour, then step unevenly (1.2 ps with
# the arrays from 12.5 um in).
MIM_X = 7000          # left end of the MIM arrays
MIM_PORT_GAP = 3200   # between the first two arrays, where the r port passes
PORT_X = {"f": 400, "c": 2000}
PLATE_TAP_X = MIM_X + 3 * MIM_UNIT // 2  # c column down to the top-plate bar, over the first array
SLOT_MARGIN = 70      # metal kept inside its own slot
DEVICE_GAP = 400      # between device cores
GROUP_GAP = 1200      # between well or threshold groups
BBAR = (-400, -140)   # m1 bar under the devices
RAIL = (-1120, -540)  # m1 power rail
TAP = (-985, -575)    # tap diffusion under the rail
IMPLANT_SPLIT = -450  # tap implant below, device implant above

# TRIM
# Line (nm) added to each phase from the extraction's figures, at about 0.105 fF per um, so that the
# nine phase nodes carry the same wiring.
TRIM_NM = {"p0": 350, "p1": 750, "p2": 15740, "p3": 15580, "p4": 5090, "p5": 4760, "p6": 15940, "p7": 3670, "p8": 410}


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


def ports_of(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise SystemExit(f"no subcircuit {name} in {path}")


def fold(width_nm, limit, fingers=1):
    """Fewest fingers, at least fingers, whose width fits the row height limit on the 10 nm grid."""
    for count in range(fingers, 200):
        if width_nm % (10 * count) == 0 and width_nm // count <= limit:
            return count, width_nm // count
    raise SystemExit(f"cannot fold w={width_nm} nm into fingers of {limit} nm")


def device_key(model, params, limit):
    short = model.replace("sky130_fd_pr__", "")
    if short.startswith(("nfet", "pfet")):
        fingers, finger = fold(um(params["w"]), limit, int(params.get("nf", 1)))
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


def fingers(key):
    return int(key.rsplit("_nf", 1)[1])


def item_plan(devices, item, kind, before):
    """Stripe nets left to right and the gate of every finger, turned so that the first stripe
    carries the net of the stripe to its left where it can."""
    device = devices[item]
    gate, top, bottom, _ = terminals(device, kind)
    if before == top and before != bottom:
        top, bottom = bottom, top
    count = fingers(device["key"])
    stripes = [bottom if i % 2 == 0 else top for i in range(count + 1)]
    return {"name": item, "key": device["key"], "stripes": stripes, "gates": [gate] * count,
            "nodes": [device["nodes"][0], device["nodes"][2]]}


def plan_row(devices, row, side, outside):
    """Items of one row, each with the nets that need a stub to the channel. A net joined to the
    stripe of the item on its left needs none there, nor does a net whose every terminal lies in
    the items so joined."""
    supply = "vdd" if side == "p" else "vss"
    total = {}
    for device in devices.values():
        for net in device["nodes"][:3]:
            total[net] = total.get(net, 0) + 1
    planned = []
    groups = []   # net, terminals joined so far, item that carries the stub
    before, joined = None, None
    for kind, content in row:
        if kind == "tie":
            planned.append((kind, content))
            before, joined = None, None
            continue
        items = []
        for position, name in enumerate(content):
            plan = item_plan(devices, name, kind, before)
            nets = plan["stripes"]
            plan["bridge"] = before is not None and nets[0] == before and before != supply
            plan["stubs"] = set()

            # an item that cannot join its left neighbour is turned to join its right one
            following = devices[content[position + 1]]["nodes"] if position + 1 < len(content) else []
            if not plan["bridge"] and len(nets) % 2 == 0 and nets[-1] not in following and nets[0] in following \
                    and nets[0] != supply:
                nets.reverse()

            owner = {}
            for net in dict.fromkeys(nets):
                if net == supply:
                    continue
                if plan["bridge"] and net == before:
                    group = joined
                else:
                    group = [net, 0, plan]
                    groups.append(group)
                group[1] += plan["nodes"].count(net)
                owner[net] = group
            before = nets[-1]
            joined = owner.get(before)
            items.append(plan)
        planned.append((kind, items))
    for net, occurrences, plan in groups:
        if net in outside or occurrences < total.get(net, 0):
            plan["stubs"].add(net)
    return planned


# TILE
class Half:
    """n row, channel and mirrored p row. Through columns leave the channel across a row to its edge."""

    def __init__(self, layout, library, name, devices, rows, globals_, up=(), down=(), high=(), reserved=(),
                 outside=None, tracks=None):
        self.layout = layout
        self.library = library
        self.devices = devices
        self.rows = rows
        self.globals = globals_ + list(high)
        self.plans = None if outside is None else {side: plan_row(devices, rows[side], side, outside) for side in rows}
        self.cell = layout.create_cell(name)
        self.draw = Drawing(layout, self.cell)
        self.stubs = []      # (x, y where it leaves its device or None for a through column, net, side)
        self.through = []    # (x, net, side)
        self.stacks = []     # (x, net) of via stacks to met4 columns
        self.low, self.high = list(globals_), list(high)
        self.rank = self.ranks(up, down, globals_, list(high))
        if tracks:
            missing = set(self.rank) - set(tracks)
            if missing:
                raise SystemExit(f"{name}: no track for {sorted(missing)}")
            self.rank = dict(tracks)
        for x, net, side in reserved:
            self.stubs.append((x, None, net, side))
            self.through.append((x, net, side))
        self.top = 0
        self.last = None
        self.placed = {"n": self.row("n")}

    def stub_nets(self, side):
        if self.plans:
            for kind, content in self.plans[side]:
                if kind == "tie":
                    yield content
                    continue
                for plan in content:
                    yield from list(dict.fromkeys(plan["gates"])) + sorted(plan["stubs"])
            return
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
        self.last = None
        for kind, content in (self.plans or self.rows)[side]:
            if kind == "tie":
                x = self.tie(x, content, side)
                self.last = None
                continue
            x += GROUP_GAP if placed else 0
            start = x
            if not self.plans:
                self.last = None
            for name in content:
                if self.plans:
                    x = self.place_local(x, name, kind, side)
                else:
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

    def gate_comb(self, geometry, dx, dy, column, gate, side):
        """Poly and li combs over a folded device's gate pads, the m1 pad bar and the gate's stub."""
        pads = [b.moved(dx, dy) for b in geometry.pads]
        if len(geometry.stripes) > 2:
            poly = [b.moved(dx, dy) for b in geometry.poly_pads]
            li = [b.moved(dx, dy) for b in geometry.li_pads]
            if len(poly) > 1:
                self.draw.box("poly", poly[0].left, poly[0].bottom, poly[-1].right, poly[0].top)
            if len(li) > 1:
                self.draw.box("li", li[0].left, li[0].bottom, li[-1].right, li[0].top)
        gate_y = pads[0].center().y
        self.draw.box("m1", min(pads[0].left, column - 170), pads[0].bottom, max(pads[-1].right, column + 170), pads[0].top)
        self.draw.via1(column, gate_y)
        self.draw.via2(column, gate_y)
        self.stub(column, gate_y, gate, side)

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

        self.gate_comb(geometry, dx, dy, columns["gate"], gate, side)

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

    def place_local(self, x, plan, kind, side):
        cell = self.library[plan["key"]]
        geometry = cell.geometry
        supply = "vdd" if kind.startswith("p") else "vss"
        height = geometry.diff.height()
        nets = plan["stripes"]
        gate = plan["gates"][0]
        last = self.last or {}
        bridge = plan["bridge"] and last.get("net") == nets[0]

        # Supply stripes go down to the rail. Stubs leave from met2 levels at the top of the stripes,
        # next to the channel, which keeps them short, and a net with several stripes and no stub is
        # joined on the bar below where no supply stripe is in the way.
        rails = [i for i, net in enumerate(nets) if net == supply]
        count = {net: nets.count(net) for net in nets if net != supply}
        joined = [n for n in count if n not in plan["stubs"] and count[n] > 1]
        bar_net = joined[0] if joined and not rails else None
        level_nets = [n for n in count if n != bar_net and (n in plan["stubs"] or count[n] > 1)]
        room = (max(height - 210, 210) - 160) // 560 + 1
        if len(level_nets) > room and bar_net is None and not rails:
            bar_net = level_nets.pop(0)
        if len(level_nets) > room:
            raise SystemExit(f"{self.cell.name}: {plan['name']} is too short for {len(level_nets)} met2 levels")
        level_y = {net: grid(max(height - 210, 210) - k * 560) for k, net in enumerate(level_nets)}

        # columns: the gate first, then the stripe nets that leave the device
        columns = {}
        column = self.column(x + STUB_PITCH // 2, gate, side)
        columns["gate"] = column
        column += STUB_PITCH
        for net in [n for n in [bar_net] + level_nets if n in plan["stubs"]]:
            column = self.column(column, net, side)
            columns[net] = column
            column += STUB_PITCH
        core = geometry.core
        end = max(x + core.width() + DEVICE_GAP, column - STUB_PITCH // 2)
        dx = grid(x + (end - x - core.width()) // 2 - core.left)
        dy = -geometry.diff.bottom
        self.draw.instance(cell, dx, dy)
        lo, hi = x + SLOT_MARGIN, end - SLOT_MARGIN
        stripes = [b.moved(dx, dy) for b in geometry.stripes]

        self.gate_comb(geometry, dx, dy, columns["gate"], gate, side)

        # supply stripes to the rail
        for i in rails:
            self.draw.box("m1", stripes[i].left, RAIL[1] - 100, stripes[i].right, stripes[i].bottom)

        # bar below the devices
        if bar_net:
            own = [stripes[i] for i, net in enumerate(nets) if net == bar_net]
            for stripe in own:
                self.draw.box("m1", stripe.left, BBAR[0], stripe.right, stripe.bottom)
            left, right = own[0].left, own[-1].right
            if bar_net in columns:
                column = columns[bar_net]
                left, right = min(left, column - 170), max(right, column + 170)
                bar_y = (BBAR[0] + BBAR[1]) // 2
                self.draw.via1(column, bar_y)
                self.draw.via2(column, bar_y)
                self.stub(column, bar_y, bar_net, side)
            self.draw.box("m1", left, BBAR[0], right, BBAR[1])

        # met2 levels over the stripes
        for net, y in level_y.items():
            own = [stripes[i] for i, other in enumerate(nets) if other == net]
            for stripe in own:
                self.draw.around("via1", stripe.center().x, y, 75, 75)
                self.draw.around("m1", stripe.center().x, y, 130, 160)
            left, right = own[0].center().x - 160, own[-1].center().x + 160
            if net in columns:
                column = columns[net]
                left, right = min(left, column - 185), max(right, column + 185)
                self.draw.via2(column, y)
                self.stub(column, y, net, side)
            if len(own) > 1 or net in columns:
                self.draw.box("m2", max(lo, left), y - TRACK // 2, min(hi, right), y + TRACK // 2)

        # The net shared with the device to the left is joined on met1 between the two stripes. The
        # join stays clear of the via pads on both stripes, or covers them, to leave no met1 notch.
        if bridge:
            pads_on = last["pads"] + ([(level_y[nets[0]] - 160, level_y[nets[0]] + 160)] if nets[0] in level_y else [])
            limit = min(last["height"], height)
            top = min(limit, 400)
            for bottom, pad_top in sorted(pads_on):
                if bottom - 140 < top < pad_top:
                    top = pad_top if pad_top <= limit else bottom - 140
            if top < 200:
                raise SystemExit(f"{self.cell.name}: no room to join {nets[0]} to the left of {plan['name']}")
            self.draw.box("m1", last["stripe"].left, 0, stripes[0].right, top)

        final = nets[-1]
        self.last = {"net": final, "stripe": stripes[-1], "height": height,
                     "pads": [(level_y[final] - 160, level_y[final] + 160)] if final in level_y else []}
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
        self.draw.mirror = base + (max(self.rank.values()) + 1) * TRACK_PITCH + 300 + p_top
        self.top = 0
        self.placed["p"] = self.row("p")
        self.p_mirror = self.draw.mirror
        self.draw.mirror = None
        self.height = self.p_mirror - TAP[0] + 500
        self.bottom = TAP[0] - 500
        self.end = max(end for _, end in self.placed.values())

    def free_at(self, x, net, y):
        """Room at (x, y) for a via stack of net: no met3 of another net passing within a pitch."""
        for other_x, y0, other, side in self.stubs:
            if abs(other_x - x) >= STACK_CLEARANCE or (other == net and other_x == x):
                continue
            if other == net:
                return False
            edge = self.height if side == "p" else self.bottom
            low, high = sorted((self.track_y[other], edge if y0 is None else y0))
            if low - 500 <= y <= high + 500:
                return False
        return all(abs(other_x - x) >= STACK_CLEARANCE for other_x, _ in self.stacks)

    def stack(self, x, net, side):
        """Via stack from the net's track to a met4 column that leaves the half across its side."""
        y = self.track_y[net]
        self.stacks.append((x, net))
        self.draw.via2(x, y)
        self.draw.via3(x, y)
        self.draw.box("m3", x - 190, y - 330, x + 190, y + 330)
        edge = self.height if side == "p" else self.bottom
        self.draw.box("m4", x - 190, y, x + 190, edge)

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
            half = TRACK // 2 if net in self.globals or not self.plans else LOCAL_TRACK // 2
            draw.box("m2", x0, y - half, x1, y + half)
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



def spans_of(half):
    xs = {}
    for x, _, net, _ in half.stubs:
        xs.setdefault(net, []).append(x)
    return {net: (min(v) - 185, max(v) + 185) for net, v in xs.items()}


def pack_tracks(half, seen):
    """Tracks of a drawn half with nets whose spans lie apart sharing one track: low globals at the
    bottom, then each track filled from the left with every net that lies two tracks above the nets
    whose n stubs meet its p stubs, then the high globals. A net keeps the widest span it has had in
    earlier drawings, so that the packing settles."""
    spans = spans_of(half)
    for net, (x0, x1) in seen.items():
        if net in spans:
            spans[net] = (min(x0, spans[net][0]), max(x1, spans[net][1]))
    seen.update(spans)
    track = {net: index for index, net in enumerate(half.low)}
    free = [net for net in spans if net not in track and net not in half.high]
    below = {net: set() for net in spans}
    for x, _, lower, side in half.stubs:
        if side != "n":
            continue
        for other_x, _, upper, other_side in half.stubs:
            if other_side == "p" and upper != lower and abs(other_x - x) < STUB_PITCH:
                below[upper].add(lower)
    row = len(half.low)
    while free:
        placed, end = [], None
        for net in sorted(free, key=lambda n: spans[n][0]):
            waiting = [other for other in below[net] if other in free or track.get(other, -10) > row - 2]
            if waiting or (end is not None and spans[net][0] < end + TRACK_GAP):
                continue
            placed.append(net)
            end = spans[net][1]
        if not placed:
            placed = [min(free, key=lambda n: spans[n][0])]
        for net in placed:
            track[net] = row
            free.remove(net)
        row += 1
    for net in half.high:
        needed = [track[other] + 2 for other in below.get(net, ()) if other in track]
        track[net] = max([row] + needed)
        row = track[net] + 1
    return track


def shared_track_clashes(half):
    """Nets on one track whose spans come closer than the track gap."""
    spans = spans_of(half)
    clashes = []
    nets = sorted(spans, key=lambda n: spans[n][0])
    for index, net in enumerate(nets):
        for other in nets[index + 1:]:
            if half.rank[net] == half.rank[other] and spans[other][0] < spans[net][1] + TRACK_GAP:
                clashes.append((net, other))
    return clashes


def through_column(net, wants, start, stop, cheapest=False, trial=False, stacks=()):
    """A column for net between start and stop, free in every (half, side) of wants: one of the net's
    own stub columns where one is free, else the first free one, or the one that lengthens the net's
    tracks least."""
    free = lambda x: all(half.fits(x, net, side) for half, side in wants) and \
        all(abs(x - stack) >= STACK_CLEARANCE for stack in stacks)
    own = sorted({x for half, _ in wants for x, _, other, _ in half.stubs if other == net and start <= x < stop and free(x)})
    candidates = sorted(set(own) | {x for x in range(start, stop, 10) if free(x)})
    if not candidates:
        if trial:
            return None
        raise SystemExit(f"no column for {net} between {start} and {stop}")
    if cheapest:
        ends = [[x for x, _, other, _ in half.stubs if other == net] for half, _ in wants]
        cost = lambda x: sum(max(xs + [x]) - min(xs + [x]) for xs in ends if xs)
        x = min(candidates, key=lambda x: (cost(x), x))
    else:
        x = own[0] if own else candidates[0]
    if trial:
        return x
    for half, side in wants:
        half.stubs.append((x, None, net, side))
        half.through.append((x, net, side))
    return x


def met4_column(net, out, drive, start, stop, taken):
    """A met4 column between the halves where both tracks of net have room for a via stack, placed
    where it lengthens the tracks least."""
    def cost(x):
        total = 0
        for half in (out, drive):
            xs = [other_x for other_x, _, other, _ in half.stubs if other == net] + [x]
            total += max(xs) - min(xs)
        return total
    own = {x for half in (out, drive) for x, _, other, _ in half.stubs if other == net}
    found = [x for x in sorted(own | set(range(start, stop, 10)))
             if start <= x < stop and all(abs(x - other) >= COLUMN_SPACING for other in taken)
             and out.free_at(x, net, out.track_y[net]) and drive.free_at(x, net, drive.track_y[net])]
    if not found:
        raise SystemExit(f"no met4 column for {net} between {start} and {stop}")
    return min(found, key=lambda x: (cost(x), x))


# STAGE
class Stage:
    """MIM units along the bottom edge, output half above them, drive half mirrored on top, so the two
    p rows face each other."""

    def __init__(self, layout, library, out, drive):
        self.cell = layout.create_cell("stage")
        draw = Drawing(layout, self.cell)

        # met4 columns between the halves
        self.columns = {}
        for net in CROSSING:
            x = met4_column(net, out, drive, 300, max(out.end, drive.end) + 3000, self.columns.values())
            self.columns[net] = x
            for half in (out, drive):
                half.stubs.append((x, half.track_y[net], net, "p"))

        # MIM arrays along the bottom, each reached by its reserved column over its top row, with the r
        # port in the gap after the first array and the f and c ports left of them all
        self.port = {net: x for x, net, side in out.through if net in PORTS and (net, x) != ("c", PLATE_TAP_X)}
        arrays = []
        x = MIM_X
        for index, (net, across, up) in enumerate(MIM_ARRAYS):
            cell = library[f"cap_mim_m3_1_w3100_l3100_x{across}_y{up}"]
            plates = shapes_of(layout, cell, "m3")
            dx = grid(x - min(b.left for b in plates))
            column = next(column for column, other, _ in out.through if other == net)
            arrays.append((net, column, cell, dx))
            right = x + max(b.right for b in plates) - min(b.left for b in plates)
            x = right + (MIM_PORT_GAP if index == 0 else MIM_GAP)
        self.tie = {net: through_column(net, [(drive, "n")], 300, right + 5000, cheapest=True,
                                        stacks=self.columns.values()) for net in TIES}

        self.width = max([out.end, drive.end, right] + [column for _, column, _, _ in arrays] + list(self.tie.values())) + GROUP_GAP
        out.route(self.width)
        drive.route(self.width)
        for net, x in self.columns.items():
            out.stack(x, net, "p")
            drive.stack(x, net, "p")

        # stacking: MIM arrays from y = 0, output half, drive half mirrored on top
        arrays_height = max(cell.bbox().height() for _, _, cell, _ in arrays)
        arrays_bottom = 600
        bar_y = arrays_bottom + arrays_height + 900
        self.out_y = bar_y + 1000 - out.bottom
        out_top = self.out_y + out.height
        self.drive_y = out_top + 1000 + drive.height
        self.height = self.drive_y - drive.bottom
        self.cell.insert(db.CellInstArray(out.cell.cell_index(), db.Trans(0, self.out_y)))
        self.cell.insert(db.CellInstArray(drive.cell.cell_index(), db.Trans(db.Trans.M0, 0, self.drive_y)))
        for net, x in self.columns.items():
            draw.box("m4", x - 190, out_top - 10, x + 190, self.drive_y - drive.height + 10)
        out_bottom = self.out_y + out.bottom
        for net, x in self.port.items():
            draw.box("m3", x - STUB // 2, 0, x + STUB // 2, out_bottom + 10)

        # MIM arrays with their top plates joined on a met4 bar, which meets c over the first array
        tops = []
        for net, column, cell, dx in arrays:
            dy = grid(arrays_bottom - cell.bbox().bottom)
            self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(dx, dy)))
            plates = [b.moved(dx, dy) for b in shapes_of(layout, cell, "m3")]
            for one in plates:
                for other in plates:
                    if one.bottom == other.bottom and one.right < other.left:
                        draw.box("m3", one.right - 10, one.bottom, other.left + 10, one.top)
                    if one.left == other.left and one.top < other.bottom:
                        draw.box("m3", one.left, one.top - 10, one.right, other.bottom + 10)
            plate_top = max(b.top for b in plates)
            draw.box("m3", column - STUB // 2, plate_top - 100, column + STUB // 2, out_bottom + 10)
            tops += [b.moved(dx, dy) for b in shapes_of(layout, cell, "m4") if b.width() > 1000]
        for plate in tops:
            draw.box("m4", plate.left, plate.bottom, plate.right, bar_y)
        draw.box("m4", min(p.left for p in tops), bar_y - 300, max(p.right for p in tops), bar_y + 300)
        draw.box("m3", PLATE_TAP_X - STUB // 2, bar_y - 190, PLATE_TAP_X + STUB // 2, out_bottom + 10)
        draw.via3(PLATE_TAP_X, bar_y)


# PHASE CHANNEL
def phase(stage):
    return f"p{(2 * stage) % 9}"


def channel_plan(port, pitch, tracks, trim):
    """Drops of every phase net and a track for each, so that no drop from one row meets a drop
    from the other and drops cross as few other phase lines as they can.
    Every line has the common length, and a trimmed one its trim more.
    Returns ({net: [(x, row)]}, {net: track}, {net: line length}, {net: line start})."""
    drops = {}
    for position, stage in enumerate(UPPER):
        for name, stage_net in (("c", stage), ("f", stage - 1), ("r", stage + 1)):
            drops.setdefault(phase(stage_net % 9), []).append((position * pitch + port[name], "upper"))
    for position, stage in enumerate(LOWER):
        for name, stage_net in (("c", stage), ("f", stage - 1), ("r", stage + 1)):
            drops.setdefault(phase(stage_net % 9), []).append(((position + 1) * pitch - port[name], "lower"))
    spans = {net: (min(x for x, _ in ends), max(x for x, _ in ends)) for net, ends in drops.items()}
    common = max(high - low for low, high in spans.values()) + 2 * LINE_END
    lengths = {net: common for net in drops}

    def place(assignment):
        """Line starts packed left to right on each track, or None where they overlap."""
        starts = {}
        for track in range(tracks):
            end = None
            for net in sorted((n for n in assignment if assignment[n] == track), key=lambda n: spans[n][0]):
                low, high = spans[net]
                start = high + LINE_END - lengths[net] if end is None else max(high + LINE_END - lengths[net], end + LINE_GAP)
                if start > low - LINE_END:
                    return None
                starts[net] = start
                end = start + lengths[net]
        return starts

    def cost(assignment, starts):
        """Foreign phase lines crossed by drops, or None where drops of the two rows meet."""
        crossed = 0
        for net, ends in drops.items():
            for x, row in ends:
                passed = range(assignment[net]) if row == "upper" else range(assignment[net] + 1, tracks)
                crossed += sum(1 for other in drops if other != net and assignment[other] in passed
                               and starts[other] - 300 <= x <= starts[other] + lengths[other] + 300)
        for net, ends in drops.items():
            for other, other_ends in drops.items():
                for x, row in ends:
                    for x2, row2 in other_ends:
                        if row == "upper" and row2 == "lower" and abs(x - x2) < STUB_PITCH and assignment[net] >= assignment[other] \
                                and net != other:
                            return None
        return crossed

    nets = sorted(drops)
    best = None
    def search(index, assignment):
        nonlocal best
        if index == len(nets):
            starts = place(assignment)
            if starts is None:
                return
            crossed = cost(assignment, starts)
            if crossed is not None and (best is None or crossed < best[0]):
                best = (crossed, dict(assignment), starts)
            return
        for track in range(tracks):
            assignment[nets[index]] = track
            if place({n: t for n, t in assignment.items()}) is not None:
                search(index + 1, assignment)
            del assignment[nets[index]]
    search(0, {})
    if best is None:
        raise SystemExit(f"no plan of the phase channel on {tracks} tracks")

    # trims go on after the tracks are chosen, so the plan stays the one without them
    lengths = {net: common + trim.get(net, 0) for net in drops}
    starts = place(best[1])
    if starts is None:
        raise SystemExit("the trimmed phase lines do not fit on their tracks")
    return drops, best[1], lengths, starts


def assemble(layout, tile, out, drive, bias):
    ring = layout.create_cell("ring")
    draw = Drawing(layout, ring)
    pitch = tile.width
    drops, track, lengths, starts = channel_plan(tile.port, pitch, CHANNEL_TRACKS, TRIM_NM)
    rows = 2 * CHANNEL_TRACKS + 1
    channel = 2 * CHANNEL_MARGIN + (rows - 1) * LINE_PITCH
    line_y = lambda row: channel - CHANNEL_MARGIN - row * LINE_PITCH   # row 0 is the top shield
    phase_y = {net: line_y(2 * t + 1) for net, t in track.items()}

    # rows of tiles, the lower one turned half round, and the V2I as the drive half below stage 4
    for position in range(len(UPPER)):
        ring.insert(db.CellInstArray(tile.cell.cell_index(), db.Trans(position * pitch, channel)))
    for position in range(len(LOWER)):
        ring.insert(db.CellInstArray(tile.cell.cell_index(), db.Trans(db.Trans.R180, (position + 1) * pitch, 0)))
    lower_v2i = db.Trans(db.Trans.R180, (len(LOWER) + 1) * pitch, 0) * db.Trans(db.Trans.M0, 0, tile.drive_y)
    ring.insert(db.CellInstArray(bias.cell.cell_index(), lower_v2i))
    v2i_left = (len(LOWER) + 1) * pitch - bias.width
    if v2i_left < len(LOWER) * pitch:
        raise SystemExit("the V2I is wider than a tile")
    lower_track = lambda net: -(tile.drive_y - drive.track_y[net])
    for net in DRIVE_GLOBALS:
        y = lower_track(net)
        draw.box("m2", len(LOWER) * pitch - 10, y - TRACK // 2, v2i_left + 10, y + TRACK // 2)

    # phase lines between grounded lines, drops from both rows
    low = min(starts.values()) - 2000
    high = max(starts[net] + lengths[net] for net in starts) + 2000
    for row in range(0, rows, 2):
        draw.box("m4", low, line_y(row) - LINE // 2, high, line_y(row) + LINE // 2)
    for net, start in starts.items():
        y = phase_y[net]
        draw.box("m4", start, y - LINE // 2, start + lengths[net], y + LINE // 2)
        for x, row in drops[net]:
            if row == "upper":
                draw.box("m3", x - STUB // 2, y - 190, x + STUB // 2, channel + 10)
            else:
                draw.box("m3", x - STUB // 2, -10, x + STUB // 2, y + 190)
            draw.via3(x, y)

    # tie lines along the outer edges, set and rst of each stage tied as its reset state asks
    height = tile.height
    tie_y = {"upper": {"vss": channel + height + 800, "rst": channel + height + 1800},
             "lower": {"vss": -height - 800, "rst": -height - 1800}}
    right = max((len(UPPER)) * pitch, high)
    for row, lines in tie_y.items():
        for y in lines.values():
            draw.box("m4", -3000, y - LINE // 2, right, y + LINE // 2)
    for row, stages, place in (("upper", UPPER, lambda p, x: (p * pitch + x, channel + height)),
                               ("lower", LOWER, lambda p, x: ((p + 1) * pitch - x, -height))):
        for position, stage in enumerate(stages):
            high_start = stage in STARTS_HIGH
            for port, line in (("set", "rst" if high_start else "vss"), ("rst", "vss" if high_start else "rst"), ("vss", "vss")):
                x, edge = place(position, tile.tie[port])
                y = tie_y[row][line]
                draw.box("m3", x - STUB // 2, min(edge, y) - 190 * (y < edge), x + STUB // 2, max(edge, y) + 190 * (y > edge))
                draw.via3(x, y)

    # shared nets: band bits, supplies and rst at the left edge, vbp and vbn at the right
    upper_out = lambda net: channel + tile.out_y + out.track_y[net]
    lower_out = lambda net: -(tile.out_y + out.track_y[net])
    upper_drive = lambda net: channel + tile.drive_y - drive.track_y[net]
    left = min(low, 0) - 1000
    columns = {}
    for index, net in enumerate(["b0", "b1", "b2", "vdd", "vss", "rst"]):
        x = left - index * 800
        columns[net] = x
        points = []
        if net != "rst":
            points += [upper_out(net), lower_out(net)]
        if net in DRIVE_GLOBALS:
            points += [upper_drive(net), lower_track(net)]
        for y in points:
            draw.box("m2", x - 185, y - TRACK // 2, 0, y + TRACK // 2)
            draw.via2(x, y)
        lines = [y for lines in tie_y.values() for name, y in lines.items() if name == net]
        if net == "vss":
            lines += [line_y(row) for row in range(0, rows, 2)]
        for y in lines:
            draw.via3(x, y)
            draw.box("m4", x - 190, y - LINE // 2, -2990, y + LINE // 2)
        top = max(points + lines)
        bottom = min(points + lines)
        draw.box("m3", x - STUB // 2, bottom - 190, x + STUB // 2, top + 190)
    edge = max(len(UPPER) * pitch, high) + 1000
    for index, net in enumerate(["vbn", "vbp"]):
        x = edge + index * 800
        for y, start in ((upper_drive(net), len(UPPER) * pitch), (lower_track(net), (len(LOWER) + 1) * pitch)):
            draw.box("m2", start - 10, y - TRACK // 2, x + 185, y + TRACK // 2)
            draw.via2(x, y)
        draw.box("m3", x - STUB // 2, lower_track(net) - 190, x + STUB // 2, upper_drive(net) + 190)

    # ports
    for net in ["vctrl", "ibias"]:
        x0, x1 = bias.spans[net]
        centre = (x0 + x1) // 2
        y = lower_v2i.trans(db.Point(centre, bias.track_y[net]))
        draw.label(net, y.x, y.y)
    for net in ["b0", "b1", "b2", "vdd", "vss"]:
        draw.label(net, columns[net], lower_out(net) if net in OUT_GLOBALS else lower_track(net), "m3")
    draw.label("rst", -2000, tie_y["upper"]["rst"], "m4")
    for net, start in starts.items():
        draw.label(net, start + 400, phase_y[net], "m4")

    class Ring:
        pass
    result = Ring()
    result.cell = ring
    result.width = edge + 1000 - (left - 5 * 800 - 400)
    result.height = 2 * height + channel + 2 * 2000
    result.plan = (track, lengths, starts)
    return result


# TOP
def draw_tile(devices_gds, keys, stage, v2i, tracks):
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

    # reserved columns of the output half's n side: ports and the MIM arrays' bottom plates
    reserved = [(PORT_X["f"], "f", "n"), (PORT_X["c"], "c", "n"), (PLATE_TAP_X, "c", "n")]
    x = MIM_X
    for index, (net, across, up) in enumerate(MIM_ARRAYS):
        width = layout.cell(f"cap_mim_m3_1_w3100_l3100_x{across}_y{up}").bbox().width()
        reserved.append((x + MIM_UNIT // 2, net, "n"))
        if index == 0:
            reserved.append((x + width + MIM_PORT_GAP // 2, "r", "n"))
        x += width + (MIM_PORT_GAP if index == 0 else MIM_GAP)
    outside = set(ports_of(ROOT / "spice/stage.spice", "stage")) | set(MIM_NETS)
    out = Half(layout, library, "stage_out", stage, OUT_ROWS, [], CROSSING, PORTS + MIM_NETS[1:],
               high=OUT_GLOBALS[::-1] + ["vdd"], reserved=reserved, outside=outside, tracks=tracks.get("out"))
    drive = Half(layout, library, "stage_drive", stage, DRIVE_ROWS, DRIVE_GLOBALS, CROSSING, TIES, outside=outside,
                 tracks=tracks.get("drive"))
    bias = Half(layout, library, "v2i", v2i, V2I_ROWS, DRIVE_GLOBALS)
    out.finish_rows(out.top + 300)
    base = max(drive.top, bias.top) + 300
    drive.finish_rows(base)
    bias.finish_rows(base)
    tile = Stage(layout, library, out, drive)
    bias.route(bias.end + GROUP_GAP)

    return layout, out, drive, bias, tile


def build(out_dir, only_stage):
    out_dir.mkdir(parents=True, exist_ok=True)
    stage = read_subckt(ROOT / "spice/stage.spice", "stage")
    v2i = read_subckt(ROOT / "spice/v2i.spice", "v2i")
    half_of = {name: half for half, rows in (("out", OUT_ROWS), ("drive", DRIVE_ROWS)) for side in rows.values()
               for kind, content in side if kind != "tie" for name in content}
    placed = set(half_of)
    missing = {n for n, d in stage.items() if "cap_mim" not in d["model"]} ^ placed
    if missing:
        raise SystemExit(f"devices not placed exactly once: {sorted(missing)}")
    for name, device in stage.items():
        device["key"] = device_key(device["model"], device["params"], ROW_HEIGHT[half_of.get(name, "out")])
    for device in v2i.values():
        device["key"] = device_key(device["model"], device["params"], ROW_HEIGHT["v2i"])
    keys = {d["key"] for d in list(stage.values()) + list(v2i.values()) if "cap_mim" not in d["key"]}
    for net, across, up in MIM_ARRAYS:
        units = sum(1 for d in stage.values() if "cap_mim" in d["key"] and d["nodes"] == ["c", net])
        if units != across * up:
            raise SystemExit(f"{units} MIM units on {net} in the schematic, {across} x {up} in the plan")
        keys.add(f"cap_mim_m3_1_w3100_l3100_x{across}_y{up}")
    unit = {d["key"] for d in stage.values() if "cap_mim" in d["key"]}
    if unit != {"cap_mim_m3_1_w3100_l3100"}:
        raise SystemExit(f"MIM units other than 3.1 x 3.1 um: {unit}")

    devices_gds = out_dir / "devices.gds"
    make_devices(keys, devices_gds)

    # Nets share channel tracks where their spans lie apart. The columns follow the tracks, so the
    # halves are drawn again from the last packing until no two nets on one track meet.
    layout, out, drive, bias, tile = draw_tile(devices_gds, keys, stage, v2i, {})
    seen = {"out": {}, "drive": {}}
    for attempt in range(8):
        tracks = {"out": pack_tracks(out, seen["out"]), "drive": pack_tracks(drive, seen["drive"])}
        layout, out, drive, bias, tile = draw_tile(devices_gds, keys, stage, v2i, tracks)
        clashes = shared_track_clashes(out) + shared_track_clashes(drive)
        if not clashes:
            break
    else:
        raise SystemExit(f"nets meet on a shared track: {clashes}")

    # the stage's own ports, for checks of the tile alone; the ring's top cell carries its own
    draw = Drawing(layout, tile.cell)
    for net, x in tile.port.items():
        draw.label(net, x, 300, "m3")
    for net, x in tile.tie.items():
        draw.label(net, x, tile.height - 300, "m3")
    draw.label("vdd", tile.columns["vdd"], tile.out_y + out.height + 500, "m4")
    for net in ["b0", "b1", "b2"]:
        draw.label(net, 400, tile.out_y + out.track_y[net], "m2")
    for net in ["vbp", "vbn"]:
        draw.label(net, 400, tile.drive_y - drive.track_y[net], "m2")
    write(layout, tile.cell, out_dir / "stage.gds")
    for layer in ("m2label", "m2pin", "m3label", "m3pin"):
        tile.cell.shapes(layout.layer(*LAYERS[layer])).clear()
    report = {"stage": (tile.width, tile.height)}
    if not only_stage:
        ring = assemble(layout, tile, out, drive, bias)
        write(layout, ring.cell, out_dir / "ring.gds")
        report["ring"] = (ring.width, ring.height)
    for name, (width, height) in report.items():
        print(f"{name}: {width / 1000:.2f} x {height / 1000:.2f} um, {width * height / 1e6:.0f} um2")


def write(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/layout"))
    parser.add_argument("--stage", action="store_true", help="draw the stage tile alone")
    args = parser.parse_args()
    build(Path(args.out).resolve(), args.stage)


if __name__ == "__main__":
    sys.exit(main())
