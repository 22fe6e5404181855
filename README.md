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

RESULTS_TABLE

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
