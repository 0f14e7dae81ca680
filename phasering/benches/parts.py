"""Deck pieces that several benches share."""

from .. import corners, spice

PHASES = 9
LEAVES_RING = ["ring", "bias", "buffer"]
RING_PORTS = "vctrl b0 b1 b2 rst ibias p0 p1 p2 p3 p4 p5 p6 p7 p8 vdd vss"
V2I_LOAD = "sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16"  # the V2I's Mib


def supplies(name):
    """Supply, and the logic levels of a corner, as numbers for alter lines."""
    values = corners.corner(name)
    return values["vdd"]


def drive(name, node, level):
    """A static input through 100 Ohm."""
    return [f"V{name} {node}_drive 0 dc {level:g}", f"R{name} {node}_drive {node} 100"]


def control_lines(*names):
    return [".option method=trap", ".control", "set wr_singlescale", "set wr_vecnames", *names, "quit", ".endc"]


def band_bits(band):
    if not 0 <= band <= 7:
        raise ValueError(f"band {band} is outside 0 to 7")
    return [(band >> bit) & 1 for bit in range(3)]


def bias_lines():
    """The bias block, its unused outputs loaded by receiver diodes as in the PLL."""
    return "\n".join([
        "Xbias vdd ibias_cp ibias_amp ibias_v2i vmid vlo vhi vdd 0 bias",
        "Xcp_load ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "Xamp_load ibias_amp ibias_amp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    ])


def ring_wired(drawn):
    """The ring as the PLL holds it. The schematic ring carries the wire estimate, and a drawn ring
    carries its extracted wiring alone, so that no wiring is counted twice."""
    lines = [f".subckt ring_wired {RING_PORTS}", f"Xring {RING_PORTS} ring"]
    if not drawn:
        lines.append(f"Xwires {' '.join(f'p{(2 * k) % PHASES}' for k in range(PHASES))} vss wires_ring")
    return "\n".join(lines + [".ends ring_wired"])


def ring_kind():
    """How the ring under the bench is built, for the bench's printed labels."""
    return "drawn ring, extracted" if spice.ring_drawn(LEAVES_RING) else "schematic with estimated wire loads"


def ring_lines(band_nodes=("b0", "b1", "b2")):
    """The ring with its wiring, its nine phase buffers and the phase bus wire load."""
    phases = " ".join(f"p{k}" for k in range(PHASES))
    lines = [f"Xring vctrl {' '.join(band_nodes)} rst ibias_v2i {phases} vdd 0 ring_wired"]
    lines += [f"Xbuffer{k} p{k} q{k} vdd 0 buffer" for k in range(PHASES)]
    lines += [f"Xbus {' '.join(f'q{k}' for k in range(PHASES))} 0 wires_phase"]
    lines += [f"Xclock_load{k} q{k} vdd 0 pll_clock_dummy" for k in range(PHASES)]
    return "\n".join(lines)


def twin_lines(vdd, band, vctrl, names=("reference", "kicked")):
    """Two identical rings with their bias, buffers and loads, sharing supply, band bits and reset.

    Both are solved on the same time steps, so their difference after a kick into one of them is
    free of the time-step noise that two separate runs would leave."""
    phases = " ".join(f"p{k}" for k in range(PHASES))
    lines = [".subckt ring_copy vctrl b0 b1 b2 rst vdd " + phases, bias_lines(), ring_lines(), ".ends ring_copy",
             f"Vdd vdd 0 dc {vdd:g}", f"Vctrl vctrl 0 dc {vctrl:.6g}", control_sources(vdd, band)]
    for name in names:
        lines.append(f"X{name} vctrl b0 b1 b2 rst vdd " + " ".join(f"{name}_p{k}" for k in range(PHASES)) + " ring_copy")
    return lines


def control_sources(vdd, band):
    """Band bits and the ring reset, driven through 100 Ohm like every bench input."""
    lines = []
    for bit, level in enumerate(band_bits(band)):
        lines += [f"Vb{bit} b{bit}_drive 0 dc {level * vdd:g}", f"Rb{bit} b{bit}_drive b{bit} 100"]
    lines += [f"Vrst rst_drive 0 pwl(0 {vdd:g} 0.5n {vdd:g} 0.6n 0)", "Rrst rst_drive rst 100"]
    return "\n".join(lines)


def deck(title, corner, leaves, upper, body, vdd=None, temp=None):
    where = corner + "".join(f" {value:g} {unit}" for value, unit in ((vdd, "V"), (temp, "C")) if value is not None)
    ring = [ring_wired(spice.ring_drawn(leaves))] if "ring" in leaves else []
    return "\n".join([f"* {title} at {where}", corners.header(corner, vdd, temp), spice.netlist(leaves), spice.upper(*upper), *ring,
                      body, ".end", ""])


def lane_loads(name, copies):
    """A subcircuit NAME (phase vdd vss) with what one phase line drives in COPIES lane selectors.

    signoff's netlist holds the selector's own hierarchy only, so selector_phase_load is defined
    here from the schematic, nested so that it does not clash with the schematic itself."""
    return "\n".join([f".subckt {name} phase vdd vss", spice.subckt("selector", "selector_phase_load")]
                     + [f"Xlane{copy} phase vdd vss selector_phase_load" for copy in range(copies)] + [f".ends {name}"])
