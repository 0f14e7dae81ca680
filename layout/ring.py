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
    "m2label": (69, 5), "m2pin": (69, 16),
}

# FOLDED ORDER
# Stage k sits in tile position ORDER.index(k), so no ring wire spans more than two tiles.
ORDER = [0, 8, 1, 7, 2, 6, 3, 5, 4]
STARTS_HIGH = {0, 3, 4, 7, 8}  # set tied to rst, rst tied to vss; the others the other way round

# ROW PLANS
# P devices left, n devices right, lvt devices grouped under one lvtn
STAGE_ROW = [
    ("tie", "vdd"),
    ("pmos", ["Mpst", "Mpsw", "Mup1", "Mup2", "Mup3", "Mup4", "Mdp1", "Mdp2", "Mdp3", "Mdp4",
              "Mrp", "Msp", "Mip", "Mkp0", "Mkp1", "Mkp2", "Mtb0", "Mtb1", "Mtb2"]),
    ("tie", "vdd"),
    ("tie", "vss"),
    ("nmos", ["Msb0", "Msb1", "Msb2", "Mkn2", "Mkn1", "Mkn0", "Min", "Msn", "Mrn", "Mdn4", "Mdn3",
              "Mnsw", "Mnst"]),
    ("nlvt", ["Mdn2", "Mdn1", "Mun4", "Mun3", "Mun2", "Mun1"]),
    ("tie", "vss"),
]
V2I_ROW = [
    ("tie", "vdd"),
    ("plvt", ["Mma", "Mda"]),
    ("pmos", ["Mdp"]),
    ("tie", "vdd"),
    ("tie", "vss"),
    ("nmos", ["Mdn", "Mcn", "Mfix", "Mib"]),
    ("nlvt", ["Min"]),
    ("res", ["R"]),
    ("tie", "vss"),
]

GLOBAL_TRACKS = ["vdd", "vss", "vbp", "vbn", "b0", "b1", "b2"]
STAGE_PORTS = ["f", "r", "c", "set", "rst", "vss"]  # nets taken up into the ring zone
MIM_NETS = ["sb2", "sb1", "sb0"]

# RULES (nm)
WMAX = 5000           # finger width limit when folding
STUB = 330            # met3 stub width (via2 enclosure)
STUB_PITCH = 630
TRACK = 280           # met2 track height (via2 enclosure)
TRACK_PITCH = 420
TRACK_GAP = 400       # between two nets sharing a track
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


def fold(width_nm):
    if width_nm <= WMAX:
        return 1, width_nm
    for fingers in range(2, 200):
        if width_nm % (10 * fingers) == 0 and width_nm // fingers <= WMAX:
            return fingers, width_nm // fingers
    raise SystemExit(f"cannot fold w={width_nm} nm")


def device_key(model, params):
    short = model.replace("sky130_fd_pr__", "")
    if short.startswith(("nfet", "pfet")):
        fingers, finger = fold(um(params["w"]))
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
        match = re.search(r"_w(\d+)_l(\d+)_n(\d+)$", key)
        return (f"magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 inst_{key} "
                f"w {int(match[1]) / 1000} l {int(match[2]) / 1000} nx {match[3]}")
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

    def box(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        self.cell.shapes(self.index[layer]).insert(db.Box(x0, y0, x1, y1))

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

    def label(self, net, x, y):
        self.around("m2", x, y, 185, TRACK // 2)
        self.around("m2pin", x, y, 185, TRACK // 2)
        self.cell.shapes(self.index["m2label"]).insert(db.Text(net, db.Trans(x, y)))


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
        if len(self.stripes) < 2 or not self.pads:
            raise SystemExit(f"unexpected geometry in {cell.name}")


# TILE
class Tile:
    def __init__(self, layout, library, name, devices, row):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.draw = Drawing(layout, self.cell)
        self.library = library
        self.devices = devices
        self.stubs = []      # (x, y_from, net)
        self.rail_ends = []
        self.columns = {}    # net -> x of the column that goes up into the ring zone
        self.groups = []
        x = 0
        self.top = 0
        placed = []
        for kind, content in row:
            if kind == "tie":
                x = self.tie(x, content)
                continue
            x += GROUP_GAP if placed else 0
            start = x
            for name in content:
                x = self.place(x, name, kind)
            placed.append((kind, start, x))
        self.width = x + GROUP_GAP
        self.wells(placed)

    # a rail tie: one stub from the power rail up to the net's track
    def tie(self, x, net):
        column = x + STUB_PITCH
        self.draw.via1(column, (RAIL[0] + RAIL[1]) // 2)
        self.draw.via2(column, (RAIL[0] + RAIL[1]) // 2)
        self.stubs.append((column, (RAIL[0] + RAIL[1]) // 2, net))
        self.rail_ends.append((net, column))
        return x + 2 * STUB_PITCH

    def place(self, x, name, kind):
        device = self.devices[name]
        key = device["key"]
        if kind == "res":
            return self.place_resistor(x, name)
        cell = self.library[key]
        geometry = cell.geometry
        drain, gate, source, _ = device["nodes"]
        power = "vdd" if kind.startswith("p") else "vss"
        fingers = len(geometry.stripes) - 1
        if source == power or drain != power:
            bottom_net, top_net = source, drain
        else:
            bottom_net, top_net = drain, source
        on_rail = bottom_net == power
        nets = [("gate", gate), ("top", top_net)] + ([] if on_rail else [("bottom", bottom_net)])
        core_width = geometry.core.width()
        slot = max(core_width + DEVICE_GAP, len(nets) * STUB_PITCH)
        dx = grid(x + (slot - core_width) // 2 - geometry.core.left)
        dy = -geometry.diff.bottom
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(dx, dy)))
        lo, hi = x + SLOT_MARGIN, x + slot - SLOT_MARGIN
        columns = {role: x + STUB_PITCH // 2 + k * STUB_PITCH for k, (role, _) in enumerate(nets)}

        def moved(b):
            return b.moved(dx, dy)

        stripes = [moved(b) for b in geometry.stripes]
        pads = [moved(b) for b in geometry.pads]
        diff_top = geometry.diff.height()

        # gate comb
        if fingers > 1:
            poly = [moved(b) for b in geometry.poly_pads]
            li = [moved(b) for b in geometry.li_pads]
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
        self.stubs.append((columns["gate"], gate_y, gate))

        # bottom stripes down to the bar or the rail
        bottom = stripes[0::2]
        top = stripes[1::2]
        reach = RAIL[1] - 100 if on_rail else BBAR[0]
        for stripe in bottom:
            self.draw.box("m1", stripe.left, reach, stripe.right, stripe.bottom)
        if not on_rail:
            column = columns["bottom"]
            self.draw.box("m1", min(bottom[0].left, column - 170), BBAR[0],
                          max(bottom[-1].right, column + 170), BBAR[1])
            y = (BBAR[0] + BBAR[1]) // 2
            self.draw.via1(column, y)
            self.draw.via2(column, y)
            self.stubs.append((column, y, bottom_net))

        # top stripes on a met2 bar
        y = min(diff_top // 2, diff_top - 210) if diff_top > 420 else diff_top // 2
        y = max(y, 160)
        for stripe in top:
            self.draw.around("via1", stripe.center().x, y, 75, 75)
            self.draw.around("m1", stripe.center().x, y, 130, 160)
        column = columns["top"]
        self.draw.box("m2", max(lo, min(top[0].center().x - 160, column - 185)), y - TRACK // 2,
                      min(hi, max(top[-1].center().x + 160, column + 185)), y + TRACK // 2)
        self.draw.via2(column, y)
        self.stubs.append((column, y, top_net))

        self.top = max(self.top, pad.top + 200)
        return x + slot

    def place_resistor(self, x, name):
        device = self.devices[name]
        cell = self.library[device["key"]]
        pads = sorted(shapes_of(self.layout, cell, "m1"), key=lambda b: b.bottom)
        whole = cell.bbox()
        # lying on its side, bottom pad to the left
        trans = db.Trans(3, False, 0, 0)
        turned = whole.transformed(trans)
        dx = grid(x + DEVICE_GAP // 2 - turned.left)
        dy = grid(200 - turned.bottom)
        placed = db.Trans(3, False, dx, dy)
        self.cell.insert(db.CellInstArray(cell.cell_index(), placed))
        ends = [pad.transformed(placed) for pad in pads]
        nets = device["nodes"][:2]
        for pad, net in zip(ends, nets):
            x_pad, y_pad = grid(pad.center().x), grid(pad.center().y)
            self.draw.via1(x_pad, y_pad)
            self.draw.via2(x_pad, y_pad)
            self.stubs.append((x_pad, y_pad, net))
        self.top = max(self.top, turned.height() + 400)
        return x + turned.width() + DEVICE_GAP

    def wells(self, placed):
        draw = self.draw
        for kind, start, end in placed:
            if kind in ("pmos", "plvt", "nmos", "nlvt"):
                self.implants(kind, start, end)
        # rails and taps, one per supply side
        pside = [(s, e) for k, s, e in placed if k in ("pmos", "plvt")]
        nside = [(s, e) for k, s, e in placed if k in ("nmos", "nlvt", "res")]
        for net, spans in (("vdd", pside), ("vss", nside)):
            if not spans:
                continue
            ends = [c for n, c in self.rail_ends if n == net]
            start = min([spans[0][0]] + [c - 300 for c in ends])
            end = max([spans[-1][1]] + [c + 300 for c in ends])
            draw.box("m1", start, RAIL[0], end, RAIL[1])
            tap_start, tap_end = spans[0][0], spans[-1][1]
            self.tap(net, tap_start, tap_end)
            if net == "vdd":
                draw.box("nwell", tap_start - 400, TAP[0] - 300, tap_end + 400, self.top + 200)

    def implants(self, kind, start, end):
        implant = "psdm" if kind.startswith("p") else "nsdm"
        self.draw.box(implant, start - 200, IMPLANT_SPLIT, end + 200, self.top)
        if kind.endswith("lvt"):
            self.draw.box("lvtn", start - 200, IMPLANT_SPLIT + 200, end + 200, self.top - 100)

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

    def channel(self, base, ports, mim, ring_tracks):
        draw = self.draw
        if base < self.top + 300:
            raise SystemExit(f"{self.cell.name}: channel base below the devices")
        nets = {}
        for x, _, net in self.stubs:
            nets.setdefault(net, []).append(x)
        # free columns for the MIM plates and the ring ports
        taken = sorted(x for x, _, _ in self.stubs)

        def free(after):
            x = max(after, STUB_PITCH // 2 + 300)
            while x < self.width - STUB_PITCH:
                if all(abs(x - t) >= STUB_PITCH for t in taken):
                    taken.append(x)
                    return x
                x += 5
            raise SystemExit(f"{self.cell.name}: no free column after {after}")

        mim_columns = {}
        if mim:
            x = 600
            for net, units in mim:
                mim_columns[net] = (free(x), units)
                x = mim_columns[net][0] + units * 6160 + 1400
            mim_columns["c"] = (free(x + 1500), 0)
            for net, (column, _) in mim_columns.items():
                nets.setdefault(net, []).append(column)
        for net in ports:
            column = free(600)
            self.columns[net] = column
            nets[net].append(column)

        # tracks: globals first at fixed rows, then left-edge packing
        rows = {net: index for index, net in enumerate(GLOBAL_TRACKS)}
        spans = {net: (0, self.width) if net in rows else (min(xs) - 185, max(xs) + 185)
                 for net, xs in nets.items()}
        ends = []
        for net in sorted((n for n in spans if n not in rows), key=lambda n: spans[n][0]):
            for index, end in enumerate(ends):
                if end + TRACK_GAP <= spans[net][0]:
                    ends[index] = spans[net][1]
                    rows[net] = len(GLOBAL_TRACKS) + index
                    break
            else:
                ends.append(spans[net][1])
                rows[net] = len(GLOBAL_TRACKS) + len(ends) - 1
        self.track_y = {net: base + rows[net] * TRACK_PITCH + TRACK // 2 for net in spans}
        self.spans = spans
        count = len(GLOBAL_TRACKS) + len(ends)
        for net, (x0, x1) in spans.items():
            y = self.track_y[net]
            draw.box("m2", x0, y - TRACK // 2, x1, y + TRACK // 2)
        for x, y0, net in self.stubs:
            y = self.track_y[net]
            draw.box("m3", x - STUB // 2, y0 - STUB // 2, x + STUB // 2, y + STUB // 2)
            draw.via2(x, y)

        # ring zone above the channel, then the MIM row
        self.ring_base = base + count * TRACK_PITCH + 200
        self.ring_top = self.ring_base + ring_tracks * TRACK_PITCH
        for net, column in self.columns.items():
            y = self.track_y[net]
            draw.via2(column, y)
            draw.box("m3", column - STUB // 2, y - STUB // 2, column + STUB // 2, self.ring_top)
        self.height = self.ring_top
        if mim:
            self.mim_row(mim_columns)
        self.bottom = TAP[0] - 500

    def mim_row(self, columns):
        draw = self.draw
        bottom = self.ring_top + 1500
        bar = None
        for net, (column, units) in columns.items():
            if net == "c":
                continue
            cell = self.library[f"cap_mim_m3_1_w3100_l3100_n{units}"]
            box = cell.bbox()
            dx = grid(column - 400 - box.left)
            dy = grid(bottom - box.bottom)
            self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(dx, dy)))
            plates = [b.moved(dx, dy) for b in shapes_of(self.layout, cell, "m3")]
            tops = [b.moved(dx, dy) for b in shapes_of(self.layout, cell, "m4") if b.height() < 3000]
            for left, right in zip(plates, plates[1:]):
                draw.box("m3", left.right - 10, left.bottom, right.left + 10, left.top)
            y = self.track_y[net]
            draw.via2(column, y)
            draw.box("m3", column - STUB // 2, y - STUB // 2, column + STUB // 2, bottom + 100)
            for plate in tops:
                draw.box("m4", plate.left, plate.top - 100, plate.right, bottom + box.height() + 500)
            span = (min(p.left for p in tops), max(p.right for p in tops))
            bar = span if bar is None else (min(bar[0], span[0]), max(bar[1], span[1]))
        column = columns["c"][0]
        y_bar = bottom + cell.bbox().height() + 500
        draw.box("m4", bar[0], y_bar, column + 190, y_bar + 600)
        draw.via3(column, y_bar + 300)
        y = self.track_y["c"]
        draw.via2(column, y)
        draw.box("m3", column - STUB // 2, y - STUB // 2, column + STUB // 2, y_bar + 490)
        self.height = y_bar + 600


# TOP
def build(out_dir, only_stage):
    out_dir.mkdir(parents=True, exist_ok=True)
    stage = read_subckt(ROOT / "spice/stage.spice", "stage")
    v2i = read_subckt(ROOT / "spice/v2i.spice", "v2i")
    for devices in (stage, v2i):
        for device in devices.values():
            device["key"] = device_key(device["model"], device["params"])
    keys = {d["key"] for d in list(stage.values()) + list(v2i.values()) if "cap_mim" not in d["key"]}
    mim = []
    for net in MIM_NETS:
        units = sum(1 for d in stage.values() if "cap_mim" in d["key"] and d["nodes"][1] == net)
        mim.append((net, units))
        keys.add(f"cap_mim_m3_1_w3100_l3100_n{units}")
    unit = {d["key"] for d in stage.values() if "cap_mim" in d["key"]}
    if unit != {"cap_mim_m3_1_w3100_l3100"}:
        raise SystemExit(f"MIM units other than 3.1 x 3.1 um: {unit}")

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

    ring_tracks = ring_plan(None)
    tile = Tile(layout, library, "stage", stage, STAGE_ROW)
    bias = Tile(layout, library, "v2i", v2i, V2I_ROW)
    base = max(tile.top, bias.top) + 300
    tile.channel(base, STAGE_PORTS, mim, ring_tracks)
    bias.channel(base, [], None, 0)
    for net in ["f", "r", "c", "set", "rst", "vbp", "vbn", "b0", "b1", "b2", "vdd", "vss"]:
        tile.draw.label(net, 400 if net not in tile.columns else tile.columns[net], tile.track_y[net])
    write(layout, tile.cell, out_dir / "stage.gds")
    report = {"stage": (tile.width, tile.height - tile.bottom)}
    if not only_stage:
        ring = assemble(layout, tile, bias, ring_tracks)
        write(layout, ring.cell, out_dir / "ring.gds")
        report["ring"] = (ring.width, ring.height)
    for name, (width, height) in report.items():
        print(f"{name}: {width / 1000:.2f} x {height / 1000:.2f} um, {width * height / 1e6:.0f} um2")


def write(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)


def ring_plan(tile):
    """Ring wires as spans over tile positions, packed into ring-zone tracks."""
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
        return 2 + max(sum(1 for a, b in spans.values() if a <= p <= b) for p in range(9))
    return nets


def assemble(layout, tile, bias, ring_tracks):
    ring = layout.create_cell("ring")
    draw = Drawing(layout, ring)
    if bias.track_y["vbp"] != tile.track_y["vbp"]:
        raise SystemExit("v2i and stage channels do not line up")
    ring.insert(db.CellInstArray(bias.cell.cell_index(), db.Trans(0, 0)))
    origin = bias.width
    for position in range(9):
        ring.insert(db.CellInstArray(tile.cell.cell_index(), db.Trans(origin + position * tile.width, 0)))
    right = origin + 9 * tile.width

    # ring zone: vss and rst lines across every tile, then the phase wires
    rows = {"vss": 0, "rst": 1}
    y = {net: tile.ring_base + row * TRACK_PITCH + TRACK // 2 for net, row in rows.items()}
    for net in rows:
        draw.box("m2", origin, y[net] - TRACK // 2, right, y[net] + TRACK // 2)
    nets = ring_plan(tile)
    column = lambda position, port: origin + position * tile.width + tile.columns[port]
    spans = {net: (min(column(p, port) for p, port in ends) - 185, max(column(p, port) for p, port in ends) + 185)
             for net, ends in nets.items()}
    ends = []
    for net in sorted(spans, key=lambda n: spans[n][0]):
        for index, end in enumerate(ends):
            if end + TRACK_GAP <= spans[net][0]:
                ends[index] = spans[net][1]
                rows[net] = 2 + index
                break
        else:
            ends.append(spans[net][1])
            rows[net] = 1 + len(ends)
        y[net] = tile.ring_base + rows[net] * TRACK_PITCH + TRACK // 2
        draw.box("m2", spans[net][0], y[net] - TRACK // 2, spans[net][1], y[net] + TRACK // 2)
    if 2 + len(ends) > ring_tracks:
        raise SystemExit("ring zone too small")
    for net, ends_ in nets.items():
        for position, port in ends_:
            draw.via2(column(position, port), y[net])
    for position, stage in enumerate(ORDER):
        draw.via2(column(position, "vss"), y["vss"])
        high = stage in STARTS_HIGH
        draw.via2(column(position, "set"), y["rst" if high else "vss"])
        draw.via2(column(position, "rst"), y["vss" if high else "rst"])

    # ports
    for net in ["vctrl", "ibias"]:
        draw.label(net, bias.spans[net][0] + 185, bias.track_y[net])
    for net in ["b0", "b1", "b2", "vdd", "vss"]:
        draw.label(net, origin + 400, tile.track_y[net])
    draw.label("rst", origin + 400, y["rst"])
    for net in nets:
        draw.label(net, spans[net][0] + 185, y[net])

    class Ring:
        pass
    result = Ring()
    result.cell = ring
    result.width = right + GROUP_GAP
    result.height = tile.height - tile.bottom
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/layout"))
    parser.add_argument("--stage", action="store_true", help="draw the stage tile alone")
    args = parser.parse_args()
    build(Path(args.out), args.stage)


if __name__ == "__main__":
    sys.exit(main())
