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
 VDD ───[header, off in power-down]─ VDDI
 VDD (always on): power-on delay, EN = VDD present and PD low, READY gate, reset synchroniser

 CLK, PD ─► tavio_seq ── ARM, DIV_EN, READY ◄── BURST, OVERRUN ── tavio_ctrl
 PPM_EN ─────────────────────────────────────────────────────────► tavio_ctrl ─► START, LOOP
   START: tavio_startup kicks the tank through tavio_start_switches (C1 at 0 V, C2 at VDEC),
          tavio_comp watches COILN cross COILP
   LOOP:  tavio_pulsegen senses the tank peaks ─► tavio_drv ─► tavio_hbridge (4 x g5v0d10v5, 1.0 pF)
                                          COILP ══ coil 200 nH, 9.1 pF, Q 20 (off-chip) ══ COILN
```

The H-bridge, the start-up switches, the comparator and the pulse generator are drawn
(layout/tavio_layout.py). Every bench of the macro simulates the first three from their extraction. The
pulse generator's extraction does not yet hold the macro's rows at every corner, so the macro simulates
its schematic, and the other blocks stay schematics with estimated wire loads.

## Results

The extracted figures come from `.ci/run` on a fresh clone of commit 3765e90, in which every bench
simulates the H-bridge, the start-up switches and the comparator from their extraction and the rest of the
macro, the pulse generator included, from its schematic. The schematic figures come from
`signoff sim signoff/tavio.toml burst --schematic` on the same commit, one run a corner. The packet,
burst_low, pd and timer benches were not run on the schematic, and a blank cell was not run. signoff itself labels the
extracted column "schematic", because most blocks still are.

| Row | Limit | tt sch | tt ext | ss_cold sch | ss_cold ext | ff_hot sch | ff_hot ext | Status |
|---|---|---|---|---|---|---|---|---|
| startup: enable to 80% of peak (cycles) | at most 2 | 1.85 | 1.90 | 3.61 | 3.68 | 1.73 | 2.22 | pending |
| eff_typ: injection efficiency at tt | at least 55% | 65.2% | 64.4% |  |  |  |  | met |
| eff_all: 8 mismatch samples at tt, worst | at least 45% |  | 64.3% |  |  |  |  | met |
| eff_corners: efficiency at every corner (own row) | at least 45% | 65.2% | 64.4% | 57.2% | 56.6% | 61.7% | 61.2% | met |
| eff_stretch: efficiency at tt, stretch | at least 62% | 65.2% | 64.4% |  |  |  |  | met |
| amp_end: amplitude at the end of 800 ns | at least 60% | 87.6% | 87.4% | 77.1% | 76.5% | 85.8% | 85.6% | met |
| main_carrier: carrier (MHz) | 107.5 to 116.5 at tt | 110.59 | 110.01 | 105.72 | 105.17 | 112.46 | 111.85 | met |
| sense_stability: extra injection pulses | 0 | 0 | 0 | 0 | 0 | 2 | 1 | pending |
| rail_excursion: coil beyond VSS or VDEC (own row, V) | at most 0.3 | 0.29 | 0.28 | 0.90 | 0.81 | 0.24 | 0.25 | pending |
| low_vdec_startup: 1320 ns from a drained decap (own row, cycles) | at most 2 |  | 2.38 |  | 4.92 |  | 2.26 | pending |
| wake: PD release to settled (ms) | at most 2 |  | 0.681 |  | 1.198 |  | 0.492 | met |
| ibat_peak: battery current while refilling (µA) | at most 15 |  | 7.43 |  | 4.00 |  | 14.04 | met |
| ibat_avg: battery current once settled (µA) | at most 1 |  | 0.464 |  | 0.345 |  | 0.630 | met |
| cm_before_pulse: common-mode error (mV) | at most 50 |  | 9.0 |  | 15.5 |  | 43.2 | met |
| main_bursts: enables giving a full burst | 100% |  | 100% |  | 0% |  | 0% | pending |
| pd_current: power-down at 70 C, worst supplies (nA) | at most 100 |  | 7.21 |  | 6.84 |  | 8.60 | met |
| pd_vdd_absent: VDD 0 V, VBAT 4.2 V, 70 C (own row, nA) | at most 100 |  | 0.16 |  | 0.08 |  | 0.38 | met |
| burst_timer: stuck enable to OVERRUN (own row, µs) | 1.4 to 2.6 |  | 1.970 |  | 2.323 |  | 1.596 | met |
| long_burst_overrun: 1320 ns enable sets OVERRUN (own row) | never |  | no |  | no |  | no | met |
| model_match, avg_power | 10%, 25 µW | | | | | | | pending, the model is not built |
| seq_bench, seq_reset, flow rows | | | | | | | | pending, not built |

At tt the extracted burst draws 2.15 nJ from the decap and 0.87 nJ from VDD, and puts 1.39 nJ into the
coil's loss with a peak differential swing of 3.28 V from a 3.6 V decap. Start-up misses its 2 cycles at
ss_cold and ff_hot because the injection instant does not follow the tank over the corners (0.3 ns late at
ss_cold, 0.9 ns early at ff_hot) and the kick's own half cycle gets no injection. The loop was redesigned
five times to fix that, and each attempt started later than the first cut (doc/design_notes.md), so the
first cut is kept and the rows stay on the pending list. In the packet both enables at tt give a full
burst, because the limiter is now a current mirror that refills the decap within about 120 µs. At ss_cold
and ff_hot both enables start too late, as in the burst bench, so main_bursts is still open. The planted
circuit fault (the diagonals' gate pulses swapped at the drivers) is caught by eff_typ, and the planted
layout fault (a comparator gate tied to the wrong net in the layout script) by LVS.

The limiter departs from the plan, which has a 330 kΩ resistor. A resistor that keeps the refill peak
under 15 µA at ff_hot leaves the decap 0.27 V low 250 µs after a burst at tt, and from there the burst
took 2.35 cycles to start. The mirror holds the refill at about 4 µA at ss_cold, 7 µA at tt and 12 µA at
ff_hot. The VCM hold was cut from 60 pF to 14.5 pF so that the coil common mode follows the battery pin
back after the refill, and the VBAT decoupling doubled to 10.8 pF.

The pulse generator lost its estimated wire loads when it was drawn, because its LVS compares the
schematic with the drawing. Its schematic then fires one extra injection pulse at ff_hot in the macro
(two with every block schematic), so sense_stability is open. Its extraction is not yet usable in the
macro. With the first drawing the burst bench read 2.35 cycles to 80% at tt and 32.9% efficiency at
ss_cold, and a second drawing that passed its own rows missed amp_end at ss_cold (doc/design_notes.md).
Its own configuration passes DRC, LVS and extraction, and its row on missing or extra pulses is open.

That `.ci/run` took 4429 s (74 minutes) of wall time on 8 cores, over the 40 minutes aimed at and the 60
allowed. The packet bench sets it at 61 minutes a run, most of it the 2.2 ms clocked wake-up. A single
fast clock edge would halve the wake-up's cost but moved the packet's figures, and a clock switched from
single to segmented edges ran slower than the committed one, so neither was adopted. It is on the pending
list as ci_time.
Only `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on
the pending list, [signoff/pending](signoff/pending), which CI prints at the end of each run. The drawn
blocks have their own configurations (signoff/tavio_hbridge.toml, tavio_start_switches.toml,
tavio_comp.toml, tavio_pulsegen.toml), which check DRC in the kit's KLayout deck and Magic's rules, LVS, extraction and one row
on the block alone.

## Getting started

The project needs the machine's `signoff` command (the sign-off tool that judges every row), ngspice,
Yosys, KLayout's Python module, Magic, Netgen, Python 3 and the SKY130 kit under `PDK_ROOT`. Everything else
is installed by the two commands below, which also do all set-up on a fresh machine.

```
make burst   # one burst at typical: its figures, and build/burst_tt.png
make test    # unit tests, the layouts, then signoff run on every configuration in signoff/
```

`.ci/run` runs `make test`, prints each bench's wall time, the pending list and the whole wall time, and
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
