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


def test_battery_peak_and_average():
    found, expected = figures()
    assert found["ibat_peak_ua"] == pytest.approx(expected["ibat_peak_ua"], rel=0.01)
    assert found["ibat_avg_ua"] == pytest.approx(expected["ibat_avg_ua"], rel=0.005)


@pytest.mark.parametrize("offsets", [(0.012, -0.020), (-0.020, 0.012), (0.020, -0.012), (-0.012, 0.020)])
def test_common_mode_worst_in_both_orders(offsets):
    found, _ = figures(cm_offsets=offsets)
    assert found["cm_err_mv"] == pytest.approx(20.0, abs=0.5)


@pytest.mark.parametrize("grows, share", [((True, True), 100), ((True, False), 50), ((False, True), 50)])
def test_burst_yield(grows, share):
    found, _ = figures(grows=grows)
    assert found["burst_yield_pct"] == share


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
