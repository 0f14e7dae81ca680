import json

import pytest

from phasering import corners, datasheet

CONFIG = '''include = "signoff/demo.limits.toml"

[[cell]]
name = "ring"
layout = "build/layout/ring.gds"

[[bench]]
name = "ring"
command = "ring"
cell = ["ring", "bias"]

[[bench]]
name = "pump"
command = "pump"
cell = ["bias", "chargepump"]

[[spec]]
name = "pump_balance"
figure = "pump.balance_offset_ps"
min = -10
max = 10
unit = "ps"
'''
LIMITS = '''[[spec]]
name = "f_max"
figure = "ring.f_max_mhz"
min = 800
unit = "MHz"

[[spec]]
name = "decay"
figure = "ring.decay_ns"
max = 100
unit = "ns"

[[spec]]
name = "decay_stretch"
figure = "ring.decay_ns"
max = 50
stretch = true

[[spec]]
name = "power"
figure = "ring.power_mw"
max = 12
corners = ["tt"]
reason = "the specification holds power at the typical corner"
'''
VALUES = '''row,where,value,unit,netlist
f_max,tt,745.59,MHz,schematic
f_max,ff,934.16,MHz,schematic
pump_balance,tt,-2.36,ps,schematic
pump_balance,ss,8.57,ps,schematic
pump_balance,ff,-9.1,ps,schematic
power,tt,10.955,mW,schematic
'''
PENDING = '''# ROWS
demo:spec:f_max               missed on the ring at tt: band 0 runs at 745.59 MHz
demo:spec:decay               not measured at tt and ss: no band reaches 800 MHz
phase-noise                   not built yet
'''
RING_LOG = '''# ring frequency in MHz at tt, drawn ring, extracted
# band    0.50V    0.85V    1.20V
#    0    447.9    610.9    745.6
#    1    406.0    560.4    692.4
# Kvco in MHz/V (and Kvco/f in 1/V) at interval midpoints
#    0    466(0.88)    385(0.57)
#    1    441(0.91)    377(0.60)
f_min_mhz = 249.97
'''


def project(tmp_path, values=VALUES):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "demo.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "demo.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "pending").write_text(PENDING)
    run = tmp_path / "run"
    (run / "spec" / "ring" / "ss").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(values)
    (run / "spec" / "ring" / "ss" / "command.log").write_text("f_max_mhz = 614.69\n")
    return run


def cells(tmp_path, run, stopped=None):
    notes = datasheet.Notes()
    rows = datasheet.row_cells(tmp_path, "demo", run, "1", notes, datasheet.pending_rows(tmp_path), stopped)
    return {row["name"]: (found, states, origin) for row, found, states, origin, _, _ in rows}, notes


def test_known_run_gives_each_cell(tmp_path):
    run = project(tmp_path)
    found, notes = cells(tmp_path, run)
    assert found["f_max"][0] == ["745.59, margin -54.41 [#demo-spec-f-max]_", "(614.69), margin -185.31", "934.16, margin +134.16"]
    assert found["f_max"][1] == ["missed", "printed", "met"]
    assert found["f_max"][2] == "extracted"
    assert found["pump_balance"][0][2] == "-9.1, margin +0.9"
    assert found["pump_balance"][2] == "schematic"
    assert found["power"][0][0] == "10.955, margin +1.045"
    assert found["power"][1] == ["met", "not held", "not held"]
    assert found["decay"][0][0] == "not measured [#demo-spec-decay]_"
    text = notes.rst()
    assert ".. [#demo-spec-decay] demo:spec:decay: not measured at tt and ss: no band reaches 800 MHz" in text
    assert "The specification holds power at the typical corner." in text


def test_stretch_row_takes_the_reason_of_its_figure(tmp_path):
    found, _ = cells(tmp_path, project(tmp_path))
    assert found["decay_stretch"][0][0] == "not measured [#demo-spec-decay]_"


def test_stopped_run_gives_no_figure(tmp_path):
    run = project(tmp_path)
    found, notes = cells(tmp_path, run, "The run stopped before it finished.")
    assert found["f_max"][0] == ["not measured [#demo-stopped]_"] * 3
    assert "The run stopped before it finished." in notes.rst()


JITTER = ("missed at ss, 13.92 ps rms at N = 5 against 10 (estimate by hand, make jitter at commit 7cd1696); "
          "not estimated in CI. The model bench stops before its fit at ss (row f_max).")
POWER = ("not met at tt. No band reaches 800 MHz there, and the whole deck near 800 MHz, out of lock, took "
         "13.58 mW against 12 (make loop). The inlock bench stops at its probe (loop record).")


def test_verdict_by_hand_runs_to_the_sentence_that_names_its_run():
    assert datasheet.verdict_by_hand(JITTER) == (
        "missed", ["ss"], "missed at ss, 13.92 ps rms at N = 5 against 10 (estimate by hand, make jitter at commit "
        "7cd1696); not estimated in CI")
    assert datasheet.verdict_by_hand(POWER) == (
        "not met", ["tt"], "not met at tt. No band reaches 800 MHz there, and the whole deck near 800 MHz, out of lock, "
        "took 13.58 mW against 12 (make loop)")
    assert datasheet.verdict_by_hand("missed at tt and ss, 2.5 ps against 2 (make ring)")[1:] == (
        ["tt", "ss"], "missed at tt and ss, 2.5 ps against 2 (make ring)")
    assert datasheet.verdict_by_hand("missed at ss, tt and ff: 1.5 (a (nested) run). Then more.")[1] == ["ss", "tt", "ff"]


@pytest.mark.parametrize("reason", ["not measured at tt and ss: no band reaches 800 MHz", "missed: -17.74 % (drift bench)",
                                    "missed on the extracted ring: 745.59 MHz (CI)", "measured at ff only (0.306 ps, met)",
                                    "missed at ttx (run)"])
def test_other_reasons_give_no_verdict(reason):
    assert datasheet.verdict_by_hand(reason) is None


@pytest.mark.parametrize("reason", ["missed at ss, 13.92 ps against 10 by hand", "missed at ss, 13.92 (make jitter. more",
                                    "not met at tt, 13.58 mW) against 12 (make loop)"])
def test_verdict_without_its_run_or_with_broken_parentheses_fails(reason):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.verdict_by_hand(reason)


def test_verdict_by_hand_fills_only_the_corners_without_a_figure(tmp_path):
    run = project(tmp_path, VALUES.replace("power,tt,10.955,mW,schematic\n", ""))
    (tmp_path / "signoff" / "pending").write_text(PENDING + f"demo:spec:power {POWER}\ndemo:spec:decay_stretch {JITTER}\n")
    notes = datasheet.Notes()
    rows = datasheet.row_cells(tmp_path, "demo", run, "1", notes, datasheet.pending_rows(tmp_path))
    by_name = {row["name"]: (found, states, lead) for row, found, states, _, _, lead in rows}
    assert by_name["power"][0][0] == "not met, by hand [#demo-spec-power]_"
    assert by_name["power"][1] == ["by hand", "not held", "not held"]
    assert by_name["power"][2].endswith("took 13.58 mW against 12 (make loop)")
    # The stretch row's own pending row judges it at ss only; tt and ff stay unmeasured.
    assert by_name["decay_stretch"][1] == ["not measured", "by hand", "not measured"]
    # A row judged in the run keeps its figures, whatever its pending reason says.
    assert by_name["f_max"][1] == ["missed", "printed", "met"]
    # The list names the rows it is given as the pll configuration's.
    text = datasheet.open_section(rows, [], datasheet.pending_rows(tmp_path)).replace("\n  ", " ")
    assert f"- pll:spec:power: {POWER.split(' The inlock')[0]}\n" in text
    assert "- pll:spec:f_max: missed at tt.\n" in text


def test_spur_bench_names_its_stand_ins():
    row = {"name": "ref_spur", "figure": "spur.ref_spur_dbc"}
    assert datasheet.source(row, {}, {"ring"}) == "extracted, ring and divider fitted"
    assert datasheet.source(row, {}, set()) == "schematic, ring and divider fitted"
    assert datasheet.source({"name": "lock_tt", "figure": "loop.cycles_locked"}, {}, {"ring"}) == "extracted, ring fitted"


@pytest.mark.parametrize("value, distance", [(8.57, 1.43), (-8.57, 1.43), (-2.36, 7.64), (2.36, 7.64), (-11.0, -1.0), (11.0, -1.0)])
def test_margin_takes_the_nearer_bound(value, distance):
    assert datasheet.margin({"name": "balance", "min": -10, "max": 10}, value) == pytest.approx(distance)


@pytest.mark.parametrize("order", [(6.8, 11.02, 5.1), (11.02, 5.1, 6.8)])
def test_samples_give_the_worst_cell_in_either_order(tmp_path, order):
    values = "row,where,value,unit,netlist\n" + "".join(f"decay,tt sample {k},{v},ns,schematic\n" for k, v in enumerate(order))
    found, _ = cells(tmp_path, project(tmp_path, values))
    assert found["decay"][0][0] == "11.02, margin +88.98"


def test_ring_tables_read_frequencies_and_kvco():
    kind, control, frequencies, kvco = datasheet.ring_tables(RING_LOG)
    assert kind == "drawn ring, extracted"
    assert control == [0.5, 0.85, 1.2]
    assert frequencies[1] == [406.0, 560.4, 692.4]
    assert kvco[0] == [(466.0, 0.88), (385.0, 0.57)]


@pytest.mark.parametrize("log", [
    RING_LOG.split("# Kvco")[0],
    RING_LOG.replace("# band    0.50V    0.85V    1.20V\n", ""),
    RING_LOG.replace("#    1    441(0.91)    377(0.60)\n", ""),
])
def test_ring_tables_missing_or_short_fail(log):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.ring_tables(log)


def test_flow_area_and_missing_sections(tmp_path):
    flow = tmp_path / "spec" / "flow" / "tt"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.cell_area(tmp_path)
    flow.mkdir(parents=True)
    (flow / "command.log").write_text("route_violations = 0\nsetup_slack_ns = 0.270\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.cell_area(tmp_path)
    (flow / "command.log").write_text("setup_slack_ns = 0.270\ncell_area_um2 = 15064.4\n")
    assert datasheet.cell_area(tmp_path) == pytest.approx(15064.4)


def test_results_table_and_missing_section(tmp_path):
    (tmp_path / "doc").mkdir()
    text = ("Results\n=======\n\nCharlie model on the extracted ring\n-----------------------------------\n\n"
            "Words.\n\n.. list-table::\n   :header-rows: 1\n\n   * - Corner\n     - Worst (%)\n   * - ss\n     - -41.0\n\n"
            "Next\n----\n\n.. list-table::\n\n   * - other\n")
    (tmp_path / "doc" / "results.rst").write_text(text)
    assert datasheet.results_table(tmp_path, datasheet.CHARLIE_SECTION) == [["Corner", "Worst (%)"], ["ss", "-41.0"]]
    (tmp_path / "doc" / "results.rst").write_text(text.replace("Charlie model on the extracted ring", "Charlie model"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.results_table(tmp_path, datasheet.CHARLIE_SECTION)


def test_report_checks_and_missing_check(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"drc": {"status": "pass", "items": [{"status": "pass", "text": "no violation"}]}}}))
    data = datasheet.report(tmp_path)
    assert datasheet.check_text(data, "drc") == "pass, no violation"
    assert datasheet.check_text(None, "drc") == "not in this run"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.check_text(data, "lvs")


def test_generate_refuses_an_unfinished_run(tmp_path):
    (tmp_path / "pll").mkdir()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.generate(corners.ROOT, tmp_path, "a run")


def test_every_port_of_the_sources_is_described():
    analog = datasheet.analog_port_rows(corners.ROOT)
    assert ("lane_en0 to lane_en3", "in", "reference, fb on loss of reference", "Lane enable. A disabled lane parks low.") in analog
    assert [row[0] for row in analog][-2:] == ["vdd", "vss"]
    logic = dict((row[0], row[1]) for row in datasheet.logic_port_rows(corners.ROOT))
    assert logic["reg_write_data[7:0]"] == "in" and logic["lane_step[3:0]"] == "out" and logic["lock"] == "out"


def test_a_port_without_a_description_fails(monkeypatch):
    monkeypatch.delitem(datasheet.ANALOG_PORTS, "lockwin")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.analog_port_rows(corners.ROOT)
    monkeypatch.setitem(datasheet.LOGIC_PORTS, "spare", ("reference", "Not a port."))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.logic_port_rows(corners.ROOT)


def test_registers_from_the_rtl():
    found = {name: (address, {field: (bits, reset) for bits, field, reset in fields})
             for address, name, fields in datasheet.registers(corners.ROOT)}
    assert found["CONTROL"] == (0, {"reserved": ("7", "0"), "override_band": ("6:4", 0), "override": ("3", 0),
                                    "n_code": ("2:1", 3), "enable": ("0", 0)})
    assert found["TARGETS_HIGH"][1]["lane 3 target"] == ("7:4", 0)
    assert found["TARGETS_LOW"][1]["lane 0 target"] == ("3:0", 0)
    assert found["STATUS"][1]["band"][0] == "7:5" and found["STATUS"][1]["lol"][0] == "2" and found["STATUS"][1]["lock"][0] == "0"


def test_a_register_field_that_cannot_be_read_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    for name in ("ctrl_registers.sv", "pll_ctrl.sv"):
        (tmp_path / "rtl" / name).write_text((corners.ROOT / "rtl" / name).read_text())
    path = tmp_path / "rtl" / "ctrl_registers.sv"
    path.write_text(path.read_text().replace("{1'b0, override_band, override, n_code, enable}", "{override_band, override, n_code, enable}"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.registers(tmp_path)
