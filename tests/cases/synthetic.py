"""Synthetic bench tables with known answers."""

import numpy as np

VDD = 1.8
F = 112e6
PERIOD = 1 / F
T_ENABLE = 50e-9
T_START = 52e-9
T_FALL = 850e-9
A0 = 3.4
TAU = 2 * 20 / (2 * np.pi * F)  # amplitude time constant of a Q-20 tank
R_LOSS = 7.037
P_COIL = 2.0e-3
I_DECAP = 0.8e-3
Q_RECHARGE = 7e-12 * 3.6
Q_BEFORE = 20e-12
I_LIMIT = 10e-6
V_DECAP = 3.3
I_VDD = 1e-3
ERROR_A = 0.2e-9
ERROR_B = -0.1e-9
WIDTH_A = 0.6e-9
WIDTH_B = 0.5e-9
KICK_BEFORE = 0.2
KICK_AFTER = 0.3
OPEN_DELAY = 0.3e-9
KICK_DIP = 0.4


def edge(time, at, rise=100e-12):
    """A linear edge whose midpoint is at the given time."""
    return np.clip((time - at) / rise + 0.5, 0, 1)


def pulse(time, at, width, rise=100e-12):
    return edge(time, at, rise) - edge(time, at + width, rise)


def amplitude(time):
    """The kick's fifth of full swing, a third from its zero crossing for one cycle after START, then
    full swing drooping to 80% at the fall."""
    grown = T_START + PERIOD
    held = A0 * (1 - 0.2 * (time - grown) / (T_FALL - grown))
    a = np.where(time < grown, KICK_AFTER * A0, held)
    a = np.where(time < T_START + PERIOD / 4, KICK_BEFORE * A0, a)
    a = np.where(time < T_START, 0.0, a)
    end = A0 * 0.8
    return np.where(time > T_FALL, end * np.exp(-(time - T_FALL) / TAU), a)


def burst(step=20e-12, stop=1.05e-6, extra_errors=(), swap_gates=False, open_delay=OPEN_DELAY, kick_dip=KICK_DIP):
    """A burst table, and the figures it must give."""
    time = np.arange(0, stop, step)
    diff = amplitude(time) * np.cos(2 * np.pi * F * (time - T_START))
    middle = 1.8 - kick_dip * pulse(time, T_START + 1.0e-9, 1.5e-9)
    coilp, coiln = middle + diff / 2, middle - diff / 2

    # connect gate on VDEC, falling after the kick's zero crossing by the opening delay
    t_close = T_START + 0.5e-9
    t_open = T_START + PERIOD / 4 + open_delay
    connect = V_DECAP * pulse(time, t_close, t_open - t_close)
    ppm_en = VDD * pulse(time, T_ENABLE, T_FALL - T_ENABLE)
    start = VDD * pulse(time, T_START, 4.5e-9)

    # coil loss power: constant in the burst, decaying with the energy afterwards
    power = np.where((time >= T_START) & (time <= T_FALL), P_COIL, 0.0)
    power = np.where(time > T_FALL, P_COIL * np.exp(-2 * (time - T_FALL) / TAU), power)
    iloss = np.sqrt(power / R_LOSS)
    vloss = R_LOSS * iloss

    # decap current, positive into the decap
    idec = np.where((time >= T_START) & (time <= T_FALL), -I_DECAP, 0.0)
    idec -= Q_RECHARGE / 1e-9 * pulse(time, T_START + 6e-9, 1e-9, 1e-12)
    idec -= Q_BEFORE / 0.5e-9 * pulse(time, T_ENABLE + 0.5e-9, 0.5e-9, 1e-12)
    idec -= Q_BEFORE / 1e-9 * pulse(time, T_FALL + 300e-9, 1e-9, 1e-12)
    ilim = np.full_like(time, I_LIMIT)
    vdec = np.full_like(time, V_DECAP)
    vddp = np.full_like(time, VDD)
    ivdd = np.where((time >= T_START) & (time <= T_FALL), I_VDD, 0.0)

    # injection pulses at the peaks, late by a fixed error
    positive = T_START + PERIOD * np.arange(1, 200)
    positive = positive[(positive > T_START + PERIOD) & (positive < T_FALL - PERIOD)]
    negative = positive + PERIOD / 2
    errors_a = np.full(len(positive), ERROR_A)
    errors_b = np.full(len(negative), ERROR_B)
    for place, error in enumerate(extra_errors):
        errors_a[10 + 7 * place] = error
    gna = sum(VDD * pulse(time, t + e, WIDTH_A) for t, e in zip(positive, errors_a))
    gnb = sum(VDD * pulse(time, t + e, WIDTH_B) for t, e in zip(negative, errors_b))
    if swap_gates:
        gna, gnb = gnb, gna

    t_end = T_FALL + TAU * np.log(10)
    e_coil = P_COIL * (T_FALL - T_START) + P_COIL * TAU / 2 * (1 - np.exp(-2 * (t_end - T_FALL) / TAU))
    e_decap = V_DECAP * (I_DECAP * (T_FALL - T_START) + Q_RECHARGE + I_LIMIT * (t_end - T_START))
    expected = {
        "startup_cycles": (T_START + PERIOD - T_ENABLE) * F,
        "eff_pct": 100 * e_coil / e_decap,
        "amp_end_pct": 80.0,
        "f_mhz": F / 1e6,
        "inj_err_a_ns": ERROR_A * 1e9,
        "inj_err_b_ns": ERROR_B * 1e9,
        "t_end": t_end,
        "e_vdd": VDD * I_VDD * (T_FALL - T_START),
        "kick_share_pct": 100 * KICK_AFTER,
        "kick_open_ns": open_delay * 1e9,
        "kick_cm_dip_v": V_DECAP / 2 - (1.8 - kick_dip),
    }
    table = {"time": time, "coilp": coilp, "coiln": coiln, "vdec": vdec, "idec": idec, "ilim": ilim,
             "iloss": iloss, "vloss": vloss, "vddp": vddp, "ivdd": ivdd, "ppm_en": ppm_en, "start": start, "gna": gna, "gnb": gnb,
             "connect": connect}
    return table, expected


def write(table, path):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(names), comments=" ")
    return path


T_RELEASE = 7.3e-6
TAU_DECAP = 0.4e-3
TAU_CM = 0.2e-3
VBAT = 3.6
R_CHARGE = 360e3
I_SETTLED = 0.4e-6


def packet(cm_offsets=(0.012, -0.020), cm_windows=((-3e-6, 1e-6), (-3e-6, 1e-6)), grow_cycles=(1.8, 1.8),
           end_shares=(0.9, 0.9), swings=(3.0, 3.0), widths=(800e-9, 150e-9), gap=250e-6):
    """A wake-up from an empty decap and two bursts, and the figures it must give.

    Each burst kicks the tank to half its swing 2 ns after the enable and steps to full swing on a
    tank peak exactly grow_cycles carrier periods after the enable. It then droops linearly to
    end_shares of its swing at the enable's fall. The common mode moves by cm_offsets inside
    cm_windows, given against each enable.
    """
    t_ready = T_RELEASE + 1.9e-3
    rises = [t_ready + 300e-6 + 1.37e-6, t_ready + 300e-6 + 1.37e-6 + gap]
    coarse = np.arange(0, rises[-1] + 5e-6, 0.5e-6)
    fine = np.concatenate([np.arange(rise - 1e-6, rise + 1.2e-6, 20e-12) for rise in rises])
    time = np.unique(np.concatenate((coarse, fine)))
    since = np.clip(time - T_RELEASE, 0, None)
    vdec = VBAT * (1 - np.exp(-since / TAU_DECAP))
    vdec = np.where(time < T_RELEASE, 0.0, vdec)
    since_divider = np.clip(time - T_RELEASE - 100e-6, 0, None)
    middle = VBAT / 2 * (1 - np.exp(-since_divider / TAU_CM))
    for rise, offset, (begin, end) in zip(rises, cm_offsets, cm_windows):
        middle = middle + offset * pulse(time, rise + begin, end - begin, 10e-9)
    ibat = np.where(time < T_RELEASE, 0.0, (VBAT - vdec) / R_CHARGE + I_SETTLED)
    pd = VDD * (1 - edge(time, T_RELEASE))
    ready = VDD * edge(time, t_ready)
    ppm_en = sum(VDD * pulse(time, rise, width) for rise, width in zip(rises, widths))
    diff = np.zeros_like(time)
    for rise, width, grow, share, swing in zip(rises, widths, grow_cycles, end_shares, swings):
        # peaks fall at 0.3 + k/2 periods after the enable
        wave = np.cos(2 * np.pi * F * (time - rise) - 0.6 * np.pi)
        grown = rise + grow * PERIOD
        fall = rise + width
        droop = 1 - (1 - share) * np.clip((time - grown) / (fall - grown), 0, 1)
        level = np.where(time < grown, 0.5, droop)
        inside = (time > rise + 2e-9) & (time < fall)
        diff = diff + np.where(inside, swing * level * wave, 0.0)
    table = {"time": time, "vbat_pin": np.full_like(time, VBAT), "vdec": vdec,
             "coilp": middle + diff / 2, "coiln": middle - diff / 2, "ibat": ibat, "pd": pd,
             "ppm_en": ppm_en, "ready": ready}
    sampled = [offset if begin <= -100e-9 <= end else 0.0 for offset, (begin, end) in zip(cm_offsets, cm_windows)]
    full = [grow <= 2.0 and share >= 0.5 and swing >= 0.25 * VBAT
            for grow, share, swing in zip(grow_cycles, end_shares, swings)]
    expected = {
        "wake_ms": TAU_DECAP * np.log(1 / DECAP_SETTLE) * 1e3,
        "ibat_peak_ua": VBAT / R_CHARGE * 1e6 + I_SETTLED * 1e6,
        "cm_err_mv": max(abs(value) for value in sampled) * 1e3,
        "ibat_avg_ua": 1e6 * (I_SETTLED + VBAT / R_CHARGE * TAU_DECAP / 300e-6
                              * (np.exp(-(rises[0] - 300e-6 - T_RELEASE) / TAU_DECAP) - np.exp(-(rises[0] - T_RELEASE) / TAU_DECAP))),
        "burst_yield_pct": 100 * sum(full) / len(full),
        "startup_cycles": grow_cycles,
    }
    return table, expected


DECAP_SETTLE = 0.05
