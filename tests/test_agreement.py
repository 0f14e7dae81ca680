import numpy
import pytest

from phasering import agreement
from phasering.benches import blocks
from phasering.measure import MeasureError

PERIOD = 10e-9


# PHASE ERROR PER CYCLE

def test_cycle_errors_known_decay():
    ref = 5e-9 + PERIOD * numpy.arange(12)
    error = 500e-12 * 0.8 ** numpy.arange(12)
    fb = numpy.concatenate(([ref[0] - PERIOD + 1e-9], ref + error))
    assert agreement.cycle_errors(ref, fb, PERIOD, 12) == pytest.approx(error, abs=1e-15)


def test_cycle_errors_sign_follows_late_fb():
    ref = PERIOD * numpy.arange(1, 6)
    assert agreement.cycle_errors(ref, ref + 300e-12, PERIOD, 5) == pytest.approx(numpy.full(5, 300e-12))
    assert agreement.cycle_errors(ref, ref - 300e-12, PERIOD, 5) == pytest.approx(numpy.full(5, -300e-12))


def test_cycle_errors_keep_their_cycle_past_half_a_period():
    ref = PERIOD * numpy.arange(1, 9)
    error = numpy.array([1, 3, 5, 6.5, 7, 6, 4, 2]) * 1e-9
    assert agreement.cycle_errors(ref, ref + error, PERIOD, 8) == pytest.approx(error, abs=1e-15)


def test_cycle_errors_too_few_edges_fail():
    ref = PERIOD * numpy.arange(1, 6)
    with pytest.raises(MeasureError):
        agreement.cycle_errors(ref, ref[:4] + 100e-12, PERIOD, 5)
    with pytest.raises(MeasureError):
        agreement.cycle_errors(ref[:4], ref + 100e-12, PERIOD, 5)


def test_cycle_errors_missing_or_garbled_input_fails():
    ref = PERIOD * numpy.arange(1, 6)
    with pytest.raises(MeasureError):
        agreement.cycle_errors([], ref, PERIOD, 1)
    with pytest.raises(MeasureError):
        agreement.cycle_errors(ref, ref[::-1], PERIOD, 3)
    with pytest.raises(MeasureError):
        agreement.cycle_errors(ref, ref + 0.6 * PERIOD, PERIOD, 3)
    with pytest.raises(MeasureError):
        agreement.cycle_errors(ref, ref, PERIOD, 0)


def test_half_difference_cancels_shared_drift_and_offset():
    cycles = numpy.arange(10)
    response = 300e-12 * 0.7 ** cycles
    shared = -25e-12 * cycles - 40e-12
    assert agreement.half_difference(response + shared, -response + shared) == pytest.approx(response, abs=1e-16)
    assert agreement.half_difference(-response + shared, response + shared) == pytest.approx(-response, abs=1e-16)


def test_half_difference_mismatched_or_empty_fails():
    with pytest.raises(MeasureError):
        agreement.half_difference([1e-12, 2e-12], [1e-12])
    with pytest.raises(MeasureError):
        agreement.half_difference([], [])


# MODEL ERROR

def test_model_error_known_answer():
    run = numpy.array([500, 420, 300, 180, 90]) * 1e-12
    model = numpy.array([500, 400, 310, 180, 100]) * 1e-12
    assert agreement.model_error_pct(model, run, 500e-12) == pytest.approx(4.0)
    assert agreement.model_error_pct(model, run, -500e-12) == pytest.approx(4.0)


def test_model_error_catches_twice_the_response_and_its_sign():
    run = 500e-12 * 0.9 ** numpy.arange(20)
    assert agreement.model_error_pct(2 * run, run, 500e-12) == pytest.approx(100)
    assert agreement.model_error_pct(-run, run, 500e-12) == pytest.approx(200)


def test_model_error_worst_cycle_in_either_order():
    run = numpy.zeros(6)
    early = numpy.array([30, 5, 0, 0, 0, 0]) * 1e-12
    assert agreement.model_error_pct(early, run, 100e-12) == pytest.approx(30)
    assert agreement.model_error_pct(early[::-1], run, 100e-12) == pytest.approx(30)
    assert agreement.model_error_pct(run, early[::-1], 100e-12) == pytest.approx(30)


def test_model_error_missing_or_mismatched_input_fails():
    run = 500e-12 * 0.9 ** numpy.arange(20)
    with pytest.raises(MeasureError):
        agreement.model_error_pct(run[:19], run, 500e-12)
    with pytest.raises(MeasureError):
        agreement.model_error_pct([], [], 500e-12)
    with pytest.raises(MeasureError):
        agreement.model_error_pct(run, run, 0)
    with pytest.raises(MeasureError):
        agreement.model_error_pct(numpy.append(run[:19], numpy.nan), run, 500e-12)


# LOOP FILTER

FREQUENCY = numpy.logspace(4, 9, 26)


def test_filter_values_known_network():
    admittance = agreement.filter_admittance(FREQUENCY, 7.3e3, 60e-12, 2e-12)
    assert agreement.filter_values(FREQUENCY, admittance) == pytest.approx((7.3e3, 60e-12, 2e-12), rel=1e-4)


def test_filter_values_tell_the_capacitors_apart():
    admittance = agreement.filter_admittance(FREQUENCY, 14.6e3, 30e-12, 4e-12)
    assert agreement.filter_values(FREQUENCY, admittance) == pytest.approx((14.6e3, 30e-12, 4e-12), rel=1e-4)


def test_filter_values_garbled_input_fails():
    admittance = agreement.filter_admittance(FREQUENCY, 7.3e3, 60e-12, 2e-12)
    with pytest.raises(MeasureError):
        agreement.filter_values(FREQUENCY, admittance[:-1])
    with pytest.raises(MeasureError):
        agreement.filter_values([], [])
    with pytest.raises(MeasureError):
        agreement.filter_values(FREQUENCY, numpy.conj(admittance))
    with pytest.raises(MeasureError):
        agreement.filter_values(FREQUENCY, numpy.full(len(FREQUENCY), 1e-4 + 0j) + 2j * numpy.pi * FREQUENCY * 1e-12)


# PUMP AND DETECTOR

def test_current_table_and_its_sign():
    vctrl = [0.5, 0.85, 1.2]
    assert agreement.current_table(vctrl, [31e-6, 30e-6, 28e-6], "up") == [[0.5, 31e-6], [0.85, 30e-6], [1.2, 28e-6]]
    with pytest.raises(MeasureError):
        agreement.current_table(vctrl, [-31e-6, -30e-6, -28e-6], "down")
    with pytest.raises(MeasureError):
        agreement.current_table(vctrl, [31e-6, 30e-6], "up")


def square(time, starts, width, vdd=1.8, edge=100e-12):
    value = numpy.zeros_like(time)
    for start in starts:
        value += numpy.clip((time - start) / edge, 0, 1) - numpy.clip((time - start - width) / edge, 0, 1)
    return vdd * value


def test_pulse_widths_known_answer():
    time = numpy.linspace(0, 30e-9, 30001)
    widths = agreement.pulse_widths(time, square(time, [5e-9, 15e-9, 25e-9], 250e-12), 0.9)
    assert widths == pytest.approx(numpy.full(3, 250e-12), abs=1e-13)


def test_pulse_widths_ignore_a_pulse_cut_by_the_run_end():
    time = numpy.linspace(0, 20e-9, 20001)
    widths = agreement.pulse_widths(time, square(time, [5e-9, 19.9e-9], 500e-12), 0.9)
    assert widths == pytest.approx([500e-12], abs=1e-13)


def test_pulse_widths_without_a_pulse_fail():
    time = numpy.linspace(0, 20e-9, 201)
    with pytest.raises(MeasureError):
        agreement.pulse_widths(time, numpy.zeros_like(time), 0.9)


def test_charge_known_answer():
    time = numpy.linspace(0, 20e-9, 2001)
    current = square(time, [5e-9, 15e-9], 300e-12, vdd=30e-6, edge=1e-11)
    assert agreement.charge(time, current, 0, 10e-9) == pytest.approx(30e-6 * 300e-12, rel=1e-3)
    assert agreement.charge(time, -current, 10e-9, 20e-9) == pytest.approx(-30e-6 * 300e-12, rel=1e-3)


def test_charge_window_outside_the_run_fails():
    time = numpy.linspace(0, 20e-9, 201)
    with pytest.raises(MeasureError):
        agreement.charge(time, numpy.zeros_like(time), 10e-9, 30e-9)
    with pytest.raises(MeasureError):
        agreement.charge(time, numpy.zeros(200), 0, 10e-9)


def test_balance_offset_known_line():
    skews = [-100e-12, 0.0, 100e-12]
    charges = [(skew + 40e-12) * 30e-6 for skew in skews]
    assert agreement.balance_offset(skews, charges) == pytest.approx(-40e-12)
    charges = [(skew - 60e-12) * 30e-6 for skew in skews]
    assert agreement.balance_offset(skews, charges) == pytest.approx(60e-12)


def test_balance_offset_swapped_pump_or_no_bracket_fails():
    skews = [-100e-12, 0.0, 100e-12]
    with pytest.raises(MeasureError):
        agreement.balance_offset(skews, [(skew + 40e-12) * -30e-6 for skew in skews])
    with pytest.raises(MeasureError):
        agreement.balance_offset(skews, [(skew + 150e-12) * 30e-6 for skew in skews])
    with pytest.raises(MeasureError):
        agreement.balance_offset(skews, [(skew - 150e-12) * 30e-6 for skew in skews])
    with pytest.raises(MeasureError):
        agreement.balance_offset(skews, [1e-15, 2e-15])
    with pytest.raises(MeasureError):
        agreement.balance_offset(skews[::-1], [-1e-15, 1e-15, 2e-15])


def test_edge_delays_known_answer():
    cause = 5e-9 + PERIOD * numpy.arange(3)
    assert agreement.edge_delays(cause, cause + 120e-12) == pytest.approx(numpy.full(3, 120e-12))
    assert agreement.edge_delays(cause, numpy.append(1e-9, cause + 80e-12)) == pytest.approx(numpy.full(3, 80e-12))


def test_edge_delays_without_a_following_edge_fail():
    with pytest.raises(MeasureError):
        agreement.edge_delays([5e-9], [1e-9, 2e-9])
    with pytest.raises(MeasureError):
        agreement.edge_delays([], [1e-9])


# BENCH FIGURES FOR THE MODEL

def write_table(path, columns):
    names = list(columns)
    rows = numpy.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def block_tables(folder, up_sign=1, skews=blocks.BALANCE_SKEWS):
    sweep = numpy.arange(0.4, 1.31, 0.05)
    write_table(folder / "pump_up.txt", {"v-sweep": sweep, "i(vout_steer)": up_sign * (31e-6 - 2e-6 * sweep)})
    write_table(folder / "pump_down.txt", {"v-sweep": sweep, "i(vout_steer)": -(29e-6 + 2e-6 * sweep)})
    admittance = agreement.filter_admittance(FREQUENCY, 7.3e3, 60e-12, 2e-12)
    write_table(folder / "filter.txt", {"frequency": FREQUENCY, "admittance_real": admittance.real,
                                        "admittance_imag": admittance.imag})
    # Up and down pulses of 30 uA, the loop balanced with fb 40 ps early.
    time = numpy.linspace(0, 35e-9, 35001)
    starts = 5e-9 + PERIOD * numpy.arange(3)
    for index, skew in enumerate(skews):
        up = square(time, starts + 270e-12, 240e-12 + skew + 40e-12)
        dn = square(time, starts + 270e-12, 240e-12)
        write_table(folder / f"detector{index}.txt", {"time": time, "v(ref)": square(time, starts, 5e-9), "v(up)": up,
                                                      "v(dn)": dn, "i(vout_detect)": (up - dn) / 1.8 * 30e-6})


def test_block_figures_known_tables(tmp_path):
    block_tables(tmp_path)
    figures, charges = blocks.block_figures(tmp_path, 1.8)
    assert agreement.balance_offset(blocks.BALANCE_SKEWS, charges) == pytest.approx(-40e-12, abs=0.5e-12)
    assert figures["icp_up"][0] == pytest.approx([0.4, 30.2e-6])
    assert figures["icp_dn"][-1] == pytest.approx([1.3, 31.6e-6])
    assert (figures["r_ohm"], figures["c1_f"], figures["c2_f"]) == pytest.approx((7.3e3, 60e-12, 2e-12), rel=1e-4)
    assert figures["pfd_reset_s"] == pytest.approx(260e-12, abs=1e-12)
    assert figures["pfd_delay_s"] == pytest.approx(270e-12, abs=1e-12)


def test_block_figures_swapped_pump_sign_or_missing_table_fails(tmp_path):
    from phasering import waves
    block_tables(tmp_path, up_sign=-1)
    with pytest.raises(MeasureError):
        blocks.block_figures(tmp_path, 1.8)
    block_tables(tmp_path)
    (tmp_path / "detector1.txt").write_text("time v(ref)\n")
    with pytest.raises(waves.WaveError):
        blocks.block_figures(tmp_path, 1.8)
    block_tables(tmp_path)
    (tmp_path / f"detector{len(blocks.BALANCE_SKEWS) - 1}.txt").unlink()
    with pytest.raises(waves.WaveError):
        blocks.block_figures(tmp_path, 1.8)


def test_loop_fit_keeps_the_measured_band_and_scales_the_others():
    curve = [[0.4, 500e6], [0.85, 760e6], [1.3, 1000e6]]
    at_vmid = numpy.array([900e6, 760e6, 700e6, 650e6, 600e6, 550e6, 500e6, 450e6])
    figures = {"icp_up": [[0.4, 30e-6], [1.3, 30e-6]], "icp_dn": [[0.4, 30e-6], [1.3, 30e-6]], "r_ohm": 7.3e3,
               "c1_f": 60e-12, "c2_f": 2e-12, "pfd_reset_s": 240e-12, "pfd_delay_s": 270e-12}
    fit = blocks.loop_fit("tt", {"vmid": 0.85, "vlo": 0.55, "vhi": 1.15}, 1, curve, at_vmid, figures, 300e-12, "test values")
    assert fit.bands[1] == curve
    assert fit.bands[0][1] == pytest.approx([0.85, 900e6])
    assert fit.bands[7][2] == pytest.approx([1.3, 1000e6 * 450 / 760])
    assert fit.divider_delay_s == 300e-12


def test_block_figures_from_the_aligned_run_alone(tmp_path):
    block_tables(tmp_path, skews=(0.0,))
    figures, charges = blocks.block_figures(tmp_path, 1.8, skews=(0.0,))
    assert len(charges) == 1 and charges[0] > 0
    assert figures["pfd_reset_s"] == pytest.approx(260e-12, abs=1e-12)
    assert figures["pfd_delay_s"] == pytest.approx(270e-12, abs=1e-12)
    with pytest.raises(MeasureError):
        blocks.block_figures(tmp_path, 1.8, skews=(100e-12,))


def test_blocks_need_the_aligned_case(tmp_path):
    with pytest.raises(ValueError):
        blocks.run_blocks(tmp_path, "tt", 0.85, skews=(-100e-12, 100e-12))


# START OF THE SETTLING RUN

def test_start_preset_follows_the_sequencer():
    target = 800e6
    assert blocks.start_preset(3, 700e6, 900e6, target) == "mid"
    assert blocks.start_preset(0, 817e6, 1080e6, target) == "mid"
    assert blocks.start_preset(0, 721e6, 882e6, target) == "high"
    assert blocks.start_preset(7, 900e6, 810e6, target) == "low"
    assert blocks.start_preset(7, 810e6, 900e6, target) == "mid"


def test_start_preset_without_recount_closes_from_vmid():
    # An end band on the near side of the target at vmid is not recounted, whatever its end level gives.
    assert blocks.start_preset(0, 820e6, 801e6, 800e6) == "mid"
    assert blocks.start_preset(7, 780e6, 799e6, 800e6) == "mid"
    assert blocks.start_preset(0, 780e6, 799e6, 800e6) == "high"
    assert blocks.start_preset(7, 820e6, 801e6, 800e6) == "low"


def test_start_preset_tie_closes_from_vmid():
    assert blocks.start_preset(0, 750e6, 850e6, 800e6) == "mid"
    assert blocks.start_preset(0, 850e6, 750e6, 800e6) == "mid"


def test_start_preset_bad_inputs_fail():
    with pytest.raises(ValueError):
        blocks.start_preset(8, 800e6, 800e6, 800e6)
    with pytest.raises(ValueError):
        blocks.start_preset(0, 0.0, 800e6, 800e6)
    with pytest.raises(ValueError):
        blocks.start_preset(0, float("nan"), 800e6, 800e6)


def test_preset_bits_match_the_pump_codes():
    assert blocks.preset_bits("mid") == (1, 0)
    assert blocks.preset_bits("low") == (0, 1)
    assert blocks.preset_bits("high") == (1, 1)
