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
