# Supply cases

The power-on reset and the divider foot described here were withdrawn after these runs, because the
packet bench at ff_hot then read a peak battery current of 15.14 µA against the 15 µA row. The macro's
supply is back to the RC power-on delay, so the case targets now run on that supply, and the figures
below belong to the commits they name.

This page records the power-on reset, the VDD-loss behaviour of the battery switches, and the kept cases
that run outside CI. Every figure is from the schematic, on one ngspice thread, through `signoff sim` with
the configuration `cases/tavio_cases.toml`, which includes the sign-off configuration and adds the case
benches and the crossing corners. Each table names the commit, deck and corners that made its figures.

## Power-on reset

EN, and with it the limiter, the divider, the VDDI header and the reset of the always-on flip-flops, is
held low until VDD has passed a level that a resistor divider and an NMOS threshold set. SENSE is 8/17 of
VDD (17 res_high_po segments of about 0.93 MΩ), and it drives a 0.42/1 µm NMOS against an 11 MΩ
res_high_po load at DETECT. A 1.8 pF MIM capacitor from DETECT to VDD keeps DETECT high on a fast VDD
step until the detector NMOS pulls it down. Once the reset is released, a PMOS shorts the top divider
segment, which lowers the falling threshold by about 6%. The divider is switched off by PD, so in
power-down DETECT rests at VDD and the detector draws only leakage.

The release level follows the NMOS threshold. It is highest at ss_cold, where the kit flip-flops also
need the most supply, and it stays below the 1.62 V minimum of VDD at every corner.

| Signal | Level while held | Level once released |
|---|---|---|
| SENSE | below the detector NMOS threshold | 8/16 of VDD (top segment shorted) |
| DETECT | VDD | VSS |
| HOLD | VDD | VSS |
| EN | VSS | VDD when PD is low |

Awake, the detector draws its divider and load currents from VDD. In power-down it adds nothing that
the pd bench can see.

## VDD lost while awake

The common-mode divider returns to VSS through a VDD-gated NMOS. Its foot (FOOT) drives a pull-down on
each battery shifter, beside the one that ABSENT drives. With VDD gone while the divider is closed, the
lower divider half lifts FOOT towards VCM and both battery switches open. The bound is 20 µs: in that time
the limiter can pass at most 0.3 nC (14.6 µA for 20 µs), which is well under 1% of the decap's charge. Note
that FOOT acts only while the divider is closed, so if VDD is lost in the first 20 clocks of wake-up, the
limiter switch opens only once ABSENT's leakage has lifted it (milliseconds, as before).

## Results

### Power-on reset (vdd_ramp_case)

`make vdd_ramp_case` runs the supply block with its two always-on flip-flops (benches/supply_block.spice)
on a VDD ramp from 0 V with PD low. The decks are benches/vdd_step.sp (1 µs ramp) and benches/vdd_ramp.sp
(1 ms ramp). Each flip-flop starts with its storage nodes at 0.3 V on the 1 side (.ic). The sequencer's
outputs are held low on VDDI, so READY here shows only the always-on gate. The figures are from commit
34a8324.

| Ramp | Corner | VDD at EN release | VDD at the flip-flops' release (RST_N) | Highest RST_N before EN | VDD current awake |
|---|---|---|---|---|---|
| 1 ms | tt | 1.207 V | 1.228 V | 0.2 mV | 270 nA |
| 1 ms | ss_cold | 1.311 V | 1.332 V | 0.2 mV | 223 nA |
| 1 ms | ff_hot | 1.072 V | 1.094 V | 0.3 mV | 333 nA |
| 1 µs | tt | 1.765 V (3.6 µs) | 1.799 V | 0.34 V | 270 nA |
| 1 µs | ss_cold | 1.597 V (6.5 µs) | 1.620 V | 0.35 V | 223 nA |
| 1 µs | ff_hot | 1.928 V (2.3 µs) | 1.979 V | 3 mV | 333 nA |

On the 1 µs ramp EN is released after VDD has settled, and the figure in parentheses is the time from the
start of the ramp. The highest RST_N is taken from VDD 0.6 V up to the EN release. The 0.34 V on the 1 µs
ramp is the flip-flop output following its rising supply before the reset has taken hold, and it stays
below the next gate's threshold at that supply.

As a control, benches/vdd_step_unreset.sp ties the flip-flops' reset input to VDD on the 1 µs ramp at tt.
RST_N then rises at VDD 0.71 V and is at 1.8 V by 1.5 µs, so the flip-flops do come up holding 1, and the
power-on reset is what clears them.

The run covers the reset release on the supply block only. The whole macro through the 380-clock count
was not run on a VDD ramp. benches/vdd_ramp_count.sp (`make vdd_ramp_count_case`, the supply block with
the synthesised sequencer on a 1 ms ramp) is written but was not run, so READY staying low until the
count is done is shown on a ramp by nothing yet. With VDD present at PD release, the overrun case below
shows READY rising at 1.9175 ms, 1.910 ms after PD falls.

### Power-down current with the power-on reset

The pd bench (benches/pd.sp, whole macro in power-down at 70 C) through the sign-off configuration, on the
circuit of commit c1ff695 (the supply cell is the same at 34a8324):

| Corner | VDD | VBAT | Power-down current | From VBAT | From VDD |
|---|---|---|---|---|---|
| ff_hot | 1.98 V | 4.2 V | 8.30 nA | 0.39 nA | 7.92 nA |
| tt | 1.98 V | 4.2 V | 7.24 nA | 0.16 nA | 7.08 nA |
| ff_hot (VDD absent) | 0 V | 4.2 V | 0.38 nA | 0.38 nA | 0.00 nA |

The limit is 100 nA (50 nA target). Only the highest supply pair was run at each corner, and the VDD 1.62 V
pairs and ss_cold were not run with this circuit.

### VDD lost while awake (vdd_loss_case)

`make vdd_loss_case` runs benches/vdd_loss.sp on the supply block: PD falls at 2 µs, the divider closes at
20 µs, and VDD falls from its corner value to 0 V in 1 µs at 50 µs. A switch counts as open when its gate is
within 0.3 V of the battery pin, and the time is taken from VDD crossing 0.5 V. The figures are from commit
34a8324.

| Corner | Limiter switch open | Divider switch open | FOOT 5 µs after | Battery current after | PD fall to EN |
|---|---|---|---|---|---|
| tt | 0.20 µs | 0.20 µs | 1.72 V | 0.41 nA | 3.1 µs |
| ss_cold | 0.59 µs | 0.59 µs | 1.44 V | 0.08 nA | 6.2 µs |
| ff_hot | 0.12 µs | 0.12 µs | 1.99 V | 1.38 nA | 1.8 µs |

Every corner is within the 20 µs bound. Before this change the same block run left both switches closed to
its end, 150 µs after the loss, at tt.

### Overrun from power-down (overrun_case)

`make overrun_case` runs benches/overrun.sp, the whole macro with its sequencer from power-down and an
empty decap at tt, as the packet bench starts. PD falls at 7.3 µs, and PPM_EN sticks high for 5 µs from
1.9413 ms. The figures are from commit 905d77a.

| Figure | Value |
|---|---|
| READY rises | 1.9175 ms |
| Enable to OVERRUN (burst timer) | 1.97 µs |
| OVERRUN to LOOP low | 1 ns |
| OVERRUN to READY and ARM low | 14.2 µs |
| READY low for | 101 clocks |
| ARM low for | 101 clocks |
| Enable fall to READY high again | 516 µs |
| Decap droop during the stuck enable | 29.8% (3.53 V to 2.48 V) |
| Coil swing from 1 µs after the enable falls | 23 mV |

The hold counts 100 clocks after the clock edge that enters it, so READY and ARM are low for 101 clock
periods. The enable falls long before the hold ends, so this case does not show the hold waiting for
PPM_EN to fall.

### Two long bursts at ff_hot (long_burst_case)

`make long_burst_case` runs benches/long_burst.sp, the whole macro with its sequencer from power-down and an
empty decap at ff_hot, with 1320 ns enables at 1.9413 ms and 250 µs later, each straddling a rising clock
edge. The deck measures each burst's peak differential swing, the time to 80% of it, and the lowest 10 ns
maximum of the swing from there until the enable falls. A burst is full when it reaches 80% of its peak
and that lowest maximum stays at or above 50% of the peak. The packet measurement (tavio.ppm) runs after
it for wake-up, battery current and its own burst yield.

This case did not finish. On commit 905d77a, started at 03:54 UTC on a machine loaded to about 12 runs on
8 cores, ngspice had not reached the end of the 2.19 ms transient after the bench's 90-minute limit and was
stopped, so it has no figures. The overrun case of the same length at tt took 89 minutes under the same
load. The bench now allows 180 minutes.

### Corner crossings

The crossing runs and their figures are on their own page, Corner crossings, which `make crossings` writes
(`CROSSING_BENCHES` and `CROSSING_JOBS` choose the benches and how many run at once, at most 2). This
first pass was run as three invocations of the same script on commit 34a8324. It covers burst at all four
crossings, burst_low at three (x_ff_passives_high was stopped unfinished), and pd at three
(x_ff_passives_high was not started). The timer bench was not run at any crossing, because a timer run
takes about 25 minutes and the time ran out.

The start-up misses its 2 cycles at every crossing (2.28 to 3.20 cycles in the burst bench, 2.92 to 4.90
in burst_low), for the reason already listed for the sign-off corners (see the design notes). Efficiency stays
at 54.7% or more and the end amplitude at 58.6% or more in every run that finished (burst_low at the slow
crossing is the low end of both). The burst measurement prints no extra_pulses figure, so sense_stability
has no value at any crossing. Power-down current stays under 10 nA at every crossing that ran, at the
crossing's own temperature.
