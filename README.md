# Tavio

Tavio is a hard transmitter macro on SKY130 for the radio of a syringe-implantable sensor node. A rising
edge on PPM_EN starts a 112 MHz burst on an off-chip 1 x 8 mm² coil, and the burst lasts as long as PPM_EN
stays high. Each burst is paid for by the macro's own 1.3 nF MIM decap, which a current-limited switch refills from
the thin-film battery between pulses. A switched-capacitor kick starts the tank, and an H-bridge then tops
it up only near its voltage peaks, when its switches see almost no voltage. Between packets the macro is
powered down and draws nanoamps.

The circuit follows the transmitter of "A 10 mm³ Inductive Coupling Radio for Syringe-Implantable Smart
Sensor Nodes" (Section IV-A), re-designed for SKY130.

## Block diagram

```
 VBAT ──┬─[switch]─[mirror, 4-12 µA]─┬─ VDEC ══ decap 1.3 nF
        └─[switch]─[divider]─────────┼─ VCM ══ hold cap ─[2 x 500k]─ COILP, COILN
                                     └─ VCM ◄─ leakage return (replica NMOS, 1:10 mirror)
 VDD ───[header, off in power-down]─ VDDI
 VDD (always on): power-on delay, EN = VDD present and PD low, READY gate, reset synchroniser

 CLK, PD ─► tavio_seq ── ARM, DIV_EN, READY ◄── BURST, OVERRUN ── tavio_ctrl
 PPM_EN ─────────────────────────────────────────────────────────► tavio_ctrl ─► START, LOOP
   START: tavio_startup connects C2 (36 pF at VDEC) and C1 (36 pF at 0 V) to the coil through
          tavio_start_switches (640 µm PMOS, 320 µm NMOS, matching dummy on COILN);
          tavio_comp sees COILN cross COILP through a phase lead, and its gain-stage node (CROSSING)
          sets a VDEC kick latch that opens the switches, while its output (XING) ends START
   LOOP:  tavio_pulsegen senses the tank peaks ─► tavio_drv ─► tavio_hbridge (4 x g5v0d10v5, 1.0 pF)
                                          COILP ══ coil 200 nH, 9.1 pF, Q 20 (off-chip) ══ COILN
```

The kick carries the start-up. At the differential zero crossing the coil's current holds the whole kick
energy, so the switches are opened there and the first tank peak after the opening reaches 71 to 95% of
the burst's peak. The first injection is at that peak. The H-bridge, the start-up switches, the
comparator and the pulse generator are drawn (layout/tavio_layout.py). Every bench of the macro
simulates the first three from their extraction. The pulse generator's extraction does not yet hold the
macro's rows at every corner: with it, the injection efficiency and the amplitude at the end of 800 ns
fail at ss_cold, and the coil goes more than 0.3 V below VSS at tt as well. So the macro simulates the
pulse generator's schematic, and the other blocks stay schematics with estimated wire loads.

## Results

The figures come from `.ci/run` on a fresh clone of commit 3a9f66f (exit 0, 2508 s), in which every
bench simulates the H-bridge, the start-up switches and the comparator from their extraction and the rest
of the macro, the pulse generator included, from its schematic. signoff labels them "schematic", because
most blocks still are. No schematic-only run was made of this commit.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| startup: enable to 80% of peak (cycles) | at most 2 | 0.763 | 1.391 | 0.742 | met |
| eff_typ, eff_stretch: efficiency at tt | 55%, 62% stretch | 64.65% | | | met |
| eff_all: 8 mismatch samples at tt | at least 45% | 64.55 to 64.92% | | | met with the pulse generator's schematic, fails at ss_cold with its drawing |
| eff_corners: efficiency (own row) | at least 45% | 64.65% | 56.54% | 61.20% | met with the pulse generator's schematic, fails at ss_cold with its drawing |
| amp_end: amplitude at the end of 800 ns | at least 60% | 86.27% | 74.32% | 85.58% | met with the pulse generator's schematic, fails at ss_cold with its drawing |
| main_carrier: carrier (MHz) | 107.5 to 116.5 at tt | 108.86 | | | met |
| sense_stability: extra injection pulses | 0 | 0 | 0 | 0 | met |
| rail_excursion: coil beyond VSS or VDEC (own row, V) | at most 0.3 | 0.056 | 0.643 | 0.119 | pending |
| low_vdec_startup: 1320 ns from a drained decap (own row, cycles) | at most 2 | 0.813 | 1.949 | 0.785 | met |
| long_burst_overrun: 1320 ns enable sets OVERRUN (own row) | never | no | no | no | met |
| burst_timer: stuck enable to OVERRUN (own row, µs) | 1.4 to 2.6 | 1.971 | 2.317 | 1.593 | met |
| wake: PD release to settled (ms) | at most 2 | 0.697 | 1.224 | 0.418 | met |
| ibat_peak: battery current while refilling (µA) | at most 15 | 7.43 | 4.00 | 13.95 | met |
| ibat_avg: battery current once settled (µA) | at most 1 | 0.464 | 0.348 | 0.651 | met |
| cm_before_pulse: common-mode error (mV) | at most 50 | 7.3 | 13.0 | 4.0 | met |
| main_bursts: enables giving a full burst | 100% | 100% | 100% | 100% | met |
| div_en_count: PD release to DIV_EN, kit-cell sequencer (own row, µs) | 105 to 110.5 | 107.4 | 107.4 | 107.4 | met |
| pd_current: power-down at 70 C, worst supplies (nA) | at most 100 | 7.23 | 6.95 | 8.40 | met |
| pd_vdd_absent: VDD 0 V, VBAT 4.2 V, 70 C (own row, nA) | at most 100 | 0.16 | 0.08 | 0.38 | met |
| model_match, avg_power, seq_bench, seq_reset, flow rows | | | | | pending, not built |

The planted circuit fault (the diagonals' gate pulses swapped at the drivers) is caught by eff_typ, and
the planted layout fault (a comparator gate tied to the wrong net) by the comparator's LVS. The packet
bench runs the sequencer's RTL in Icarus beside the analog macro on transistors, and the seq_gates bench
keeps the kit-cell sequencer on the whole macro up to DIV_EN (design notes).

The kick's figures from the same run, extracted, burst bench (full decap) and burst_low (decap at 77% of
the battery):

| Figure | burst tt | burst ss_cold | burst ff_hot | burst_low tt | burst_low ss_cold | burst_low ff_hot |
|---|---|---|---|---|---|---|
| kick_share_pct: first peak after the opening over the burst's peak | 95.4 | 73.5 | 91.8 | 92.5 | 71.3 | 90.9 |
| kick_open_ns: opening after the zero crossing | -0.12 | 0.09 | -0.17 | 0.46 | 1.00 | 0.28 |
| kick_cm_dip_v: common mode below VDEC/2 | 0.13 | 0.15 | 0.11 | 0.18 | 0.48 | 0.08 |

The kick misses its 75% floor at ss_cold and opens 1.0 ns late from the drained decap there, and the coil
goes past VSS at ss_cold once the loop injects (its pulses last 1.4 to 1.5 ns there). These are on the
pending list. CI took 41.8 minutes of wall time on 8 cores, and its 51 runs 228.8 CPU-minutes, over the
200 aimed at (listed as ci_time).

Only `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on
the pending list, [signoff/pending](signoff/pending), which CI prints at the end of each run. The drawn
blocks have their own configurations (signoff/tavio_hbridge.toml, tavio_start_switches.toml,
tavio_comp.toml, tavio_pulsegen.toml), which check DRC in the kit's KLayout deck and Magic's rules, LVS,
extraction and one row on the block alone.

## Getting started

The project needs the machine's `signoff` command (the sign-off tool that judges every row), ngspice
with its Icarus Verilog co-simulation, Icarus Verilog, Yosys, KLayout's Python module, Magic, Netgen,
Python 3 and the SKY130 kit under `PDK_ROOT`. Everything else
is installed by the two commands below, which also do all set-up on a fresh machine.

```
make burst   # one burst at typical: its figures, and build/burst_tt.png
make test    # unit tests, the layouts, then signoff run on every configuration in signoff/
```

`.ci/run` runs `make test`, prints each bench's minutes, their sum and the sign-off's wall time, the pending list and the whole wall time, and
fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. Longer runs are make targets outside CI, and their results are
recorded in doc/: `make pmos_sweep`, `make vdd_ramp_case`, `make vdd_loss_case`, `make overrun_case`,
`make long_burst_case` and `make crossings`.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the two levels above them (tavio_core, tavio) |
| layout/ | the klayout.db script that draws the H-bridge, the start-up switches, the comparator and the pulse generator |
| rtl/ | the sequencer in SystemVerilog |
| scripts/, mk/ | sequencer synthesis, sign-off of every configuration, bench times, sweeps and cases |
| benches/ | ngspice decks of the macro, of the drawn blocks and of the kept cases, and the coil fixture |
| tavio/ | Python measurement code run after each bench, and the burst plot |
| tests/ | unit tests of the measurement code, synthetic cases and planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| cases/ | the configuration of the kept cases and crossings, which CI does not run |
| doc/ | datasheet, design review, design notes, kept cases, crossings, sweep and layout pictures |
