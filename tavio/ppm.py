"""Packet figures"""

import os
import sys
from pathlib import Path

import numpy as np

from . import burst
from .waveform import WaveformError, crossings, first_crossing, read_table

COLUMNS = ("vbat_pin", "vdec", "coilp", "coiln", "ibat", "pd", "ppm_en", "ready")

DECAP_SHARE = 0.05
CM_WINDOW = 0.05
CM_LEAD = 100e-9
READY_SPAN = 300e-6
STARTUP_CYCLES = 2.0
HOLD_SHARE = 0.5


def common_mode(table):
    return (table["coilp"] + table["coiln"]) / 2


def settled(table):
    """Decap within 5% of the battery pin and coil common mode within 50 mV of half of it."""
    decap = np.abs(table["vdec"] - table["vbat_pin"]) <= DECAP_SHARE * table["vbat_pin"]
    middle = np.abs(common_mode(table) - table["vbat_pin"] / 2) <= CM_WINDOW
    return decap & middle


def enables(table, vdd):
    time = table["time"]
    rises = crossings(time, table["ppm_en"], vdd / 2, True)
    falls = crossings(time, table["ppm_en"], vdd / 2, False)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            raise WaveformError(f"the enable at {rise:.6g} s never falls")
        pairs.append((float(rise), float(later[0])))
    if not pairs:
        raise WaveformError("no enable in the run")
    return pairs


def wake_time(table, vdd, first_enable):
    """From PD release until the macro is settled and stays so up to the first enable."""
    time = table["time"]
    release = first_crossing(time, table["pd"], vdd / 2, False, what="PD")
    before = time < first_enable
    good = settled(table)[before]
    if good[np.searchsorted(time, release)]:
        raise WaveformError("the macro is already settled at PD release, so the run shows no wake-up")
    if not good[-1]:
        raise WaveformError("the decap and common mode are not settled at the first enable")
    bad = np.nonzero(~good)[0]
    settle = time[before][bad[-1] + 1] if len(bad) else time[0]
    return max(settle - release, 0.0)


def ready_time(table, vdd):
    """From PD release until READY rises."""
    time = table["time"]
    release = first_crossing(time, table["pd"], vdd / 2, False, what="PD")
    return first_crossing(time, table["ready"], vdd / 2, True, after=release, what="READY") - release


def cm_errors(table, pairs):
    time, middle = table["time"], common_mode(table) - table["vbat_pin"] / 2
    return [float(np.interp(rise - CM_LEAD, time, middle)) for rise, _ in pairs]


def worst_magnitude(values):
    if not len(values):
        raise WaveformError("no values to pick the worst of")
    return max(abs(value) for value in values)


def battery_average(table, vdd, first_enable):
    """Mean battery current over the 300 us of ready before the first enable."""
    time = table["time"]
    ready = first_crossing(time, table["ready"], vdd / 2, True, what="READY")
    if first_enable - ready < READY_SPAN * 0.99:
        raise WaveformError(f"only {(first_enable - ready) * 1e6:.1f} us of ready before the first enable")
    start = first_enable - READY_SPAN
    inside = (time >= start) & (time <= first_enable)
    grid = time[inside]
    return float(np.trapezoid(table["ibat"][inside], grid) / (grid[-1] - grid[0]))


def startup(table, rise, fall):
    """Start-up in carrier cycles and the peak of one burst, with the burst bench's own yardstick."""
    time = table["time"]
    diff = table["coilp"] - table["coiln"]
    peak, t_80 = burst.growth(time, diff, rise, fall)
    f_hz = burst.carrier(time, diff, rise + (fall - rise) / 2, fall)
    return (t_80 - rise) * f_hz, peak, t_80


def burst_ok(table, rise, fall):
    """An enable counts when the tank reaches 80% of its peak within 2 cycles and stays above half of it."""
    try:
        cycles, peak, t_80 = startup(table, rise, fall)
    except WaveformError:
        return False
    time = table["time"]
    if peak < burst.LEAST_SWING * float(np.interp(rise, time, table["vdec"])):
        return False
    if cycles > STARTUP_CYCLES:
        return False
    times, heights = burst.envelope(time, table["coilp"] - table["coiln"], rise, fall)
    return bool(np.all(heights[times >= t_80] >= HOLD_SHARE * peak))


def figures(table, vdd):
    """Each figure, or the reason that it can't be had."""
    found = {}
    pairs = enables(table, vdd)
    first = pairs[0][0]
    for name, scale, take in (
        ("wake_ms", 1e3, lambda: wake_time(table, vdd, first)),
        ("ready_ms", 1e3, lambda: ready_time(table, vdd)),
        ("ibat_peak_ua", 1e6, lambda: float(np.max(table["ibat"]))),
        ("ibat_avg_ua", 1e6, lambda: battery_average(table, vdd, first)),
        ("cm_err_mv", 1e3, lambda: worst_magnitude(cm_errors(table, pairs))),
        ("burst_yield_pct", 100, lambda: sum(burst_ok(table, *pair) for pair in pairs) / len(pairs)),
    ) + tuple((f"startup_{number}_cycles", 1, lambda pair=pair: startup(table, *pair)[0])
              for number, pair in enumerate(pairs, start=1)):
        try:
            found[name] = take() * scale
        except WaveformError as error:
            found[name] = error
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        print("ppm: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        print(f"reading {folder / 'ppm.txt'}", file=sys.stderr)
        found = figures(read_table(folder / "ppm.txt", COLUMNS), vdd)
    except WaveformError as error:
        print(f"ppm: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if isinstance(value, WaveformError):
            print(f"{name} = failed")
            print(f"ppm: {name}: {value}", file=sys.stderr)
        else:
            print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
