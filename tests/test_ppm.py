"""Tests of the packet figures on synthetic tables."""

import numpy as np
import pytest

from tavio import ppm
from tavio.waveform import WaveformError

import synthetic


def figures(**options):
    table, expected = synthetic.packet(**options)
    return ppm.figures(table, synthetic.VDD), expected


def test_wake_time():
    found, expected = figures()
    assert found["wake_ms"] == pytest.approx(expected["wake_ms"], abs=0.002)


def test_ready_time():
    found, _ = figures()
    assert found["ready_ms"] == pytest.approx(1.9, abs=0.001)


def test_battery_peak_and_average():
    found, expected = figures()
    assert found["ibat_peak_ua"] == pytest.approx(expected["ibat_peak_ua"], rel=0.01)
    assert found["ibat_avg_ua"] == pytest.approx(expected["ibat_avg_ua"], rel=0.005)


@pytest.mark.parametrize("offsets", [(0.012, -0.020), (-0.020, 0.012), (0.020, -0.012), (-0.012, 0.020)])
def test_common_mode_worst_in_both_orders(offsets):
    found, _ = figures(cm_offsets=offsets)
    assert found["cm_err_mv"] == pytest.approx(20.0, abs=0.5)


@pytest.mark.parametrize("grow_cycles", [(1.8, 2.3), (2.3, 1.8), (1.8, 1.8), (2.3, 2.3)])
def test_startup_against_two_cycles(grow_cycles):
    found, expected = figures(grow_cycles=grow_cycles)
    assert found["burst_yield_pct"] == expected["burst_yield_pct"]
    assert found["startup_1_cycles"] == pytest.approx(grow_cycles[0], abs=0.03)
    assert found["startup_2_cycles"] == pytest.approx(grow_cycles[1], abs=0.03)


@pytest.mark.parametrize("end_shares, share", [((0.4, 0.9), 50), ((0.9, 0.4), 50), ((0.6, 0.6), 100)])
def test_droop_below_half_is_no_full_burst(end_shares, share):
    found, _ = figures(end_shares=end_shares)
    assert found["burst_yield_pct"] == share


@pytest.mark.parametrize("swings, share", [((0.8, 3.0), 50), ((3.0, 0.8), 50)])
def test_small_swing_is_no_burst(swings, share):
    found, _ = figures(swings=swings)
    assert found["burst_yield_pct"] == share


@pytest.mark.parametrize("window, seen", [((-150e-9, -60e-9), True), ((-60e-9, 1e-6), False), ((40e-9, 150e-9), False)])
def test_common_mode_is_read_100_ns_before_the_enable(window, seen):
    found, expected = figures(cm_offsets=(0.030, 0.0), cm_windows=(window, (-3e-6, 1e-6)))
    assert found["cm_err_mv"] == pytest.approx(30.0 if seen else 0.0, abs=0.5)
    assert found["cm_err_mv"] == pytest.approx(expected["cm_err_mv"], abs=0.5)


def test_settled_start_is_no_wake_up():
    table, _ = synthetic.packet()
    table["vdec"] = np.full_like(table["time"], synthetic.VBAT)
    shift = synthetic.VBAT / 2 - (table["coilp"] + table["coiln"]) / 2
    table["coilp"] = table["coilp"] + shift
    table["coiln"] = table["coiln"] + shift
    found = ppm.figures(table, synthetic.VDD)
    assert isinstance(found["wake_ms"], WaveformError)


def test_late_settling_is_no_figure():
    table, _ = synthetic.packet()
    table["vdec"] = table["vdec"] * 0.9
    found = ppm.figures(table, synthetic.VDD)
    assert isinstance(found["wake_ms"], WaveformError)


def test_silent_tank_is_no_burst():
    table, _ = synthetic.packet()
    middle = (table["coilp"] + table["coiln"]) / 2
    table["coilp"] = middle + 0.05 * (table["coilp"] - middle)
    table["coiln"] = middle + 0.05 * (table["coiln"] - middle)
    assert ppm.figures(table, synthetic.VDD)["burst_yield_pct"] == 0


def test_main_needs_the_logic_supply(tmp_path, monkeypatch):
    table, _ = synthetic.packet()
    synthetic.write(table, tmp_path / "ppm.txt")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert ppm.main([str(tmp_path)]) == 1


def test_main_prints_failed_figure(tmp_path, capsys):
    table, _ = synthetic.packet()
    table["ready"] = np.zeros_like(table["time"])
    synthetic.write(table, tmp_path / "ppm.txt")
    assert ppm.main([str(tmp_path)]) == 0
    assert "ibat_avg_ua = failed" in capsys.readouterr().out


def test_missing_table_fails(tmp_path):
    assert ppm.main([str(tmp_path)]) == 1


def test_no_enable_fails(tmp_path):
    table, _ = synthetic.packet()
    table["ppm_en"] = np.zeros_like(table["time"])
    synthetic.write(table, tmp_path / "ppm.txt")
    assert ppm.main([str(tmp_path)]) == 1
