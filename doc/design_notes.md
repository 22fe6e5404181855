# Design notes

Each entry is a failure met while the first cut was brought up, with its cause and the fix that went in.

## PMOS gates driven through a coupling capacitor were too weak

A MIM capacitor from a VDDI inverter onto the PMOS gate, with a keeper to VDEC, costs almost no VDEC
energy, but the gate then swings only about 1.6 V below VDEC. A 200 µm pfet_g5v0d10v5 at that drive
carries about 4.5 mA in saturation, far less than the 340 µm NMOS on the other side of the diagonal, so
the coil common mode collapsed to about 0.5 V and the tank settled at 2 V with 23% efficiency. The PMOS
gate now swings the full 0 to VDEC. A thick-oxide NMOS driven from the NMOS gate signal pulls it down, so
the falling edge needs no level shifter, and a PMOS whose gate is coupled from a VDDI window pulls it back
up right after the pulse.

## Single-ended slope sensing fired both diagonals

Two single-ended sense inverters, one on each coil terminal, also respond to common-mode steps, and each
H-bridge edge makes one. Both diagonals then fired together. The sense is now compared differentially, and
a latch lets the diagonals only alternate, with a hold-off of about 2.5 ns after each pulse because the
injection itself disturbs the sensed slope for a moment.

## Start-up connect switches of 40 and 20 µm took 4 ns to transfer the kick

The kick must land well inside the first half cycle (4.5 ns). The connect switches are now a 160 µm PMOS
and an 80 µm NMOS, which transfer the start capacitors' charge in about 1 ns.

## The comparator tripped falsely at the start of the second burst

With EN low, the comparator's mirror drains were left floating, and the next START found them at a level
that read as a crossing. A small shifter from EN now holds them at VDEC while EN is low, and the output is
gated by EN and by a copy of EN delayed by about 0.5 ns.

## Long-channel PMOS current sources leaked far more than expected

A pfet_01v8 of W 0.42 µm and L 40 µm conducted 272 nA at 1.8 V in the kit's models, so it could not serve
as the slow current source of the power-on delay. The delay is now 4 MΩ of res_high_po charging 1.8 pF.

## Switch-on spikes through the battery resistance

Each VBAT switch drew 20 to 35 µA for a moment as it charged the limiter and divider nodes, because every
such charge goes through the battery's source resistance. A 5.4 pF MIM capacitor on VBAT inside the macro
now supplies it.

## The burst envelope counted bond-wire ringing as half cycles

The first burst measurement took every local extreme of COILP - COILN as a tank peak. The 1 nH bond wires
and 0.15 pF pads ring near 3 GHz at each H-bridge edge, which makes small extremes near the zero crossings,
and the ring-down end was then found 3 ns after the enable fell. The envelope now splits half cycles where
the voltage leaves a band of 2% of its largest magnitude, and takes one peak in each.

## The PMOS released after the NMOS and pumped the common mode up

With the PMOS gate restored slowly, the PMOS of a diagonal still conducted after its NMOS had let go.
That pushed the coil common mode up to 2.45 V, and the PMOS drain diodes clipped the high terminal at
VDEC + 0.6 V every half cycle, which cost about 6.5 pJ a cycle. The NMOS gate is now held about 0.4 ns
past the end of the pulse, so the NMOS always releases last. Efficiency at tt rose from 55% to 62%.

## A burst pumped the hold capacitor through the coil bias resistors

The common-mode excursion of a burst drove charge into the VCM hold capacitor through the 100 kΩ coil
bias resistors. VCM moved by several hundred mV and was still 53 mV off 250 µs later at ss_cold. The bias
resistors are now 500 kΩ each, and the error before the second enable is 7 mV at tt.

## The sequencer's flip-flops missed a clock edge in the ppm bench

At ff_hot the sequencer miscounted (199 to 193) and never raised READY. ngspice had taken one 1.2 ns step
across a whole clock edge, too coarse for the kit flip-flops' internal nodes, and some of them kept their
old state. The bench's clock edges are now drawn as 100 ps segments, so ngspice puts a time point on each,
and the count is right at every corner.

## The injection instant followed the corners

The first trigger had about 1.7 ns of spread from ff_hot (early) to ss_cold (late): a passive phase-lead
network whose resistor and capacitor move with their own corners, and seven logic stages after the
preamplifier. The chain after the trigger is now two stages to the pulse and two in the driver, the
DCODE loads are 2 fF units, and the preamplifier runs at three times the bias. The spread is now about
1.25 ns, which still misses the ±0.35 ns budget at ss_cold and ff_hot. What remains is mostly the passive
corners acting on the phase lead.

## The injection error was read against a peak the injection made

The first injection-timing measurement took the nearest local extreme of the coil voltage as the tank
peak. A late injection clamps the waveform and makes an extreme of its own, so a 1 ns late injection read
as on time. The peak is now placed midway between the zero crossings around it.

## The drawn comparator was slower than its schematic

The first drawn comparator took 1.42 ns from the coil crossing to OUT at tt, against 0.60 ns for its
schematic. Every net had a met3 track of its own in one channel above the device row, so mirror, sense, high
and level each carried 15 to 20 fF. The tracks of a stage's input and output also ran side by side for up to
40 µm, which added Miller capacitance (5.5 fF from high to level, 2.7 fF from crossed to out_b). The devices
are now placed in the order of the signal path, and nets that lie far apart along the channel share a row,
so the moving nets get the lowest rows and short stubs. No stage's input and output take adjacent rows, the
kit cells' own nets (crossed, out_b) run on two short tracks just above the kit row, and xgain_p is drawn as
two 3 µm fingers to lower the channel. The extracted delay is now 0.95 ns at tt, 1.24 ns at ss_cold and
0.85 ns at ff_hot.

## Dummies of the input pair tied to VSS failed LVS

The dummy fingers at both ends of the interdigitated input pair share a diffusion stripe with the pair's
source. With their gates on VSS, each was an nfet from common to common that the schematic does not have, and
LVS counted one device more in the layout. The dummy gates are now tied to the outer source stripes, so each
dummy has its gate, source and drain on common and is dropped as a shorted device. It stays off because its
gate sits at its source.

## The macro simulated the start-up switches from their schematic

With tavio_startup listed as a leaf in the macro's configuration, signoff took the switches from the
start-up's own schematic, and their extraction never reached the macro's benches. The start-up is now
included by the core, like the levels above it, and only the switches are listed. The kit cells that the
start-up uses are listed as cells of their own.

## A slow-ramp clock made the sequencer miss its count

To cut the packet bench's clocked wake-up, the clock was drawn with 20 ns ramps into its kit buffer and
no forced points, on the idea that the buffer still gives the flip-flops a sharp edge. That took 4.4
times fewer iterations over the first 130 µs at tt, and the divider closed on time there. The whole
packet then failed at every corner: READY never rose, because a flip-flop had missed an edge somewhere
in the 380-clock count. A 20 ns ramp with a 1 ns fast segment around the buffer's threshold still
failed at ff_hot, and so did a plain 2 ns edge at a 2.5 µs step cap. The clock edges stay drawn as 20
segments of 100 ps, without the flat points after each edge, and with a 2.5 µs step cap, which closes
the divider on time at ff_hot. The packet now prints ready_ms, so a miscount shows as a READY time other
than 1.9 ms after reset.

## The redesigned injection loop started later than the first cut

A second loop was drawn on the schematic to take in findings V1 to V4 and W2: an open-loop pulse of A
from the connect edge, DCODE as a phase-lead trim (units of lead resistance steered between SENSE and
VSS against a fixed lag and the slope cap), one-shot pulses built the same way for A and B, and a copy of
the bridge PMOS that held GN until the PMOS was off. The trim worked on a driven tank at tt, where the
trigger edge of A moved from +0.77 ns at 4'b0000 through -0.12 ns at 4'b1000 to -0.58 ns at 4'b1111
against the peak. In the burst the loop started in 3.4 to 4.3 cycles at tt and did not run at ss_cold
(efficiency 3 to 8%), so the cells went back to the first cut's loop. The redesign stays in the history
of this branch. The entries below are the failures met on the way, each with the cause that was found.

## The open-loop pulse pulled the coil common mode down

With the start capacitors attached, the NMOS half of diagonal A empties COILN and C1 in about 0.1 ns,
while the PMOS half at 60 Ω charges COILP and C2 several times slower. By hand estimate the NMOS carries
13 mA against 7 mA for the PMOS at ss_cold. The common mode fell to about 0.5 V, the comparator then tripped 2 to
3 ns after the crossing or not at all, and LOOP missed the first peak of B. Firing A in the kick's own
half cycle needs the NMOS of that pulse held back, for example a PMOS-only open-loop pulse, which the
driver's ports do not allow today.

## Holding the NMOS until its PMOS was off pulled the common mode down too

The PMOS-off detector made the NMOS release last at every corner, but at the small swings of the first
cycles the NMOS then clamped the low terminal for 0.5 to 1.5 ns after the PMOS, while the tank swung on.
The common mode fell by about 1.3 V at tt after the first injection, and GN lasted 1.2 to 1.9 ns. The
NMOS hold has to stay short until the tank swings near the rails.

## The common-mode step reached SENSE through the phase-lead resistors

The phase-lead and phase-lag resistors of the trim network, 50 µS together at the nominal code, carry a common-mode
step into SENSE, and their block caps kept it there for their time constant. With 25 ns block caps EDGE
stuck for 10 ns after the first injection at ss_cold, with 8 ns block caps it still stuck for 8 ns at
tt, and 2.5 ns block caps did not bring the start-up below 3.8 cycles. A trim network that rejects the common mode (mirrored networks into a differential
preamplifier) would remove this path.

## The DCODE units shared one block cap and leaked into SENSE

In the first trim network the four code units shared one block cap. Units steered into SENSE and units
dumped to VSS then formed a DC path, and by hand estimate about 12 µA moved the preamplifier off its
trip point. A fired about 1 ns late and B 0.4 ns late, with a wide spread. Each unit was given its own block cap.

## A short pulse never opened the PMOS restore window

The restore window is the end of P ANDed with a copy of P delayed by four slow inverters. A 0.5 ns pulse
did not get through that chain, and B's PMOS gate stayed low for 7 ns until A's keeper lifted it. A
skewed inverter that follows P up at once and lets go about 1 ns later opens the window whatever the
width of P. In the first cut's loop this changed start-up and efficiency by less than 2% at tt but
raised the excursion above VDEC from 0.29 to 0.44 V, and it was not kept.

## A faster PMOS restore made the burst worse

A two-gate NAND on the coupling cap alone gave 2.30 cycles at tt and 20.7% efficiency at ss_cold, and
with a 150 µm pull-up and a 0.1 pF boost cap on GP as well 2.77 cycles and 21.8%, against 1.86 cycles
and 53.2% for the first cut on the same 300 ns burst. The cause was not found in the time available.

## The first connect-edge detector shorted the connect phase

The connect-edge port was first called CON, and ngspice joined it to the internal con net, whose name
differs only in case. Two drivers fought, the connect switches never closed and no burst started.

## EDGE drew crowbar current between bursts

In the redesigned pulse generator EDGE sat near mid-rail on the starved rails while LOOP was low, and
the gates it drove drew about 120 µA from VDD at ff_hot. Gating every gate on EDGE with LOOP brought
the pulse generator and drivers to 0.4 µA at tt on a driven-tank testbench.

## Release order and DCODE range of the first cut's loop

Both were taken from the burst bench on the schematic, with the NMOS and PMOS gates saved, on the loop
as it stands. The release order is the NMOS gate falling through VDDI/2 minus the PMOS gate rising
through VDEC/2, as the median over the burst. It is negative everywhere, so the NMOS lets go first.

| Diagonal | tt | ss_cold | ff_hot |
|---|---|---|---|
| A | -0.09 ns | -0.23 ns | -0.05 ns |
| B | -0.36 ns | -0.29 ns | -0.32 ns |

DCODE moves the injection by 0.06 ns from end to end at tt, far less than the corner spread.

| DCODE | A against its peak | B against its peak |
|---|---|---|
| 4'b0000 | -0.447 ns | -0.526 ns |
| 4'b1000 | -0.412 ns | -0.506 ns |
| 4'b1111 | -0.386 ns | -0.489 ns |

## The power-on delay released the reset on a slow VDD ramp

The first power-on delay was 4 MΩ of res_high_po charging 1.8 pF, which holds EN low for about 5 µs
after a VDD step. On a 100 µs ramp the capacitor follows VDD, so EN rose at VDD 0.66 V and the always-on
flip-flops left reset at a supply too low to trust. It is now a level detector: a switched res_high_po
divider (17 segments of about 0.93 MΩ, SENSE at 8/17 of VDD) drives a long NMOS against an 11 MΩ load,
and EN stays low until SENSE crosses that NMOS's threshold. The divider is switched off by PD, so in
power-down it costs only leakage. A PMOS shorts the top segment once the reset is released, which gives
about 6% of hysteresis.

## The level detector never released at ss_cold

With SENSE at 6/16 of VDD the release was 1.49 V at tt and 1.33 V at ff_hot, and at ss_cold it stayed
above the 1.62 V supply, so EN never rose. The detector's threshold is an NMOS threshold, which moves
about 1.2 times from ff_hot to ss_cold. SENSE is now 8/17 of VDD, and the release on a 1 ms ramp is
1.21 V at tt, 1.31 V at ss_cold and 1.07 V at ff_hot.

## The level detector released at once on a fast VDD step

On a 1 µs ramp the 11 MΩ load and the resistor bodies held DETECT near VSS for microseconds, which reads
as VDD present, so EN rose at VDD 0.94 V. A 1.8 pF MIM capacitor from DETECT to VDD now lifts DETECT with
VDD, and only the detector NMOS pulls it down, once SENSE is past its threshold.

## The battery switches stayed closed for milliseconds after VDD was lost

The VDD-absent node ABSENT was lifted by the off-state leakage of a PMOS, which took 1.4 ms at ff_hot and
3.4 ms at tt, and longer when cold, so the limiter and divider stayed closed long after VDD was gone. The
divider now returns to VSS through a VDD-gated NMOS, and its foot (FOOT) drives a second pull-down on
each battery shifter. With VDD gone the lower half of the divider lifts FOOT towards VCM and both switches
open within 0.7 µs at every corner. FOOT can act only while the divider is closed, so in the first 20
clocks of wake-up the limiter switch still relies on ABSENT's leakage.

## Moving ABSENT to the divider foot closed the limiter with VDD absent

The first version of that fix used ABSENT itself as the divider foot, with a 1 µm NMOS to VSS in place of
the weak 0.42/2 µm one. With VDD at 0 V in power-down the stronger NMOS leaked ABSENT down to 0.1 V, the
limiter shifter came up on from the operating point, and the pd bench drew 8.8 µA from the battery at
ff_hot (VDD 0 V, VBAT 4.2 V, 70 C). ABSENT and its weak NMOS are back as they were, and FOOT is a node
of its own, which brought that case back to 0.38 nA.

## Start-up misses its 2 cycles at every crossing

The crossing runs at ss with typical passives (0 C, VDD 1.62 V, VBAT 3.0 V) and at ff with VDD 1.62 V and
VBAT 3.0 V at 70 C give 3.08 and 2.36 cycles from enable to 80% of peak in the burst bench, and 4.90 and
2.92 cycles from the drained decap of the burst_low bench. The two crossings of passives against
transistors give 3.20 and 2.28 cycles in the burst bench. The cause is the one already listed for the
sign-off corners: the injection instant moves with the corners (0.11 ns late at the slow crossing and
0.73 ns early at the fast one, against the ±0.35 ns budget), so the first injections miss the tank peaks.
No fix is made here, because the loop is being redesigned, and the crossings are to be run again on it.

## The level-sensing reset raised the battery's switch-on spike

With the level-sensing power-on reset and the divider foot in the supply, the packet bench at ff_hot read
a peak battery current of 15.14 µA, against 14.07 µA with the RC power-on delay and a 15 µA row. The
peak is a single spike at the moment EN rises, 2.4 µs after PD is released, on top of the limiter's
14.05 µA. The cause inside the new supply was not found in the time available, so the supply went back
to the RC delay and both fixes are open again. The figures of the withdrawn design stay in the kept-case
records.

## Lighter bench settings against the committed ones

The burst bench on KLU with a 25 ps step cap was run against the committed 10 ps cap on the schematic at
every corner. Start-up moved by at most 0.0024 cycles (3.5814 to 3.5838 at ss_cold), efficiency by at
most 0.13%, the amplitude at the end by at most 0.17% and the carrier by 0.02%. The rail excursion moved
by 1.6% at ss_cold (0.816 to 0.830 V) and 2.5% at ff_hot (0.371 to 0.362 V), and the injection timing by
up to 23 ps at ff_hot, so those two figures do not meet the 0.5% rule at 25 ps. The timer bench keeps its
tolerance and 50 ps cap and only stops at 4.8 µs, which moves nothing before that time, and it read 1.970,
2.323 and 1.596 µs against 1.97, 2.32 and 1.59 µs before. The packet bench's committed deck did not run to
its end in this session (two runs were stopped to free the cores and the ff_hot run at 73 CPU-minutes), so
its new deck was compared only with the previous release's printed figures at tt and ss_cold (wake-up,
peak and settled battery current, common mode), which it matched to the printed digits. The pd bench now
saves only the two supply currents, which changes no computed value.

## The second enable of a packet starts from a decap still low

In the packet bench at tt the 150 ns enable takes 2.31 cycles to reach 80% of its peak, against 1.90 for
the 800 ns enable (run ppmnew_tt, schematic with the three drawn blocks extracted). VDEC is 3.29 V before
the second enable and 3.56 V before the first, because 250 µs of recharge through the battery limiter does
not refill the decap after an 800 ns burst. The kick and every early injection scale with VDEC, and the
fourth tank peak, which decides the 2-cycle test, reaches 78.9% of the burst's peak instead of 80.8%. The
second burst therefore misses for the same reason as burst_low, and the fix is the faster start-up that
the loop redesign is for.

## Larger start capacitors gain little

With the start capacitors doubled to 14.4 pF each, outside the architecture's 5 to 8 pF budget, the
burst bench at tt read 1.86 cycles to 80% of peak against 1.92, efficiency 64.56% against 64.8%, and a
rail excursion of 0.29 V (schematic with the three drawn blocks extracted, one run at tt only). The gain is
less than the 0.4 cycle that the misplaced first injections cost, so the capacitors stay at 7.2 pF.

## A single fast clock edge moved the packet's figures

The packet bench's wake-up alone (PD release to READY, 1.93 ms, no enables) was run with three clock
shapes. The committed edge of 20 segments of 100 ps took 333,710 iterations at tt. A single 100 ps edge,
with its corners as the only forced points, took 179,252 at tt, 173,055 at ss_cold and 207,717 at
ff_hot, and a single 50 ps edge took about the same. The divider closed at 112.5 µs and READY rose at
1.9125 ms in all seven runs, so no flip-flop missed an edge.

The whole packet was then run with the single 100 ps edge and with the committed deck at every corner
(runs edge_CORNER and old_CORNER, ppmnew_tt for the committed deck at tt, with the H-bridge, start-up
switches and comparator extracted and the pulse generator's schematic with its wire estimates). The single edge took 2,515 to 3,100 s a run against about
5,960 s for the committed deck, all five started together on a machine running 10 to 12 simulations on 8
cores.

| Figure | tt committed | tt single edge | ss_cold committed | ss_cold single edge | ff_hot committed | ff_hot single edge |
|---|---|---|---|---|---|---|
| wake_ms | 1.3527 | 1.3528 | 1.7287 | 1.7289 | 1.0250 | 1.0252 |
| ibat_peak_ua | 10.118 | 10.117 | 7.3088 | 7.3085 | 14.073 | 14.073 |
| ibat_avg_ua | 0.41539 | 0.4157 | 0.45931 | 0.4593 | 0.43516 | 0.43516 |
| cm_err_mv | 3.024 | 3.736 | 5.949 | 6.351 | 43.83 | 42.11 |
| first enable, cycles to 80% | 1.904 | 1.922 | 3.758 | 3.770 | 2.213 | no burst |
| second enable, cycles to 80% | 2.313 | 2.343 | 4.888 | 4.907 | 1.806 | 2.238 |
| burst_yield_pct | 50 | 50 | 0 | 0 | 50 | 0 |

The wake-up and battery figures hold to 0.1%, but the common mode before the enables moved by up to 24%
and the second start-up by 0.03 cycles at tt, and at ff_hot the first enable's kick was followed by no
growth at all with the single edge: the tank rang down from the kick. The likely path, not traced in the runs, is the edge's charge
through the kit buffer and the sequencer's cells into the supplies. The single edge was not adopted. At
ff_hot the first burst's start is marginal either way (2.21 cycles with the committed clock), which is
listed with main_bursts.

## Lighter power-down and timer settings

The pd bench averages the supply currents from 22.5 to 62.5 µs at a 10 ns step. At tt and 27 C a 100 ns
step moved ipd by 0.53%, a 40 ns step by 0.03% and a window ending at 42.5 µs by 0.002%. At 70 C, where
the row is judged (tt, VDD 1.62 V, VBAT 3.0 V), the 40 ns step read 5.537 nA against 5.461 nA on the same
tree, 1.4% apart, so it was not adopted. The short window was run at that point only after the pulse
generator had lost its wire estimates, and read 5.555 nA against 5.564 nA for the committed setting on
that tree (the fresh-clone .ci/run of 142b748), 0.16% apart. It was not run at the other corners and
supply points, so it was not adopted either. The figure is about 7 nA against a 100 nA row.

The timer bench at ngspice's default relative tolerance (1e-3 instead of the project's 1e-4) read 1.9698,
2.3227 and 1.5958 µs at tt, ss_cold and ff_hot against 1.9699, 2.3223 and 1.5939 µs, at most 0.12% apart,
and the 1320 ns enable set no OVERRUN in either (runs timer_rel3n_CORNER and timer_old_CORNER, pulse
generator's schematic). It took about 2,010 s a run against about 3,600 s on the same loaded machine, so
the timer bench now runs at the default tolerance.

## The drawn pulse generator is slower than its schematic

The pulse generator is drawn (154.8 x 25.7 µm) and passes DRC, LVS and extraction in its own
configuration, but its extraction carries about 300 fF of wiring. The nets that set the timing carry far
more than the 2 to 5 fF estimates of the schematic: SENSE 29 fF (about 10 fF of it the MIM bottom plates
to VSS and 9 fF to LEAD), EDGE 14 fF, AMP 13 fF, PA 9.5 fF, PB 13 fF and LAST_B 9 fF. Its own bench
(0.3 V of 112 MHz on each coil terminal) shows two effects:

| Corner | Pulses missing or extra, extracted | Schematic | PA width, extracted | Schematic |
|---|---|---|---|---|
| tt | 1 extra PA | 3 extra PB | 0.72 ns | 0.59 ns |
| ss_cold | 2 PB missing | 0 | 0.98 ns | 0.84 ns |
| ff_hot | 0 | 0 | 0.75 ns | 0.50 ns |

The hold chain that enables the other diagonal runs about 1 ns slower with its wiring, so at ss_cold the
window for B opens after B's trigger. Removing the wiring of any one group of hold nets from a copy of the
extraction brought the count back to 0, so the margin is thin. At tt EDGE trips again about 0.4 ns after
a trip at this small drive, in the schematic too, and a lighter EDGE made that visible. In the burst bench
with the pulse generator extracted, start-up read 2.35 cycles at tt and 3.63 at ss_cold, the pulses
lasted 1.09 and 0.89 ns at tt and 2.08 and 1.19 ns at ss_cold, the coil went 0.64 V past the rails at
tt, and efficiency fell to 32.9% at ss_cold with the carrier at 98.3 MHz (runs pgx_burst_tt and
pgx_burst_ss_cold). The fix is a hold that does not rest on four long-channel inverters and a redrawn
latch and hold region with short nets. Until then the macro's benches simulate the pulse generator's
schematic, which no longer has the wire-load estimates.

## A clock that is coarse until READY ran slower

To cut the packet bench's clocked wake-up without touching its bursts, the clock was drawn by a
behavioural source that followed a single 100 ps edge until a set time and the committed 20-segment edge
after it, with the single edge's corners placed on corners of the fine one. Two switch times were run at
every corner: 1.9 ms, just before READY, and 2.2 ms, ten clocks before the first enable (runs
ppm_CORNER in the h1 and h2 work trees, three blocks extracted, pulse generator schematic). All six were
still running after 90 minutes on a machine with 10 simulations on 8 cores, when the committed deck with
the current-mirror limiter had finished its ff_hot run in 66 minutes beside them, so they were stopped
without figures. The switched clock saved no time here, for a reason not traced, and the committed clock
stays.

## A redrawn pulse generator passed on its own but not in the macro

A second drawing of the pulse generator replaced the four 1 µm hold inverters by two of 1.5 µm, made each
output gate hold its own pulse (PAN = not((EDGE or PA) and GO_A), PB = not((EDGE and PBN) or STOP_B)),
lengthened the EDGE feedback resistor to 80 µm and shortened the pulse-end stages to 0.35 µm. Its own
configuration then passed at every corner, from the extraction (run pg_final): trigger delay 1.53, 2.99
and 1.31 ns and no missing or extra pulse at tt, ss_cold and ff_hot.

In the macro's burst bench with that extraction, the carrier fell and the late corner lost its drive.

| Corner | Start-up (cycles) | Efficiency | amp_end | Extra pulses | Rail excursion | Carrier |
|---|---|---|---|---|---|---|
| tt (run pg_burst2_tt) | 1.92 | 65.3% | 85.3% | 0 | 0.45 V | 108.85 MHz |
| ss_cold (run pgx_ss_cold) | 5.17 | 40.3% | 54.3% | 0 | 1.02 V | 101.65 MHz |
| ff_hot (run pgx_ff_hot) | 1.76 | 63.5% | 85.6% | 0 | 0.31 V | 111.04 MHz |

amp_end at ss_cold misses its 60%, and the same schematic with its wire loads left out, which the macro
would otherwise simulate, injected about 0.5 ns early at tt (efficiency 61.7%, 1.08 V past the rails, run
pg_burst_sch_tt). Neither was adopted. The macro keeps the first drawing's schematic, and its own
configuration keeps the first drawing with its open row on missed and extra pulses. The ff_hot run shows
that output gates which hold their pulse remove the extra pulse there, which is the direction for the
next drawing, together with a pulse end that tracks the carrier at ss_cold.

## The resistive limiter left the decap low for the second enable

In the packet at tt the 150 ns enable, 250 µs after the 800 ns one, found VDEC at 3.29 V against 3.56 V
before the first, because 320 kΩ on 1.3 nF recovers only 45% of a burst's droop in 250 µs. The burst
bench started from a decap at 91.4% of the battery took 2.35 cycles at tt against 1.87 from a full one
(run burst91_tt), so the refill, not the clock edge, made the second start late. A smaller resistor
would break the 15 µA refill peak at ff_hot.

The limiter is now a PMOS current mirror on the switched battery node: a 1 µm reference fed by 15 MΩ of
res_high_po and a 95 µm output, both 5 µm long, with 20 kΩ in series. It refills at a constant current
whatever VDEC is, about 12 µA at ff_hot, 6.6 µA at tt and 3.6 µA at ss_cold, from a deck of the limiter
alone. Its reference draws about 0.16 µA at tt there. A MIM capacitor from the mirror gate to its source holds
the output off while the switch closes. Two more changes came out of the packet runs:

- The first mirror (105 µm, 13 µA at ff_hot) read 15.6 µA at ff_hot. The peak sat on the divider's
  switch-on edge 112.5 µs in, about 2.6 µA for 100 ns through the battery resistance (run ppm_ff_hot in
  the lim work tree). The output is now 95 µm and the VBAT decoupling 10.8 pF instead of 5.4 pF.
- The refill draws 0.2 V from the battery pin through rbat while it runs, and the 60 pF VCM hold (180 µs
  through the divider) followed it and was still 17 mV off at the next enable at tt, against 3 mV with
  the resistor (run ppm_tt in the lim work tree). The hold is now 14.5 pF, so VCM follows the pin back
  within about 45 µs.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wake_ms | 0.681 (1.353) | 1.198 (1.729) | 0.492 (1.025) |
| ibat_peak_ua | 7.43 (10.12) | 4.00 (7.31) | 14.04 (14.07) |
| ibat_avg_ua | 0.464 (0.416) | 0.345 (0.459) | 0.630 (0.435) |
| cm_err_mv | 9.0 (3.2) | 15.5 (5.4) | 43.2 (43.6) |
| first and second enable, cycles to 80% | 1.89, 1.89 (1.89, 2.36) | 3.73, 3.77 (3.72, 4.94) | 2.25, 2.22 (2.25, 1.79) |
| burst_yield_pct | 100 (50) | 0 (0) | 0 (50) |

The figures come from the packet bench on the schematic with the H-bridge, start-up switches and
comparator extracted (runs ppm3_CORNER), with the resistive limiter's figures from the fresh-clone
`.ci/run` of 142b748 in parentheses. Both enables at tt now give a full burst. The burst bench moved
little (start-up 1.90, 3.68 and 2.22 cycles, efficiency 64.4%, 56.6% and 61.2%, runs burst_CORNER), and
power-down at ff_hot, 70 C, reads 8.60 nA at worst (run pd_ff_hot).

With the first mirror the first enable at ff_hot got no injection at all: the kick rang the tank to
0.89 V and it rang down, while the second enable ran a full burst. A single fast clock edge had done the
same with the resistor. That packet was run again to the end of the first enable with the control nodes
saved. START rose 0.8 ns after PPM_EN and fell about 4.7 ns later, within 1 ns after COILN had crossed COILP,
while the comparator's output never left 0 V and LOOP never rose, so the H-bridge was never enabled. The
comparator is powered only while START is high, so the start phase ended just before the comparator would
have tripped. START is cleared by XING, the START timeout, LOOP or ARM low, and the timeout also sets
LOOP. Which of the timeout and ARM cleared it, and why LOOP stayed low, was not traced, because ARM and the
timeout node were not saved. The first start at ff_hot is therefore marginal whatever
the limiter, and it is listed with main_bursts.

## The kick was too weak to carry the start-up

The first cut's 7.2 pF start capacitors and 160/80 µm connect switches brought the tank to only about a
fifth of the burst's peak, so the start-up rested on injections that came late at ss_cold. With ideal
gate timing, 36 pF capacitors and 640/320 µm switches gated from VDEC take the kick's first peak to 0.90
to 0.95 VDEC from a full decap and 0.87 to 0.89 VDEC from a decap at 77% of the battery, at every corner
(fixture sw/u20_f*). The drained decap costs only about 6%, so the PMOS gate is driven from VDEC and
carries no bootstrap. 28.8 pF did not reach the floor at ss_cold. C2's recharge lowers the efficiency at
tt from 64.4% to 63.2%.

## The NMOS connect switch closed first and pulled the coil to ground

In the first drive of the 640/320 µm switches the NMOS gate ran one stage ahead of the PMOS gate on
both edges. On closing, C1 pulled both terminals down to 0.01 and 0.15 V (a common-mode dip of 1.55 V),
and on opening the PMOS let go 0.3 ns after the NMOS, so COILN went 0.42 V above VDEC (run s1_tt,
schematic). The PMOS gate is now driven first, and the NMOS gate follows it.

## Either connect switch opening alone moves the common mode

With the NMOS gate following the PMOS gate through one inverter, the NMOS let go 0.15 to 0.3 ns late,
the common mode fell 0.54 V at the opening and COILP went 0.17 V below VSS (run s2_tt). With the NMOS
gate pulled down one stage ahead, the NMOS let go 0.1 ns first and the common mode rose 0.8 V, so the
pulse generator fired B 1.3 ns before the first peak (run s7_tt). The NMOS gate now has a small direct
pull-down from the kick latch (16 µm) and a follower on the PMOS gate that times most of its edge. The
common mode then stays within 0.15 V of VDEC/2 until the opening (run s8_tt, schematic).

## COILP carried twice the load of COILN

The 640 µm PMOS switch put 362 fF on COILP against 182 fF for the 320 µm NMOS on COILN (extracted, switches
off, coil at VBAT/2, run nodecap). A 320 µm NMOS dummy with gate and source on VSS brings COILN to 359 fF
at tt, 365 against 369 fF at ss_cold and 354 against 355 fF at ff_hot (runs nodecap3*).

## The kick latch held VDEC at 1.15 V

The first kick latch had an NMOS keeper on its set node that fought the clearing PMOS. The ready state's
operating point found the latch half set, with the crowbar drawing the limiter's whole current and VDEC
at 1.15 V, so no burst started (run s3_tt). The keeper is now enabled only while connect is commanded.

## XING was too short to set a loaded kick latch

XING lasts only about 0.4 ns before the end of START gates the comparator off. With the latch's set node
also driving the 96 µm gate drivers (about 0.3 pF), it fell only to 2.9 V in that time and recovered, so
the switches opened when START fell, 1.86 ns after the crossing (run s6_tt). The set node now drives
only the latch's own inverter.

## The comparator tripped late from a drained decap

With the kick pinning the coil common mode at VDEC/2 (1.16 V from a decap at 77% of 3.0 V at ss_cold),
the comparator's NMOS input pair had no headroom and tripped 2.9 ns after the crossing, against 0.5 to
0.8 ns from a full decap (fixture sw/c_f0.77). With its inputs biased at 1.8 V it took 0.71 ns, at 1.5 V
1.21 ns, at 1.2 V 4.7 ns. Each comparator input now follows its coil terminal through 50 fF and rests on
VCM through 36 kΩ, which also leads the crossing by about 0.5 ns at the kick's 63 MHz.

## From the drained decap the NMOS connect gate closed late

At ss_cold with VDEC at 2.31 V the NMOS gate waited for the PMOS gate to fall below VDEC - |Vtp| and
then rose in 1.3 ns. The PMOS switch alone lifted the coil to 2.3 V first and the kick reached 66% of
the burst's peak (run s7l_ss). The NMOS gate's pull-up is now released by a delayed copy of the connect
command instead of the PMOS gate's level.

## A runt injection pulse at the enable's fall left a bridge PMOS half on

In run s7_tt PPM_EN fell while B's pulse generator output was high. The cut pulse pulled GPB to 1.4 V
and the restore window never opened, so GPB sat between 1.4 and 2.6 V for over 10 ns and COILP rose
0.96 V above VDEC in the ring-down. It depends only on where the enable's fall lands in the carrier
cycle, and run s8_tt, with a slightly different phase, read 0.10 V. It lies in the pulse generator and
driver, and is listed with rail_excursion.

## The packet bench with its sequencer co-simulated

The packet bench runs tavio_rstsync and tavio_seq as one d_cosim instance of their RTL under Icarus,
through the wrapper benches/tavio_seq_cosim.sv, which `make seq` compiles. The analog core is the one
that cells/tavio.spice instantiates, on transistors. Each clock edge is one 2 ns segment, and the deck
sets `xtrtol=7`, because XSPICE otherwise forces trtol to 1 and takes about five times the time points.
The bridges take their loads, output resistance and clock-to-output delay from the kit's Liberty
(tt_025C_1v80) for the cells that the synthesised sequencer puts on each pin, and the fixture names each.
VDDI is sampled as an input, and while it is low the wrapper holds the sequencer in reset and drives its
outputs low, as kit cells without a supply would.

Both benches were run at tt on the analog circuit of 599aadc, the kit-cell sequencer with the deck of
that commit (run ppm_tt in its clean checkout) and the co-simulated one in a work tree whose cells were
checked equal to it (run probe).

| Figure | Kit-cell sequencer | Co-simulated |
|---|---|---|
| wake_ms | 0.681 | 0.68158 |
| ready_ms | 1.9052 | 1.9052 |
| ibat_peak_ua | 7.4325 | 7.4313 |
| ibat_avg_ua | 0.46351 | 0.46351 |
| cm_err_mv | 8.9565 | 8.9552 |
| burst_yield_pct | 100 | 100 |
| startup_1_cycles, startup_2_cycles | 1.8858, 1.8893 | 1.8854, 1.8891 |
| wall time | 65.1 min | 6.6 min |

The wake figure moves by 0.58 µs, less than one time step of the run. At ss_cold and ff_hot the
co-simulated bench on the same circuit took 6.1 and 7.7 minutes and read every figure within 0.1% of
the kit-cell figures of the fresh-clone `.ci/run` of 3765e90, except the second start-up at ss_cold
(4.24 against 3.77 cycles), a start that moved by as much with the clock's drawing alone. The gate
netlist still meets the analog in the seq_gates bench, which runs the whole macro with the kit-cell
sequencer from PD release to 1 µs past DIV_EN: DIV_EN rose 107.40 µs after PD release at every corner
(the project row div_en_count holds 105 to 110.5 µs), in 2.3 to 2.8 minutes a run.

## The timer bench spent half its time on the legal burst

The timer bench ran a 1320 ns enable, re-armed, and then held an enable high, about 3.8 µs of a running
tank at a 50 ps cap. The legal burst's check now sits in the burst_low bench, whose enable is the same
1320 ns, and the timer bench starts at the stuck enable and stops where OVERRUN has cut LOOP. On the
circuit of 599aadc at tt it read 1.96993 µs against 1.96977 µs for the previous deck (0.008%) in 6.3
instead of 10.7 minutes (runs timer3_tt and timer_new_tt). A 100 ps cap read 1.97016 µs and took as long
as 50 ps, so the cap stays.

## A coarser power-down step moved single supply points

The pd bench at a 100 ns step cap instead of 10 ns halved its time points at tt, 70 C. Its worst point
moved by 0.23%, but one supply point moved by 2.0% (7.1743 to 7.3175 nA, runs pd_tt and pd2, with the
start-up changes between them), and averages over other 20 µs windows of the same run move by up to 3%
because of the clock's slow effect on VDDI. The step stays at 10 ns.

## Off-state leakage pulled the coil's common mode down at ff_hot

With the 640/320 µm switches and their dummy, the packet bench at ff_hot read a common-mode error of
72 mV before each enable (limit 50 mV), and wake_ms had no value because the common mode never came
within 50 mV of half the battery (run r1/ppm, co-simulated sequencer). An operating point of the ready
state read the same 71 mV. The off NMOS devices on the coil leak at ff, 70 C: 4.7 nA for each 340 µm
H-bridge NMOS, 4.4 nA for the 320 µm connect switch and 4.4 nA for the first dummy, whose source was on
VSS, against 63 pA for the 640 µm PMOS switch (fixture leak, VDS 2.1 V). The divider's 2.6 MΩ and the
bias resistors turn that into about 3.5 mV/nA, and the H-bridge alone had given the first cut its 43 mV.
The dummy now has its source and drain both on COILN and 11 fingers, which balances the extracted
coil loads at 362 and 366 fF and leaks 10 pA (ready-state operating point at ff_hot: 55 mV). A replica
NMOS of 60 µm, off like the others, now sets a 1:10 PMOS mirror that returns the leakage into VCM. The
operating point then reads +3.7, -1.4 and -1.3 mV at ff_hot, tt and ss_cold, and the packet bench
3.96 mV at ff_hot with a wake-up of 0.418 ms and 7.32 mV at tt (run r2/ppm).

## The opening waited for the comparator's logic path

From the drained decap at ss_cold the first kick latch opened the switches 2.54 ns after the
crossing (0.90 ns at tt, full decap). A fixture of the burst_low deck cut at 82 ns, with the extracted
comparator, H-bridge and switches, placed each edge (run fx/base_ss): the comparator's gain-stage node
rose 0.56 ns after the crossing, XING 0.71 ns later, the latch was set 0.43 ns after that through a buf_4
and an NMOS gated at VDDI, and the latch and drivers took 0.86 ns more. The gain-stage node is now a
port of the comparator (CROSSING in the core) and sets the latch through a 12 µm thick-oxide NMOS, which
moved the opening to 1.79 ns at drained ss_cold and 0.36 ns at tt (runs fx/a1_*). The NMOS gate's
pull-up is now released one stage after the connect command instead of three, which shortened the time
that the PMOS switch is closed alone from 0.87 to 0.43 ns (runs fx/a2_*). Releasing it from the PMOS
gate's pull-down instead closed the NMOS switch first and dipped the common mode 1.37 V at tt (run
fx/a11_tt), and wider gate drivers opened the NMOS switch 0.17 ns before the PMOS (run fx/a10_ss), so
neither was kept.

## The 36 kΩ lead gave the least lead where the chain is slowest

A high-pass lead has its largest time constant at ss_cold, where res and cap are both high and the
chain is slowest. A shorter one leads more at drained ss_cold and barely moves tt, where the comparator
trips about 0.45 ns before the crossing whatever the resistor. 18, 12 and 8.3 kΩ opened the switches
1.34, 1.10 and 0.99 ns after the crossing at drained ss_cold and 0.08, 0.03 and -0.23 ns after it at tt
(runs fx/a3, fx/a7, fx/a12), so 8.3 kΩ was kept.

## The drained start at ss_cold still took 2.008 cycles

With the kick opening 1.0 ns late at 71% of the burst's peak, burst_low at ss_cold read 2.0075 cycles
(run k3l_ss). PPM_EN to the PMOS connect gate took 3.13 ns, 0.80 ns of it in the connect shifter's
output rising through its 0.75 µm latch PMOS and 0.69 ns in the inverter after it (run fx/b0_ss). The
connect buffer now takes the shifter's pulled-down side, and the PMOS connect gate falls 2.53 ns after
PPM_EN (1.69 ns at tt, 1.37 ns at ff_hot), 0.47 to 0.78 ns after the precharge gates open (runs fx/b1_*).
burst_low at ss_cold then read 1.949 cycles (run f_low_ss). What is left of the late opening there is
the latch and the thick-oxide drivers at VDEC 2.31 V, about 1.0 ns, and it is listed as kick_opening.

## The rail excursion at ss_cold is the loop's

The burst bench at ss_cold takes a coil terminal 0.3 to 0.61 V below VSS on every carrier cycle from
80 to 864 ns, both when the kick opened 1.67 ns late (run x2_ss) and when it opened 0.22 ns late (run
k2_ss). It follows the injection pulses, which last 1.4 to 1.5 ns at ss_cold, and stays listed with
rail_excursion.
