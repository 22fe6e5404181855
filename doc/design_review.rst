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
     - The divider is at least 10 MOhm and is closed 20 clocks (100 us) into wake-up, after the limiter
       peak.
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
     - eff_typ and eff_stretch (64.5% at tt); the PMOS width sweep is not built yet (listed as
       pmos_sweep)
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
     - main_carrier, 110.2 MHz at tt on the schematic with estimated wire loads (extracted once drawn)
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
     - not yet: the run in which VDD rises with PD low is listed as vdd_ramp_case
   * - S3
     - A 1.6 us burst timer can expire at 1.12 to 1.19 us at the fast corner and cut a legal 1320 ns
       burst, and the overrun hold then costs the next pulse too.
     - blocks main_bursts
     - The timer is at least 1.4 us at every corner, about 2 us at tt.
     - timer bench (project rows long_burst_overrun and burst_timer) at every corner; the packet with a
       second enable 250 us later is not run yet (listed as long_burst_case)
