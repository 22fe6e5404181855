Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
specification and the plan. A second set of cases came later from reading the plan and the specification
again. Each case below was worked by hand, and the plan was changed where it held. The last column names the
bench, row or test that covers the case, or says plainly that nothing covers it yet.

Severity is one of: blocks a row, misbehaves outside the rows, measurement honesty, CI time, margin.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix in this design
     - Covered by
   * - R1
     - An 800 ns enable falls between two 200 kHz clock edges 84% of the time, so a sequencer that samples
       PPM_EN never sees the burst and never re-arms the start capacitors.
     - blocks main_bursts
     - tavio_ctrl sets BURST asynchronously from START and clears it only while ARM is low. The start
       capacitors are precharged by tavio_ctrl's own START, with no clock.
     - ppm bench (enables off the clock grid); the sequencer's 150, 800 and 1320 ns cases are not built
       yet (listed as seq_bench)
   * - R2
     - A stuck enable drains the decap, whose droop time constant is about 4.5 us, long before a clocked
       watchdog acts.
     - battery and decap abuse
     - tavio_ctrl's burst timer (at least 1.4 us at every corner, about 2 us at tt) clears LOOP and sets
       OVERRUN. The sequencer then holds READY and ARM low for 100 clocks and until PPM_EN is low. ARM
       low clears START and LOOP.
     - timer bench (project rows long_burst_overrun and burst_timer: a 1320 ns enable, then an enable
       held for 5 us); the sequencer's 100-clock hold is not run yet (listed as overrun_case)
   * - R3
     - At ff_hot the limiter plus the divider's inrush into an empty hold capacitor reach 15.4 uA.
     - blocks ibat_peak
     - The limiter is a current mirror that holds the refill near 12 uA at ff_hot whatever VDEC is,
       the divider is at least 10 MOhm and is closed 20 clocks (100 us) into wake-up, and 10.8 pF on VBAT
       takes the charge of the divider's switch-on edge (the first mirror, at 13 uA with 5.4 pF, read
       15.6 uA there).
     - ibat_peak at every corner; the res low, 0 C crossing run is listed as crossings
   * - R4
     - The sequencer sits behind the header, so its flip-flops power up arbitrary and READY can rise with
       the decap half charged, and READY floats in power-down.
     - misbehaves; measurement honesty
     - Two always-on flip-flops on VDD release the sequencer's reset two clock edges after EN rises. An
       always-on gate drives READY low while EN is low.
     - ppm bench (PD released off the clock grid); the Icarus case with every flip-flop unknown is listed
       as seq_reset
   * - R5
     - With VDD absent and the battery present, PD reads as low, so the battery switches close.
     - drains the battery outside the rows
     - EN is a VDD-domain signal, high only with VDD present and PD low. The shifters that drive the VBAT
       switches default to off with no VDD.
     - project row pd_vdd_absent (pd bench at VDD 0 V, VBAT 4.2 V, 70 C)
   * - R6
     - A gate-delay chain from the zero crossing to the peak spreads 0.7 to 2 times over the corners,
       against a +-0.35 ns budget.
     - blocks eff_all
     - tavio_pulsegen takes its trigger from the tank itself. A resistor-biased inverter behind a small
       coupling capacitor works as a differentiator, whose output crosses its trip point at the tank peak.
       DCODE adds a small offset after it.
     - burst prints inj_err_ns at every corner. The spread is still 1.25 ns (0.85 ns early at ff_hot,
       0.39 ns late at ss_cold), so the budget is not met yet (listed as injection_timing)
   * - R7
     - A 30 Ohm bridge needs PMOS gates that cost 8 to 12 pJ a cycle from VDEC, which caps the efficiency
       near 54%.
     - blocks eff_typ
     - The bridge is sized for energy (PMOS about 100 um, NMOS about 340 um on VDDI gates).
     - eff_typ and eff_stretch; make pmos_sweep (60 to 140 um at tt on the schematic, in
       doc/pmos_sweep.md: efficiency 63.7 to 66.1%, and 100 um is the narrowest that starts within
       1.9 cycles)
   * - R8
     - A burst bench that starts with the start capacitors charged by the operating point leaves the
       kick's energy out of the decap energy.
     - measurement honesty
     - The precharge closes again as soon as START ends, inside the efficiency window, so each burst pays
       one recharge from VDEC.
     - tests/test_burst.py (a known recharge inside the window, and a charge before START left out)
   * - R9
     - Reversing DCODE moves neither model figure, so it is no use as a planted fault.
     - fault not caught
     - The circuit fault is the two diagonals' gate pulses swapped at the drivers. The model fault is the
       divider entered ten times short.
     - [[fault]] swapped_diagonals; the divider fault waits for the model (listed as fault_divider)
   * - R10
     - With 1.2 pF on each coil node plus pads and bond wires the carrier falls to 108.4 MHz.
     - margin
     - At most 0.8 pF of device and wiring capacitance on each coil node.
     - main_carrier, simulated with the H-bridge, start-up switches and comparator extracted. The
       pulse generator is drawn, but the macro still simulates its schematic, because its extraction
       slows the timing nets (listed as macro_pulsegen_extraction)
   * - R11
     - Start capacitors of 5 to 8 pF reach only 20 to 30% of full swing.
     - plan was wrong
     - The kick only starts the tank. The first injections bring it to 80%.
     - startup at every corner
   * - R12
     - Enables 500 us apart land on the same clock phase every time.
     - measurement honesty
     - The ppm bench releases PD and sends both enables off the clock grid, 250 us apart.
     - ppm bench
   * - R13
     - The ppm bench from an empty decap is 10 to 20 minutes a corner.
     - CI time
     - Two enables, not three, and the planted faults aim at the burst bench.
     - CI wall time, printed by .ci/run

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix in this design
     - Covered by
   * - S1
     - At ss_cold a packet of 1320 ns bursts leaves VDEC near 2.3 V, so the kick centres the coil below
       VCM and COILN never crosses VCM. START times out, and only a crossing sets LOOP, so no burst
       follows.
     - blocks main_bursts
     - The comparator compares COILN with COILP, which is the half-battery crossing when the coil is
       centred. The START timeout sets LOOP too.
     - burst_low bench (project row low_vdec_startup: a 1320 ns enable with the decap at 77% of the
       battery and VCM at half of it). The burst now starts at every corner, but its start-up takes
       more than 2 cycles, which is listed
   * - S2
     - VDD rises with PD already low, so the always-on flip-flops never see a clear and can power up
       released.
     - misbehaves
     - tavio_supply holds EN low for about 3 us after VDD reaches 1.6 V (4 MOhm of res_high_po on
       1.8 pF), and EN clears the always-on flip-flops.
     - not yet: a VDD ramp is V8, which is open (listed as vdd_ramp_case)
   * - S3
     - A 1.6 us burst timer can expire at 1.12 to 1.19 us at the fast corner and cut a legal 1320 ns
       burst, and the overrun hold then costs the next pulse too.
     - blocks main_bursts
     - The timer is at least 1.4 us at every corner, about 2 us at tt.
     - timer bench (project rows long_burst_overrun and burst_timer) at every corner; the packet with a
       second enable 250 us later is not run yet (listed as long_burst_case)

Review of the first whole circuit
---------------------------------

The first landed circuit was read again block by block, and its burst bench was run at tt, ss_cold and
ff_hot with extra nodes saved. Each case below was shown by such a run or by reading the file. The
figures in the failing case are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix in this design
     - Covered by
   * - V1
     - The loop is armed only at the comparator's crossing, so the kick's own half cycle gets no
       injection, and 34 to 51% of the 2-cycle budget passes before the first pulse. Start-up reads
       1.87 cycles at tt and 3.58 at ss_cold.
     - blocks startup, main_bursts
     - Superseded by X1 and X7. An open-loop pulse of diagonal A from the connect edge was built and
       withdrawn, because it pulled the coil common mode to about 0.5 V (design notes). The kick now
       brings the tank to 71 to 95% of the burst's peak by itself, and the first injection is at the
       first tank peak after the switches open.
     - startup at every corner; the burst bench prints open_pulses and kick_share_pct
   * - V2
     - The pulse end and the NMOS hold are chains of L 0.5 inverters. At ss_cold the pulses last 1.4 to
       1.5 ns, the first ones fire late, and the coil terminals go 0.49 V below VSS and 0.82 V above VDEC,
       so the bridge's drain junctions conduct every half cycle.
     - blocks startup; latch-up and loss
     - Not fixed yet. Pulses built as one-shots and an NMOS hold released by a copy of the bridge PMOS
       were tried and withdrawn with the loop of V1, because the hold clamped the low terminal at small
       swings and pulled the common mode down.
     - project row rail_excursion (at most 0.3 V beyond either rail at every corner); the burst bench
       prints width_a_ns and width_b_ns
   * - V3
     - The two diagonals are unequal: at tt the NMOS gate pulse of A lasts 0.96 ns against 0.68 ns for B,
       and B fires first and weaker.
     - margin
     - Not fixed yet. One-shot pulses built the same way for A and B gave equal widths (0.70 ns) with
       the tank replaced by sine sources, and were withdrawn with the loop of V1. The first cut's PA
       lasts 0.60 ns and PB 0.48 ns at tt.
     - the burst bench prints timing and width per diagonal (inj_err_a_ns, inj_err_b_ns, width_a_ns,
       width_b_ns)
   * - V4
     - Diagonal B's NMOS releases before its PMOS, against the driver's own comment, which pumps the
       common mode.
     - loss; false comment
     - Not fixed. The NMOS releases first on both diagonals at every corner (A by 0.05 to 0.23 ns,
       B by 0.29 to 0.36 ns), and the driver's comment now says so. Holding the NMOS until its PMOS
       was off made the NMOS release last but pulled the common mode down (design notes).
     - burst bench with both gates saved, release order per diagonal in the design notes; listed as
       release_order
   * - V5
     - The packet measurement used a start-up yardstick of its own (its own half cycles, a whole-burst
       period, the first half-cycle peak above 80% instead of the crossing) and read 2.42 cycles where
       the burst bench read 1.87.
     - measurement honesty
     - tavio.ppm now takes each burst's start-up from tavio.burst's own growth measure (80% crossing
       of the tank voltage averaged over 0.33 ns, carrier from the second half of the burst). The
       packet prints startup_1_cycles and startup_2_cycles.
     - tests/test_ppm.py (bursts grown at 1.8 and 2.3 cycles in both orders); main_bursts
   * - V6
     - Both packet enables sat 1.2 us before a rising clock edge, exactly 50 periods apart.
     - measurement honesty
     - The second enable is 150 ns wide and spans a rising clock edge.
     - ppm bench
   * - V7
     - The packet measurement's tests passed with the start-up limit or the period doubled, the 80% or
       50% shares or the least swing halved, or the common-mode lead's sign flipped. wake_ms read 0 for
       a decap that was never empty, and a missing SIGNOFF_VDD fell back to 1.8 V.
     - measurement honesty
     - A settled start and a missing SIGNOFF_VDD now fail.
     - tests/test_ppm.py: start-up at 1.8 and 2.3 cycles, a droop to 40%, a swing under a quarter of
       the decap, a common-mode step on either side of the 100 ns lead, a settled start, a missing
       variable. Each slip above was put into the code once, the tests failed on it, and it was taken
       out again.
   * - V8
     - The power-on delay works only for a VDD step. With a 100 us VDD ramp EN rises at VDD 0.66 V.
     - misbehaves
     - Not fixed. A level-sensing power-on reset (a VDD divider into a detector NMOS, released at 1.07 V
       to 1.31 V on a 1 ms ramp) was built and recorded, then withdrawn, because in the packet bench its
       switch-on spike took the peak battery current to 15.14 uA at ff_hot, past the 15 uA row that the
       RC delay meets (design notes).
     - make vdd_ramp_case and doc/cases.md record the withdrawn design; listed as vdd_ramp_case
   * - V9
     - With VDD lost while awake the battery switches stay closed for 1.4 ms (ff_hot) to 3.4 ms (tt).
     - drains the battery outside the rows
     - Not fixed. A VDD-gated divider foot that opened the switches in 0.12 to 0.59 us was withdrawn with
       the power-on reset of V8.
     - make vdd_loss_case and doc/cases.md record the withdrawn design; listed as vdd_loss_case
   * - V10
     - The model's planted fault (the divider ten times short) adds only about 12 uW and would not reach
       the average-power limit.
     - fault not caught
     - Not yet: the model is not built. The fault will be a slip that moves the model's figure past its
       limit, chosen when the model exists.
     - not yet (listed as fault_divider)
   * - V11
     - CI took 75.5 minutes of the 120 at which it is stopped. The pd bench saved every node, the burst
       capped its step at 10 ps, and the packet bench ran about an hour a corner.
     - CI time
     - The packet bench is listed first so that it starts first, drops the flat clock points, caps its
       step at 2.5 us and sends a 150 ns second enable. The burst benches run on KLU with a 25 ps cap,
       the timer bench stops 3 us after the stuck enable, and the pd bench saves only the two supply
       currents. The burst settings were compared with the committed ones at every corner, the packet's only
       in part (design notes).
     - .ci/run prints each bench's wall time and the whole. Not met: the fresh-clone run of 3765e90 took
       74 minutes, 61 of them in the packet bench (listed as ci_time). A single fast clock edge halved the packet's
       wake-up cost but moved the common mode by up to 24% and the start-up by 0.03 cycles, and at
       ff_hot the first burst did not start, so it was not adopted. A clock switched from single to
       segmented edges by a behavioural source ran slower than the committed one. The timer bench now runs at the
       default relative tolerance. A 40 ns pd step moved its figure by 1.4% at 70 C and was not
       adopted (design notes)
   * - V12
     - The README and datasheet figures named the commit that added the table rather than the run that
       made them, and some were stale.
     - honesty of figures
     - Each results table names its commit, corner and whether it is schematic or extracted.
     - README and datasheet
   * - V13
     - DCODE moved the injection by only 0.07 ns from end to end at tt, against a corner spread of 1.25 ns.
     - blocks a trim mode; margin
     - Not fixed yet. The first cut's range is still 0.06 ns at tt (-0.45, -0.41 and -0.39 ns for A at
       4'b0000, 4'b1000 and 4'b1111). See W2.
     - burst at the code's ends (design notes); listed as dcode_range

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix in this design
     - Covered by
   * - W1
     - A first injection in the kick's half cycle can't be timed from the tank, because the tank gives no
       timing reference before its first zero.
     - blocks V1's fix
     - Taken into the measurement. The circuit's open-loop pulse is not kept yet (see V1).
     - startup; the burst measurement scores pulses before the first zero crossing apart
       (open_pulses, inj_open_ns) and takes inj_err_worst_ns from the first tank-triggered pulse
   * - W2
     - A delay after the trigger spreads with the corners, and a threshold offset at the sense node moves
       A and B apart.
     - blocks V13's fix
     - Not fixed yet. A trim that steers units of lead resistance between SENSE and VSS moved A's
       trigger from +0.77 to -0.58 ns and B's from +0.86 to -1.02 ns across the code with the tank
       replaced by sine sources at tt, but it carried the common-mode step of each injection into
       SENSE and was withdrawn. A trim network that rejects the common mode is the next attempt.
     - burst at the code's ends (design notes); listed as dcode_range; sense_stability
   * - W3
     - No CI figure sees VDD current between bursts, so a preamplifier left biased would move no model
       figure.
     - fault not caught
     - Not yet: the model bench will measure each supply's ready-state current in its own run.
     - not yet (listed as model_bench)
   * - W4
     - The packet bench alone took about 38 minutes a corner quiet and 50 loaded.
     - CI time
     - As V11. The 300 us of READY before the first enable stay, because ibat_avg is taken there. The
       VDD ramp and VDD loss cases are make targets outside CI.
     - bench wall times printed by .ci/run
   * - W5
     - The plan drew the comparator as COILN against VCM, which from a drained decap crosses only after an
       injection.
     - plan text wrong
     - The comparator compares COILN with COILP, as it has since S1.
     - low_vdec_startup

Review of the third landing
---------------------------

The landed tree was run again at the three corners with the H-bridge, start-up switches and comparator
extracted, and a small fixture of the coil and the start switches with ideal gate timing bounded what the
kick can give. "Share" is a tank peak over the burst's peak.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix in this design
     - Covered by
   * - X1
     - The kick was too weak to carry the start-up (first peak 23 / 18 / 21% of the burst's peak at
       tt / ss_cold / ff_hot): the 160/80 um switches stiffened as C1 and C2 converged, they opened
       1.3 to 2.3 ns after the crossing, and the NMOS out-pulled the PMOS.
     - blocks startup, main_bursts, low_vdec_startup
     - 36 pF start capacitors, 640/320 um connect switches, a VDEC kick latch set from the comparator
       while the switches are on, the NMOS gate following the PMOS gate, and a phase lead into the
       comparator (design notes).
     - startup, low_vdec_startup and main_bursts at every corner; the burst and burst_low benches print
       kick_share_pct, kick_open_ns and kick_cm_dip_v. Fresh-clone .ci/run of 3a9f66f: startup 0.763 / 1.391 / 0.742 cycles and low_vdec_startup 0.813 / 1.949 / 0.785 cycles, met. The kick share misses 75% at ss_cold (73.5%, drained 71.3%), listed as kick_share
   * - X2
     - The loop's pulse centres spread from 0.6 ns early at ff_hot to 2.6 ns late at ss_cold.
     - blocks startup at ss_cold; efficiency
     - Not fixed yet. With the kick carrying the start, the first loop pulses no longer decide it.
     - listed as injection_timing
   * - X3
     - The rail excursion follows the late pulse centre at ss_cold, and A's NMOS-first release pumps the
       common mode before every B pulse.
     - blocks rail_excursion
     - Not fixed yet.
     - project row rail_excursion; listed as release_order and pulse_symmetry
   * - X4
     - The packet bench's kit-cell sequencer nearly tripled the circuit's equations and held CI at 61
       to 74 minutes.
     - CI time
     - The packet bench runs the sequencer's RTL as one d_cosim instance under Icarus, with one segment a
       clock edge, and the seq_gates bench keeps the kit-cell sequencer on the whole macro from PD
       release past DIV_EN. At tt the co-simulated packet read every figure within 0.1% of the
       transistor-level one in 6.6 instead of 65.1 minutes (design notes).
     - project row div_en_count at every corner; .ci/run prints each bench's minutes, their sum and
       the wall time. Fresh-clone .ci/run of 3a9f66f: 41.8 minutes wall, 228.8 CPU-minutes against 200, listed as ci_time
   * - X5
     - The drawn pulse generator is not in the macro and its own pulse_errors row fails.
     - blocks the extracted rows
     - Not fixed yet.
     - listed as macro_pulsegen_extraction and tavio_pulsegen:spec:pulse_errors
   * - X6
     - The crossings ran on an older commit and missed benches.
     - coverage
     - Not rerun yet.
     - listed as crossings
   * - X7
     - An open-loop first pulse with the start capacitors attached pulled the common mode to 0.5 V.
     - plan text wrong
     - No open-loop pulse. The first injection is at the first tank peak after the kick opens, and
       LOOP is set by the same crossing that opens the switches.
     - startup; the burst bench prints open_pulses (0)

Review of the revised start-up plan
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix in this design
     - Covered by
   * - Y1
     - From a drained decap a connect PMOS gated from VDEC nears cut-off, and the kick pins the common
       mode at VDEC/2, not VCM.
     - blocks low_vdec_startup
     - With ideal timing the 640 um PMOS gated from VDEC lost only about 6% of the kick from a decap at
       77% of the battery, so no bootstrap was built. The comparator's inputs rest on VCM through the
       phase-lead network, so its input pair keeps its headroom when the kick pulls the coil to
       VDEC/2.
     - burst_low prints the kick figures at every corner; low_vdec_startup. The opening from the drained decap at ss_cold is 1.00 ns late (listed as kick_opening), and start-up there takes 1.949 cycles
   * - Y2
     - The first tank peak after the opening gets no pulse at ss_cold, because LOOP arms through ctrl's
       latch.
     - blocks startup at ss_cold
     - The crossing that sets the kick latch also sets LOOP in ctrl, and the first peak after the
       opening was seen injected at tt and from the drained decap at ss_cold.
     - startup at every corner
   * - Y3
     - A path that follows the comparator's output closes the switches again when START gates the
       comparator off.
     - blocks the kick fix
     - The kick latch holds the opening until a delayed copy of the connect command clears it, which
       happens only once START is low, and the precharge waits for both connect gates to read open.
     - burst bench: kick_open_ns and kick_connections, printed at every corner
   * - Y4
     - C2's recharge costs about 0.45·C2·VDEC² a burst and puts eff_stretch at risk.
     - eff_stretch
     - 36 pF is the smallest capacitor that met the kick's floor at tt and ff_hot with ideal timing.
     - eff_typ, eff_stretch, eff_corners. eff_typ 64.65% at tt in the fresh-clone .ci/run of 3a9f66f
   * - Y5
     - The wider PMOS switch loads COILP about twice as much as the NMOS loads COILN, which turns part of
       the differential into common mode.
     - blocks rail_excursion; carrier
     - An NMOS dummy with source and drain on COILN balances the extracted loads (362 and 366 fF at tt)
       and leaks nothing. A first dummy with its source on VSS leaked 4.4 nA at ff_hot, which with the
       H-bridge's own leakage took the common-mode error to 72 mV; a replica-driven mirror now returns
       the coil's leakage to VCM (design notes).
     - rail_excursion; main_carrier; cm_before_pulse at every corner
   * - Y6
     - Burst rows were called met from the pulse generator's schematic, which its drawing fails at
       ss_cold; 1320 ns enables 250 us apart drain the decap there.
     - measurement honesty
     - README and datasheet say both.
     - macro_pulsegen_extraction; long_burst_case
