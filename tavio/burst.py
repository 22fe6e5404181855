"""Burst figures"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .waveform import WaveformError, crossings, first_crossing, integrate, read_table

COLUMNS = ("coilp", "coiln", "vdec", "idec", "ilim", "iloss", "vloss", "vddp", "ivdd", "ppm_en", "start", "gna", "gnb",
           "connect")

# The tank voltage is the differential voltage averaged over 0.33 ns, which removes the bond-wire and pad
# resonance near 3 GHz that each H-bridge edge sets ringing.
STEP = 10e-12
SMOOTHING = 0.33e-9
# Ring-down ends when 99% of the tank energy at the enable's fall is gone (amplitude 10%).
RINGDOWN_AMPLITUDE = 0.1
STARTUP_SHARE = 0.8
# A burst whose peak differential swing stays under a quarter of the decap voltage never started.
LEAST_SWING = 0.25
# The amplitude at the end is the largest tank voltage in the last 9 ns, which holds a peak of each sign.
END_WINDOW = 9e-9


@dataclass
class Burst:
    t_enable: float
    t_start: float
    t_fall: float
    t_end: float
    f_hz: float
    peak_v: float
    t_80: float
    end_v: float
    v_decap: float
    e_coil: float
    e_decap: float
    e_vdd: float
    inj_a: np.ndarray
    inj_b: np.ndarray
    inj_open: np.ndarray
    width_a: np.ndarray
    width_b: np.ndarray
    extra_pulses: int
    rail_below_v: float
    rail_above_v: float
    t_open: float
    kick_zero: float
    kick_v: float
    kick_cm_dip_v: float
    kick_connections: int

    @property
    def sustained(self):
        """Whether the burst started and the tank still rings at the enable's fall, above a tenth of its peak."""
        started = self.peak_v >= LEAST_SWING * self.v_decap
        return started and self.end_v > RINGDOWN_AMPLITUDE * self.peak_v

    @property
    def startup_cycles(self):
        return (self.t_80 - self.t_enable) * self.f_hz if self.sustained else math.nan

    @property
    def eff_pct(self):
        return 100 * self.e_coil / self.e_decap

    @property
    def amp_end_pct(self):
        return 100 * self.end_v / self.peak_v

    @property
    def kick_share_pct(self):
        return 100 * self.kick_v / self.peak_v

    @property
    def kick_open_ns(self):
        return (self.t_open - self.kick_zero) * 1e9

    @property
    def inj_errors(self):
        return np.concatenate((self.inj_a, self.inj_b))

    @property
    def inj_err_ns(self):
        return median_ns(self.inj_errors)

    @property
    def inj_err_worst_ns(self):
        return worst(self.inj_errors) * 1e9 if len(self.inj_errors) else math.nan

    @property
    def rail_excursion_v(self):
        return max(self.rail_below_v, self.rail_above_v)


def median_ns(values):
    return float(np.median(values)) * 1e9 if len(values) else math.nan


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if not len(values):
        raise WaveformError("no values to pick the worst of")
    return float(values[np.argmax(np.abs(values))])


def tank_voltage(time, diff, start, stop):
    """The differential voltage on a uniform grid between two times, averaged over 0.33 ns."""
    start, stop = max(start, time[0]), min(stop, time[-1])
    if stop - start < 4 * SMOOTHING:
        return np.array([]), np.array([])
    grid = np.arange(start, stop, STEP)
    values = np.interp(grid, time, diff)
    width = int(round(SMOOTHING / STEP))
    kernel = np.ones(width) / width
    padded = np.concatenate((np.full(width // 2, values[0]), values, np.full(width - 1 - width // 2, values[-1])))
    return grid, np.convolve(padded, kernel, mode="valid")


def half_cycles(time, diff, start, stop, hysteresis=0.02):
    """Half cycles of the tank voltage: the times it changes sign, and each one's peak.

    A sign change counts once the voltage has passed a band of 2% of its largest magnitude.
    """
    grid, values = tank_voltage(time, diff, start, stop)
    if len(grid) < 3:
        return np.array([]), np.array([]), np.array([])
    band = hysteresis * np.max(np.abs(values))
    sign = np.zeros(len(values), dtype=int)
    state = 0
    for place, value in enumerate(values):
        if value > band:
            state = 1
        elif value < -band:
            state = -1
        sign[place] = state
    changes = np.nonzero(np.diff(sign) != 0)[0] + 1
    times, heights = [], []
    for begin, end in zip(changes[:-1], changes[1:]):
        if sign[begin] == 0:
            continue
        part = np.abs(values[begin:end])
        best = begin + int(np.argmax(part))
        times.append(grid[best])
        heights.append(float(part.max()))
    turns = grid[changes[sign[changes - 1] != 0]]
    return turns, np.array(times), np.array(heights)


def envelope(time, diff, start, stop):
    """Peak magnitude of each half cycle, in time order."""
    _, times, heights = half_cycles(time, diff, start, stop)
    return times, heights


def carrier(time, diff, start, stop):
    """Carrier frequency from the half cycles between two times."""
    turns, _, _ = half_cycles(time, diff, start, stop)
    if len(turns) < 8:
        raise WaveformError("fewer than four carrier cycles to take the frequency from")
    return (len(turns) - 1) / (2 * (turns[-1] - turns[0]))


def zero_crossings(time, diff, start, stop):
    """The zero crossing that ends each half cycle, placed exactly rather than at the hysteresis band."""
    grid, tank = tank_voltage(time, diff, start, stop)
    turns, _, _ = half_cycles(time, diff, start, stop)
    if len(grid) < 3 or not len(turns):
        return np.array([])
    zeros = np.sort(np.concatenate((crossings(grid, tank, 0.0, True), crossings(grid, tank, 0.0, False))))
    return np.array([zeros[zeros <= turn][-1] for turn in turns if np.any(zeros <= turn)])


def tank_peaks(time, diff, start, stop, sign):
    """Tank peaks of one polarity, each taken midway between the zero crossings around it.

    The injection clamps the waveform near the peak and can make a local extreme of its own,
    so the peak is placed from the zero crossings, which the injection hardly moves.
    """
    ends = zero_crossings(time, diff, start, stop)
    if len(ends) < 2:
        return np.array([])
    middles = (ends[:-1] + ends[1:]) / 2
    grid, tank = tank_voltage(time, diff, start, stop)
    level = np.interp(middles, grid, tank)
    return middles[sign * level > 0]


def injection_errors(time, diff, rises, start, stop, sign):
    """Injection starts (gate rising edges) inside a window against the nearest tank peak of the given polarity."""
    edges = rises[(rises > start) & (rises < stop)]
    peak_times = tank_peaks(time, diff, start - 10e-9, stop + 10e-9, sign)
    if not len(edges) or not len(peak_times):
        return np.array([])
    nearest = peak_times[np.argmin(np.abs(edges[:, None] - peak_times[None, :]), axis=1)]
    return edges - nearest


def growth(time, diff, begin, fall):
    """Peak tank voltage up to the enable's fall, and the time the tank first reaches 80% of it.

    The packet measurement takes its start-up from here too, so both benches use one yardstick.
    """
    times, heights = envelope(time, diff, begin, fall)
    if not len(times):
        raise WaveformError("no tank peak between the start and the enable's fall")
    peak_v = float(np.max(heights))
    grid, tank = tank_voltage(time, diff, begin, fall)
    t_80 = first_crossing(grid, np.abs(tank), STARTUP_SHARE * peak_v, True, what="|COILP-COILN|")
    return peak_v, t_80


def pulses(time, gate, threshold, start, stop):
    """Rising and falling edges of each gate pulse that starts inside a window."""
    rises = crossings(time, gate, threshold, True)
    falls = crossings(time, gate, threshold, False)
    rises = rises[(rises > start) & (rises < stop)]
    ends = np.array([falls[falls > rise][0] if np.any(falls > rise) else math.nan for rise in rises])
    return rises, ends


def extra_pulse_count(turns, edges):
    """Pulses beyond one in each tank half cycle; the half cycles are split at the zero crossings."""
    if not len(edges):
        return 0
    bounds = np.concatenate(([-math.inf], turns, [math.inf]))
    counts = np.histogram(edges, bounds)[0]
    return int(np.sum(np.maximum(counts - 1, 0)))


def rail_excursion(table, start, stop):
    """How far either coil terminal goes below VSS and above VDEC inside a window."""
    inside = (table["time"] >= start) & (table["time"] <= stop)
    terminals = np.concatenate((table["coilp"][inside], table["coiln"][inside]))
    over_vdec = terminals - np.tile(table["vdec"][inside], 2)
    return max(0.0, -float(terminals.min())), max(0.0, float(over_vdec.max()))


def kick(table, turns, t_start, t_fall, t_end):
    """The kick's opening, the zero crossing that ends its half cycle, its first peak and its common-mode dip.

    The connect switches open when the NMOS connect gate falls through half of VDEC. The first tank
    peak after that is the kick's, and the common mode is averaged over 0.33 ns like the tank voltage.
    """
    time = table["time"]
    diff = table["coilp"] - table["coiln"]
    gate = table["connect"] - table["vdec"] / 2
    t_open = first_crossing(time, gate, 0.0, False, after=t_start, what="the connect gate")
    if t_open >= t_fall:
        raise WaveformError("the connect switches stay closed until the enable's fall")

    # zero crossing that ends the first half cycle
    if not len(turns):
        raise WaveformError("the kick's half cycle never ends")

    # first tank peak after the opening
    times, heights = envelope(time, diff, t_start, t_fall)
    after = heights[times > t_open]
    if not len(after):
        raise WaveformError("no tank peak after the connect switches open")

    # common mode against half of VDEC, START to the opening
    grid, middle = tank_voltage(time, (table["coilp"] + table["coiln"]) / 2, t_start, t_open)
    if not len(grid):
        raise WaveformError("the connect switches open within 1.3 ns of START")
    dip = float(np.max(np.interp(grid, time, table["vdec"]) / 2 - middle))

    # times the switches were connected in the burst, which must be once
    closings = crossings(time, gate, 0.0, True)
    connections = int(np.count_nonzero((closings > t_start - 1e-9) & (closings < t_end)))
    return t_open, float(turns[0]), float(after[0]), dip, connections


def measure(table, vdd):
    """All figures of one burst from its table."""
    time = table["time"]
    half = vdd / 2
    diff = table["coilp"] - table["coiln"]
    t_enable = first_crossing(time, table["ppm_en"], half, True, what="PPM_EN")
    t_start = first_crossing(time, table["start"], half, True, after=t_enable - 1e-9, what="START")
    t_fall = first_crossing(time, table["ppm_en"], half, False, after=t_enable, what="PPM_EN")

    # carrier over the second half of the burst, if the tank still rings there
    try:
        f_hz = carrier(time, diff, t_start + (t_fall - t_start) / 2, t_fall)
    except WaveformError:
        f_hz = math.nan

    # amplitude envelope
    peak_v, t_80 = growth(time, diff, t_start, t_fall)
    grid, tank = tank_voltage(time, diff, t_start, t_fall)
    end_v = float(np.max(np.abs(tank[grid >= t_fall - END_WINDOW])))

    # ring-down end; a tank that is already quiet at the fall closes the window there
    if end_v <= RINGDOWN_AMPLITUDE * peak_v:
        t_end = t_fall
    else:
        grid_after, tank_after = tank_voltage(time, diff, t_fall, time[-1])
        above = np.nonzero(np.abs(tank_after) > RINGDOWN_AMPLITUDE * end_v)[0]
        if not len(grid_after) or len(above) and above[-1] == len(grid_after) - 1:
            raise WaveformError("the run ends before the ring-down has lost 99% of the tank energy")
        t_end = float(grid_after[above[-1]]) if len(above) else t_fall

    # energies in the window
    e_coil = integrate(time, table["vloss"] * table["iloss"], t_start, t_end)
    e_decap = integrate(time, table["vdec"] * (table["ilim"] - table["idec"]), t_start, t_end)
    if e_decap <= 0:
        raise WaveformError(f"the decap delivered no energy in the window ({e_decap:.3g} J)")
    if e_coil > e_decap:
        raise WaveformError(f"the coil lost more energy than the decap delivered ({e_coil:.3g} J against {e_decap:.3g} J)")
    e_vdd = integrate(time, table["vddp"] * table["ivdd"], t_start, t_end)

    # injection pulses; before the first zero crossing they are open loop
    turns = zero_crossings(time, diff, t_start, t_end)
    first_zero = turns[0] if len(turns) else t_fall
    rises_a, ends_a = pulses(time, table["gna"], half, t_start, t_fall)
    rises_b, ends_b = pulses(time, table["gnb"], half, t_start, t_fall)
    edges = np.sort(np.concatenate((rises_a, rises_b)))
    extra = extra_pulse_count(turns, edges)

    # timing of the tank-triggered pulses against the peaks, start-up included
    inj_a = injection_errors(time, diff, rises_a, first_zero, t_fall, 1)
    inj_b = injection_errors(time, diff, rises_b, first_zero, t_fall, -1)

    # open-loop pulses against the kick's peak, a quarter period before the first zero crossing
    opened = edges[edges < first_zero]
    inj_open = opened - (first_zero - 0.25 / f_hz) if len(turns) and not math.isnan(f_hz) else np.array([])

    triggered_a, triggered_b = rises_a >= first_zero, rises_b >= first_zero
    width_a = (ends_a - rises_a)[triggered_a]
    width_b = (ends_b - rises_b)[triggered_b]
    rail_below_v, rail_above_v = rail_excursion(table, t_start, t_end)
    v_decap = float(np.interp(t_start, time, table["vdec"]))
    t_open, kick_zero, kick_v, kick_cm_dip_v, kick_connections = kick(table, turns, t_start, t_fall, t_end)
    return Burst(t_enable, t_start, t_fall, t_end, f_hz, peak_v, t_80, end_v, v_decap, e_coil, e_decap, e_vdd,
                 inj_a, inj_b, inj_open, width_a, width_b, extra, rail_below_v, rail_above_v,
                 t_open, kick_zero, kick_v, kick_cm_dip_v, kick_connections)


def report(burst):
    """The figures as name = value lines; one that the burst can't give reads failed."""
    figures = [
        ("startup_cycles", burst.startup_cycles, 4),
        ("eff_pct", burst.eff_pct, 3),
        ("amp_end_pct", burst.amp_end_pct, 3),
        ("f_mhz", burst.f_hz / 1e6 if burst.sustained else math.nan, 4),
        ("inj_err_ns", burst.inj_err_ns, 4),
        ("inj_err_worst_ns", burst.inj_err_worst_ns, 4),
        ("inj_err_a_ns", median_ns(burst.inj_a), 4),
        ("inj_err_b_ns", median_ns(burst.inj_b), 4),
        ("inj_open_ns", worst(burst.inj_open) * 1e9 if len(burst.inj_open) else math.nan, 4),
        ("open_pulses", len(burst.inj_open), 0),
        ("width_a_ns", median_ns(burst.width_a), 4),
        ("width_b_ns", median_ns(burst.width_b), 4),
        ("extra_pulses", burst.extra_pulses, 0),
        ("rail_below_v", burst.rail_below_v, 4),
        ("rail_above_v", burst.rail_above_v, 4),
        ("rail_excursion_v", burst.rail_excursion_v, 4),
        ("kick_share_pct", burst.kick_share_pct, 2),
        ("kick_open_ns", burst.kick_open_ns, 4),
        ("kick_cm_dip_v", burst.kick_cm_dip_v, 4),
        ("kick_connections", burst.kick_connections, 0),
        ("peak_diff_v", burst.peak_v, 4),
        ("e_coil_nj", burst.e_coil * 1e9, 5),
        ("e_decap_nj", burst.e_decap * 1e9, 5),
        ("e_vdd_nj", burst.e_vdd * 1e9, 5),
        ("enable_to_start_ns", (burst.t_start - burst.t_enable) * 1e9, 4),
    ]
    return "\n".join(f"{name} = failed" if math.isnan(value) else f"{name} = {value:.{digits}f}"
                     for name, value, digits in figures)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        print("burst: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        print(f"reading {folder / 'burst.txt'}", file=sys.stderr)
        print(report(measure(read_table(folder / "burst.txt", COLUMNS), vdd)))
    except WaveformError as error:
        print(f"burst: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
