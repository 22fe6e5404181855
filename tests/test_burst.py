"""Tests of the burst figures on synthetic tables."""

import numpy as np
import pytest

from tavio import burst
from tavio.waveform import WaveformError, read_table

import synthetic


@pytest.fixture(scope="module")
def known():
    table, expected = synthetic.burst()
    return burst.measure(table, synthetic.VDD), expected


def test_startup_counts_from_the_enable(known):
    measured, expected = known
    assert measured.startup_cycles == pytest.approx(expected["startup_cycles"], abs=0.01)


def test_efficiency_includes_the_recharge_and_nothing_before_start(known):
    measured, expected = known
    assert measured.eff_pct == pytest.approx(expected["eff_pct"], rel=0.003)


def test_vdd_energy_in_the_window(known):
    measured, expected = known
    assert measured.e_vdd == pytest.approx(expected["e_vdd"], rel=0.003)


def test_window_ends_after_the_ringdown(known):
    measured, expected = known
    assert measured.t_end == pytest.approx(expected["t_end"], abs=synthetic.PERIOD / 2)


def test_amplitude_at_the_end(known):
    measured, expected = known
    assert measured.amp_end_pct == pytest.approx(expected["amp_end_pct"], abs=0.5)
    assert measured.peak_v == pytest.approx(synthetic.A0, rel=0.005)


def test_carrier(known):
    measured, expected = known
    assert measured.f_hz / 1e6 == pytest.approx(expected["f_mhz"], rel=0.001)


def test_injection_error_sign_per_diagonal(known):
    measured, expected = known
    assert burst.median_ns(measured.inj_a) == pytest.approx(expected["inj_err_a_ns"], abs=0.02)
    assert burst.median_ns(measured.inj_b) == pytest.approx(expected["inj_err_b_ns"], abs=0.02)


def test_pulse_widths_per_diagonal(known):
    measured, _ = known
    assert burst.median_ns(measured.width_a) == pytest.approx(synthetic.WIDTH_A * 1e9, abs=0.02)
    assert burst.median_ns(measured.width_b) == pytest.approx(synthetic.WIDTH_B * 1e9, abs=0.02)


def test_clean_burst_has_no_extra_pulse_and_no_open_loop_pulse(known):
    measured, _ = known
    assert measured.extra_pulses == 0
    assert len(measured.inj_open) == 0
    assert measured.rail_below_v == 0
    assert measured.rail_above_v == pytest.approx(1.8 + synthetic.A0 / 2 - synthetic.V_DECAP, abs=1e-3)


@pytest.mark.parametrize("gate, repeats", [("gna", 1), ("gnb", 1), ("gna", 2), ("gnb", 3)])
def test_chatter_counts_each_extra_pulse(gate, repeats):
    table, _ = synthetic.burst()
    time = table["time"]
    first = synthetic.T_START + 5 * synthetic.PERIOD + (0 if gate == "gna" else synthetic.PERIOD / 2)
    for repeat in range(repeats):
        table[gate] = table[gate] + synthetic.VDD * synthetic.pulse(time, first + (repeat + 1) * 1.1e-9, 0.3e-9)
    assert burst.measure(table, synthetic.VDD).extra_pulses == repeats


def test_open_loop_pulse_is_scored_apart():
    table, _ = synthetic.burst()
    table["gna"] = table["gna"] + synthetic.VDD * synthetic.pulse(table["time"], synthetic.T_START + 0.3e-9, 0.6e-9)
    measured = burst.measure(table, synthetic.VDD)
    assert len(measured.inj_open) == 1
    assert measured.inj_open[0] * 1e9 == pytest.approx(0.3, abs=0.03)
    assert measured.inj_err_worst_ns == pytest.approx(synthetic.ERROR_A * 1e9, abs=0.02)
    assert measured.extra_pulses == 0


@pytest.mark.parametrize("high, low, below, above", [
    ("coilp", "coiln", 0.25, 0.4), ("coiln", "coilp", 0.25, 0.4),
    ("coilp", "coiln", 0.4, 0.25), ("coiln", "coilp", 0.4, 0.25)])
def test_rail_excursion_of_either_terminal(high, low, below, above):
    table, _ = synthetic.burst()
    time = table["time"]
    spike = synthetic.pulse(time, 300e-9, 0.2e-9, 1e-12)
    table[high] = np.where(spike > 0.5, table["vdec"] + above, table[high])
    spike = synthetic.pulse(time, 400e-9, 0.2e-9, 1e-12)
    table[low] = np.where(spike > 0.5, -below, table[low])
    measured = burst.measure(table, synthetic.VDD)
    assert measured.rail_above_v == pytest.approx(above, abs=1e-6)
    assert measured.rail_below_v == pytest.approx(below, abs=1e-6)
    assert measured.rail_excursion_v == pytest.approx(max(below, above), abs=1e-6)


def test_swapped_gates_show_half_a_period_of_error():
    table, _ = synthetic.burst(swap_gates=True)
    measured = burst.measure(table, synthetic.VDD)
    assert abs(burst.median_ns(measured.inj_a)) > 0.4 * synthetic.PERIOD * 1e9
    assert abs(burst.median_ns(measured.inj_b)) > 0.4 * synthetic.PERIOD * 1e9


@pytest.mark.parametrize("errors, picked", [((0.5e-9, -0.6e-9), -0.6), ((-0.6e-9, 0.5e-9), -0.6),
                                             ((0.6e-9, -0.5e-9), 0.6), ((-0.5e-9, 0.6e-9), 0.6)])
def test_worst_injection_error_in_both_orders(errors, picked):
    table, _ = synthetic.burst(extra_errors=errors)
    assert burst.measure(table, synthetic.VDD).inj_err_worst_ns == pytest.approx(picked, abs=0.02)


@pytest.mark.parametrize("values, picked", [([1.0, -2.0], -2.0), ([-2.0, 1.0], -2.0), ([2.0, -1.0], 2.0), ([-1.0, 2.0], 2.0)])
def test_worst(values, picked):
    assert burst.worst(values) == picked


def test_report_and_main(tmp_path, known):
    table, _ = synthetic.burst()
    synthetic.write(table, tmp_path / "burst.txt")
    assert burst.main([str(tmp_path)]) == 0
    lines = burst.report(known[0]).split("\n")
    assert lines[0].startswith("startup_cycles = ")
    assert all(" = " in line for line in lines)


def test_short_run_fails():
    table, _ = synthetic.burst(stop=900e-9)
    with pytest.raises(WaveformError, match="ring-down"):
        burst.measure(table, synthetic.VDD)


def test_no_start_fails():
    table, _ = synthetic.burst()
    table["start"] = np.zeros_like(table["time"])
    with pytest.raises(WaveformError, match="START"):
        burst.measure(table, synthetic.VDD)


def test_reversed_decap_current_fails():
    table, _ = synthetic.burst()
    table["idec"] = -table["idec"]
    table["ilim"] = -table["ilim"]
    with pytest.raises(WaveformError, match="no energy"):
        burst.measure(table, synthetic.VDD)


def test_missing_file_fails(tmp_path):
    assert burst.main([str(tmp_path)]) == 1


def test_main_needs_the_logic_supply(tmp_path, monkeypatch):
    table, _ = synthetic.burst()
    synthetic.write(table, tmp_path / "burst.txt")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert burst.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("column", ["gnb", "connect"])
def test_missing_column_fails(tmp_path, column):
    table, _ = synthetic.burst(stop=100e-9)
    del table[column]
    synthetic.write(table, tmp_path / "burst.txt")
    with pytest.raises(WaveformError, match=f"no column {column}"):
        read_table(tmp_path / "burst.txt", burst.COLUMNS)
    assert burst.main([str(tmp_path)]) == 1


@pytest.mark.parametrize("damage", ["word", "short", "header", "nan", "empty", "backwards"])
def test_garbled_table_fails(tmp_path, damage):
    table, _ = synthetic.burst(stop=100e-9)
    path = synthetic.write(table, tmp_path / "burst.txt")
    lines = path.read_text().split("\n")
    if damage == "word":
        lines[5] = lines[5].replace(lines[5].split()[3], "x1.2e-3")
    elif damage == "short":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif damage == "header":
        lines[0] = lines[0].replace("time", "t")
    elif damage == "nan":
        lines[5] = lines[5].replace(lines[5].split()[3], "nan")
    elif damage == "backwards":
        lines[5], lines[6] = lines[6], lines[5]
    else:
        lines = lines[:2]
    path.write_text("\n".join(lines))
    with pytest.raises(WaveformError):
        read_table(path, burst.COLUMNS)


def test_ringing_near_zero_makes_no_half_cycle():
    table, expected = synthetic.burst()
    time = table["time"]
    since_zero = (time - synthetic.T_START - synthetic.PERIOD / 4) % (synthetic.PERIOD / 2)
    ringing = 1.2 * np.sin(2 * np.pi * 3e9 * since_zero) * np.exp(-since_zero / 0.3e-9)
    ringing = np.where((time > synthetic.T_START) & (time < synthetic.T_FALL), ringing, 0.0)
    table["coilp"] = table["coilp"] + ringing / 2
    table["coiln"] = table["coiln"] - ringing / 2
    measured = burst.measure(table, synthetic.VDD)
    assert measured.f_hz / 1e6 == pytest.approx(expected["f_mhz"], rel=0.002)
    assert measured.eff_pct == pytest.approx(expected["eff_pct"], rel=0.003)


def test_dead_tank_still_gives_an_efficiency():
    table, _ = synthetic.burst()
    time = table["time"]
    quiet = time > synthetic.T_START + 3 * synthetic.PERIOD
    table["coilp"] = np.where(quiet, 1.8, table["coilp"])
    table["coiln"] = np.where(quiet, 1.8, table["coiln"])
    table["iloss"] = np.where(quiet, 0.0, table["iloss"])
    table["gna"] = np.zeros_like(time)
    table["gnb"] = np.zeros_like(time)
    measured = burst.measure(table, synthetic.VDD)
    assert measured.amp_end_pct < 1
    assert measured.eff_pct < 5
    assert measured.t_end == pytest.approx(synthetic.T_FALL, abs=0.2e-9)
    lines = burst.report(measured)
    assert "f_mhz = failed" in lines
    assert "startup_cycles = failed" in lines
    assert "inj_err_ns = failed" in lines


def test_injection_bump_at_the_peak_does_not_move_it():
    table, expected = synthetic.burst()
    time = table["time"]
    bump = np.zeros_like(time)
    for gate, sign in ((table["gna"], 1), (table["gnb"], -1)):
        bump += sign * 0.3 * gate / synthetic.VDD
    table["coilp"] = table["coilp"] + bump / 2
    table["coiln"] = table["coiln"] - bump / 2
    measured = burst.measure(table, synthetic.VDD)
    assert burst.median_ns(measured.inj_a) == pytest.approx(expected["inj_err_a_ns"], abs=0.03)
    assert burst.median_ns(measured.inj_b) == pytest.approx(expected["inj_err_b_ns"], abs=0.03)


def test_a_tank_that_never_grows_has_no_startup():
    table, _ = synthetic.burst()
    middle = (table["coilp"] + table["coiln"]) / 2
    half = (table["coilp"] - table["coiln"]) / 2
    table["coilp"] = middle + 0.05 * half
    table["coiln"] = middle - 0.05 * half
    measured = burst.measure(table, synthetic.VDD)
    assert "startup_cycles = failed" in burst.report(measured)


def test_more_coil_loss_than_decap_energy_fails():
    table, _ = synthetic.burst()
    table["idec"] = table["idec"] / 10
    with pytest.raises(WaveformError, match="more energy"):
        burst.measure(table, synthetic.VDD)


def test_kick_share_takes_the_first_peak_after_the_opening(known):
    measured, expected = known
    assert measured.kick_share_pct == pytest.approx(expected["kick_share_pct"], abs=0.5)


@pytest.mark.parametrize("delay", [0.3e-9, -0.3e-9, 0.6e-9])
def test_kick_opening_against_the_zero_crossing(delay):
    table, expected = synthetic.burst(open_delay=delay)
    measured = burst.measure(table, synthetic.VDD)
    assert measured.kick_open_ns == pytest.approx(expected["kick_open_ns"], abs=0.02)
    assert measured.kick_share_pct == pytest.approx(expected["kick_share_pct"], abs=0.5)


@pytest.mark.parametrize("dip", [0.4, 0.8, 0.0])
def test_kick_common_mode_dip_below_half_the_decap(dip):
    table, expected = synthetic.burst(kick_dip=dip)
    measured = burst.measure(table, synthetic.VDD)
    assert measured.kick_cm_dip_v == pytest.approx(expected["kick_cm_dip_v"], abs=0.01)


def test_kick_figures_are_reported(known):
    lines = burst.report(known[0])
    for name in ("kick_share_pct", "kick_open_ns", "kick_cm_dip_v", "kick_connections"):
        assert f"{name} = " in lines and f"{name} = failed" not in lines


def test_kick_connects_once(known):
    assert known[0].kick_connections == 1


def test_second_connection_is_counted():
    table, _ = synthetic.burst()
    again = synthetic.pulse(table["time"], synthetic.T_START + 20e-9, 1e-9)
    table["connect"] = table["connect"] + synthetic.V_DECAP * again
    assert burst.measure(table, synthetic.VDD).kick_connections == 2


def test_connect_gate_that_never_opens_fails():
    table, _ = synthetic.burst()
    table["connect"] = np.where(table["time"] > synthetic.T_START, synthetic.V_DECAP, 0.0)
    with pytest.raises(WaveformError, match="connect gate"):
        burst.measure(table, synthetic.VDD)
