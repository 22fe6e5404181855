# Corner crossings

Each block's shortest bench is run once at the crossings of the specification's ranges that the
three sign-off corners leave out. The runs are schematic, on one thread, with `make crossings`, which
writes this page from `signoff sim cases/tavio_cases.toml BENCH --corner CROSSING`. Every figure
is written as printed, failures too. A row verdict names the limit of the sign-off row that the
figure feeds, and is given for information: these crossings are not sign-off corners.

The timer bench was not run at any crossing, and burst_low and pd were not run at x_ff_passives_high.

| Crossing | Conditions |
|---|---|
| x_slow_cold | ss, 0 C, VDD 1.62 V, VBAT 3.0 V behind 50 kOhm, passives typical |
| x_fast_hot_low | ff, 70 C, VDD 1.62 V, VBAT 3.0 V behind 10 kOhm, res and cap low |
| x_ss_passives_low | ss, 0 C, VDD 1.62 V, VBAT 3.0 V behind 50 kOhm, res and cap low |
| x_ff_passives_high | ff, 70 C, VDD 1.98 V, VBAT 4.2 V behind 10 kOhm, res and cap high |

## burst (loop, start-up, bridge, comparator, control)

| Figure | x_slow_cold | x_fast_hot_low | x_ss_passives_low | x_ff_passives_high |
|---|---|---|---|---|
| startup_cycles | 3.079 | 2.357 | 3.202 | 2.282 |
| eff_pct | 57.75 | 61.91 | 60.23 | 62.28 |
| amp_end_pct | 76.35 | 85.99 | 79.72 | 88.85 |
| f_mhz | 106.6 | 111.5 | 108.4 | 109.4 |
| inj_err_ns | 0.1129 | -0.7285 | -0.1987 | -0.2215 |
| inj_err_worst_ns | 0.2586 | -0.8131 | -0.3581 | -0.3195 |
| peak_diff_v | 3.357 | 2.739 | 3.084 | 3.726 |
| e_coil_nj | 1.354 | 0.9036 | 1.16 | 1.845 |
| e_decap_nj | 2.345 | 1.46 | 1.925 | 2.962 |
| e_vdd_nj | 0.5635 | 0.7494 | 0.5765 | 1.367 |
| enable_to_start_ns | 0.8348 | 0.522 | 0.8349 | 0.3881 |

| Crossing | Commit | CPU minutes | Row verdicts and problems |
|---|---|---|---|
| x_slow_cold | 34a83242dbde | 5.0 | startup: missed on the schematic: 3.0787 cycles (at most 2); eff_typ: met on the schematic: 57.751 % (at least 55); eff_stretch: missed on the schematic: 57.751 % (at least 62); amp_end: met on the schematic: 76.347 % (at least 60); main_carrier: missed on the schematic: 106.645 MHz (at least 107.5, at most 116.5); sense_stability: not measured: 1 of 1 runs gave no value: at x_slow_cold, no line 'extra_pulses = number' was printed (only: startup_cycles, eff_pct, amp_end_pct, f_mhz, inj_err_ns, inj_err_worst_ns, peak_diff_v, e_coil_nj and 3 more); see build/crossings/run_burst_x_slow_cold/spec/burst/x_slow_cold/run.log; eff_corners: met on the schematic: 57.751 % (at least 45); signoff sim exited with 1 |
| x_fast_hot_low | 34a83242dbde | 6.5 | startup: missed on the schematic: 2.3574 cycles (at most 2); eff_typ: met on the schematic: 61.914 % (at least 55); eff_stretch: missed on the schematic: 61.914 % (at least 62); amp_end: met on the schematic: 85.989 % (at least 60); main_carrier: met on the schematic: 111.5336 MHz (at least 107.5, at most 116.5); sense_stability: not measured: 1 of 1 runs gave no value: at x_fast_hot_low, no line 'extra_pulses = number' was printed (only: startup_cycles, eff_pct, amp_end_pct, f_mhz, inj_err_ns, inj_err_worst_ns, peak_diff_v, e_coil_nj and 3 more); see build/crossings/run_burst_x_fast_hot_low/spec/burst/x_fast_hot_low/run.log; eff_corners: met on the schematic: 61.914 % (at least 45); signoff sim exited with 1 |
| x_ss_passives_low | 34a83242dbde | 5.3 | startup: missed on the schematic: 3.2016 cycles (at most 2); eff_typ: met on the schematic: 60.234 % (at least 55); eff_stretch: missed on the schematic: 60.234 % (at least 62); amp_end: met on the schematic: 79.719 % (at least 60); main_carrier: met on the schematic: 108.3861 MHz (at least 107.5, at most 116.5); sense_stability: not measured: 1 of 1 runs gave no value: at x_ss_passives_low, no line 'extra_pulses = number' was printed (only: startup_cycles, eff_pct, amp_end_pct, f_mhz, inj_err_ns, inj_err_worst_ns, peak_diff_v, e_coil_nj and 3 more); see build/crossings/run_burst_x_ss_passives_low/spec/burst/x_ss_passives_low/run.log; eff_corners: met on the schematic: 60.234 % (at least 45); signoff sim exited with 1 |
| x_ff_passives_high | 34a83242dbde | 6.1 | startup: missed on the schematic: 2.2822 cycles (at most 2); eff_typ: met on the schematic: 62.277 % (at least 55); eff_stretch: met on the schematic: 62.277 % (at least 62); amp_end: met on the schematic: 88.847 % (at least 60); main_carrier: met on the schematic: 109.4315 MHz (at least 107.5, at most 116.5); sense_stability: not measured: 1 of 1 runs gave no value: at x_ff_passives_high, no line 'extra_pulses = number' was printed (only: startup_cycles, eff_pct, amp_end_pct, f_mhz, inj_err_ns, inj_err_worst_ns, peak_diff_v, e_coil_nj and 3 more); see build/crossings/run_burst_x_ff_passives_high/spec/burst/x_ff_passives_high/run.log; eff_corners: met on the schematic: 62.277 % (at least 45); signoff sim exited with 1 |

## burst_low (start-up and loop from a drained decap)

| Figure | x_slow_cold | x_fast_hot_low | x_ss_passives_low |
|---|---|---|---|
| startup_cycles | 4.899 | 2.924 | 4.471 |
| eff_pct | 54.73 | 60.87 | 58.72 |
| amp_end_pct | 58.56 | 76.15 | 65.59 |
| f_mhz | 107.4 | 111.6 | 108.9 |
| inj_err_ns | 0.1502 | -0.7761 | -0.1577 |
| inj_err_worst_ns | -0.4662 | -0.8828 | -0.5734 |
| peak_diff_v | 2.422 | 2.077 | 2.278 |
| e_coil_nj | 0.963 | 0.763 | 0.89 |
| e_decap_nj | 1.76 | 1.254 | 1.516 |
| e_vdd_nj | 0.9051 | 1.227 | 0.9254 |
| enable_to_start_ns | 0.8348 | 0.522 | 0.8348 |

| Crossing | Commit | CPU minutes | Row verdicts and problems |
|---|---|---|---|
| x_slow_cold | 34a83242dbde | 8.9 | low_vdec_startup: missed on the schematic: 4.8986 cycles (at most 2); signoff sim exited with 1 |
| x_fast_hot_low | 34a83242dbde | 10.4 | low_vdec_startup: missed on the schematic: 2.9236 cycles (at most 2); signoff sim exited with 1 |
| x_ss_passives_low | 34a83242dbde | 10.5 | low_vdec_startup: missed on the schematic: 4.4709 cycles (at most 2); signoff sim exited with 1 |

## pd (supply and always-on logic)

| Figure | x_slow_cold | x_fast_hot_low | x_ss_passives_low |
|---|---|---|---|
| ibat_avg | -2.121e-11 | -2.692e-10 | -2.121e-11 |
| idd_avg | -4.857e-09 | -6.124e-09 | -4.837e-09 |
| ipd_na | 4.878 | 6.393 | 4.858 |
| ipd_vbat_na | 0.02121 | 0.2692 | 0.02121 |
| ipd_vdd_na | 4.857 | 6.124 | 4.837 |

| Crossing | Commit | CPU minutes | Row verdicts and problems |
|---|---|---|---|
| x_slow_cold | 34a83242dbde | 6.5 | none |
| x_fast_hot_low | 34a83242dbde | 6.3 | none |
| x_ss_passives_low | 34a83242dbde | 5.6 | none |
