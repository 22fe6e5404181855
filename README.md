# Tavio

Tavio is a hard transmitter macro on SKY130 for the radio of a syringe-implantable sensor node. A rising
edge on PPM_EN starts a 112 MHz burst on an off-chip 1 x 8 mm² coil, and the burst lasts as long as PPM_EN
stays high. Each burst is paid for by the macro's own 1.3 nF MIM decap, which a 320 kΩ limiter refills from
the thin-film battery between pulses. A switched-capacitor kick starts the tank, and an H-bridge then tops
it up only near its voltage peaks, when its switches see almost no voltage. Between packets the macro is
powered down and draws nanoamps.

The circuit follows the transmitter of "A 10 mm³ Inductive Coupling Radio for Syringe-Implantable Smart
Sensor Nodes" (Section IV-A), re-designed for SKY130.

## Block diagram

```
 VBAT ──┬─[switch]─[limiter 320k]─┬─ VDEC ══ decap 1.3 nF
        └─[switch]─[divider 12M]──┼─ VCM ══ hold 60 pF ─[2 x 100k]─ COILP, COILN
 VDD ───[header, off in power-down]─ VDDI
 VDD (always on): power-on delay, EN = VDD present and PD low, READY gate, reset synchroniser

 CLK, PD ─► tavio_seq ── ARM, DIV_EN, READY ◄── BURST, OVERRUN ── tavio_ctrl
 PPM_EN ─────────────────────────────────────────────────────────► tavio_ctrl ─► START, LOOP
   START: tavio_startup kicks the tank (C1 at 0 V, C2 at VDEC), tavio_comp watches COILN cross COILP
   LOOP:  tavio_pulsegen senses the tank peaks ─► tavio_drv ─► tavio_hbridge (4 x g5v0d10v5, 1.0 pF)
                                          COILP ══ coil 200 nH, 9.1 pF, Q 20 (off-chip) ══ COILN
```

## Results

Every figure below is from the schematic (no block is drawn yet, so nothing is extracted), simulated
in ngspice by `signoff run signoff/tavio.toml` on the commit that added this table (the bench folders
are `build/signoff/tavio/spec/BENCH/CORNER`). The tt column is the typical corner, and the worst column
names the corner that set it. Rows marked pending are on the pending list with their reasons. The ppm
rows were taken again at every corner after the packet bench moved to ngspice's default tolerance:
the same figures within 1 mV and 0.01 µA, except main_bursts (0% at tt, where both bursts now start in
2.42 and 2.44 cycles, and 50% at ff_hot).

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| startup: enable to 80% of peak | at most 2 cycles | 1.87 | 3.68 at ss_cold | pending |
| eff_typ: injection efficiency at tt | at least 55% | 64.5% | | met |
| eff_all: efficiency over 8 mismatch samples | at least 45% | 64.2% (worst sample) | | met |
| eff_corners: efficiency at every corner (own row) | at least 45% | 64.5% | 54.6% at ss_cold | met |
| eff_stretch: efficiency at tt, stretch goal | at least 62% | 64.5% | | met |
| amp_end: amplitude at the end of 800 ns | at least 60% | 87.2% | 73.8% at ss_cold | met |
| main_carrier: carrier of the whole circuit | 107.5 to 116.5 MHz | 110.2 MHz | | met |
| wake: power-down release to settled | at most 2 ms | 1.35 ms | 1.73 ms at ss_cold | met |
| ibat_peak: battery current while refilling | at most 15 µA | 10.1 µA | 14.07 µA at ff_hot | met |
| ibat_avg: battery current once settled | at most 1 µA | 0.42 µA | 0.46 µA at ss_cold | met |
| cm_before_pulse: coil common mode before each enable | at most 50 mV | 3.0 mV | 42.9 mV at ff_hot | met |
| main_bursts: enables giving a full burst | 100% | 0% | 0% at tt and ss_cold, 50% at ff_hot | pending |
| pd_current: power-down current at 70 C | at most 100 nA | 7.3 nA | 8.5 nA at ff_hot | met |
| pd_vdd_absent: VDD at 0 V, VBAT 4.2 V, 70 C (own row) | at most 100 nA | 0.16 nA | 0.38 nA at ff_hot | met |
| long_burst_overrun: a 1320 ns enable sets OVERRUN (own row) | never | no | | met |
| burst_timer: stuck enable to OVERRUN (own row) | 1.4 to 2.6 µs | 1.97 µs | 1.59 µs at ff_hot | met |
| low_vdec_startup: 1320 ns burst from a drained decap (own row) | at most 2 cycles | 2.38 | 6.02 at ss_cold | pending |
| model_match, avg_power | 10%, 25 µW | | | pending, the model is not built |
| seq_bench, seq_reset, flow rows | | | | pending, not built |

At tt the burst draws 2.16 nJ from the decap and puts 1.39 nJ into the coil's loss, with a peak
differential swing of 3.30 V from a 3.6 V decap. The planted fault (the diagonals' gate pulses swapped
at the drivers) is caught by eff_typ, which falls to 3%.

Only `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on
the pending list, [signoff/pending](signoff/pending), which CI prints at the end of each run.

## Getting started

The project needs the machine's `signoff` command (the sign-off tool that judges every row), ngspice,
Yosys, Python 3 and the SKY130 kit under `PDK_ROOT`. Everything else is installed by the two commands
below, which also do all set-up on a fresh machine.

```
make burst   # one burst at typical: its figures, and build/burst_tt.png
make test    # unit tests, then signoff run on every configuration in signoff/
```

`.ci/run` runs `make test`, prints the pending list and the wall time, and fails on `SIGNOFF FAIL` or
`SIGNOFF ERROR`.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the two levels above them (tavio_core, tavio) |
| rtl/ | the sequencer in SystemVerilog |
| scripts/, mk/ | synthesis of the sequencer to sky130_fd_sc_hd cells and its SPICE netlist |
| benches/ | ngspice decks (burst, ppm, pd) and the coil fixture |
| tavio/ | Python measurement code run after each bench, and the burst plot |
| tests/ | unit tests of the measurement code, synthetic cases and planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes |
