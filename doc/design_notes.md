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
