Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it. Each finding that held is listed below with its failing case, severity, fix, the test or run that covers it and its status. Status names the corner that was run; a finding marked open waits for the corner, layout or part named there.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - Tank energy dumped after a skip: a Norton link behind a Q = 30 tank stored 240 nJ and the first conduction after a skip stepped the output by 170 to 230 mV.
     - High
     - Stiff Thevenin link (5 ohm) across a 1 uH, 551 pF, Q = 30 coil, and a current limit sensed against a switch replica that ends a conduction at 150 to 200 mA.
     - Rows ripple and vout_level at 2.3 and 3.0 V; a recorded run with the limit disabled.
     - Met on the schematic at tt, ss_cold and ff_hot: ripple 22 to 57 mV. With the limit disabled (make record-no-limit, tt) the ripple at 3.0 V is 67.1 mV at 1 mA and 91.3 mV at 10 mA.
   * - D2
     - Skip decision latency (up to 127 ns) left out of the ripple budget.
     - High
     - Latency included in the budget model.
     - Row ripple at 10 mA, both links, every corner.
     - Met on the schematic at every corner: 49.1, 57.1 and 49.2 mV at 3.0 V and 10 mA (tt, ss_cold, ff_hot).
   * - D3
     - Start-up locked near 1 V because passive mode tied each gate to its well, as a skip does.
     - High
     - Passive mode is its own state: the comparators release the gates and a passive network in each switch block biases them.
     - Row startup at every corner; the passive bench of the switch blocks.
     - Partly: from 0 V the rectifier reaches regulation at every corner in 35.3 us (tt) and 19.9 us (ff_hot), but 53.8 us at ss_cold against 50 us, because REF_OK is late and the output overshoots before it; open.
   * - D4
     - Passive level (1.8 to 2.06 V) below the hand-over threshold at ss -40 C.
     - High
     - Threshold-cancelling passive network; levels ordered 2.2, 2.4, 2.7 and at least 2.9 V at ss -40 C.
     - Row startup at ss_cold; a run at ss -40 C printing the passive level and both thresholds.
     - Open: the passive network is being redesigned and no ss -40 C run was made.
   * - D5
     - Output overvoltage (5.5 to 5.8 V) with the loop held off or the reference late.
     - High
     - Reference-free overvoltage trip (OV, about 4.4 V) in the start-up detector forces a skip in every mode.
     - Project row ov_peak: peak output with REG_EN low at 3.0 V and 1 mA, at most 4.8 V.
     - Met at tt (4.79 V) and ss_cold (4.70 V); 4.83 V at ff_hot, open. The start with REF_OK held low is not built.
   * - D6
     - Switch resistance and link too weak for 10 mA at 2.3 V, ff 125 C.
     - High
     - Stiff link and a switch budget of 1.2 ohm at tt (6 mm PMOS, 2 mm NMOS).
     - Rows vout_level and ripple at 2.3 V and 10 mA at ff_hot.
     - Open: waits for the ff_hot runs of the regulation bench.
   * - D7
     - Reverse-charge bench could not lock in its lead-in, and the run count overran CI.
     - High
     - The reverse row runs at 2.3 V and 10 mA where every half-cycle conducts; the bench prints no value unless VEA has settled; CPU time is printed by CI.
     - Row reverse_charge; the CPU report of .ci/run.
     - Built: the bench prints no value unless VEA settled, and .ci/run prints the CPU time of each bench. The row has no value yet, because VEA never settled to 5 mV (pending).
   * - D8
     - The reverse-charge figure could not fail on a strong link.
     - Medium
     - The figure counts the first comparator-ended conduction after the skip, at 2.3 V and 10 mA.
     - A recorded run with VEA held at its reset value must give more than 10%; later a planted fault.
     - Recorded (make record-vea-held, tt, schematic): with VEA held at its reset value the conductions before the skip return 27 to 36% (P) and 16 to 21% (N) of their forward charge, and the first comparator-ended N conduction after the skip returns 19.2%; every P conduction in the 1.6 us after the skip ended at the limit. The planted fault is not built.
   * - D9
     - The sampled error is smaller than the gate feedthrough when sampled after turn-off.
     - Medium
     - The switch voltage is sampled at the start of the turn-off edge, while the channel conducts.
     - Row offset_loop_lock at ss_cold and ff_hot, and with the extracted AC node once drawn.
     - Met at tt (10 cycles) and ff_hot (6); 101 cycles at ss_cold from the no-offset start, open. The extracted AC node waits for the layout.
   * - D10
     - Conduction loss taken from the wrong pulse shape.
     - Medium
     - The stiff link makes conduction loss follow the switch resistance.
     - Row pce at every corner on the extracted active diodes.
     - Open: waits for the drawn active diodes.

Second review
-------------

A second reading of the plan found the cases below. Nothing was simulated for them before this table was written.

.. list-table::
   :header-rows: 1
   :widths: 5 35 25 15 20

   * - Case
     - Failing case
     - Fix or rule
     - Test or run
     - Status
   * - R1
     - A 10 mA load holds the output in passive mode below the PGOOD threshold after a link drop-out or a cold start at ss -40 C.
     - The passive level of at least 2.9 V must hold at 10 mA.
     - A start from 0 V at ss -40 C, 2.3 V and 10 mA.
     - Open, listed: the passive network does not yet reach the PGOOD threshold from 0 V.
   * - R2
     - Between the tested link amplitudes the limit does not trip, and a full conduction steps the output by about 63 mV.
     - Bound the charge of a conduction, or show the ripple between 2.6 and 2.9 V.
     - Ripple runs from 2.6 to 2.9 V.
     - Open, listed: not built.
   * - R3
     - Current-limited conductions make the capacitor midpoint drift on a strong link.
     - Favour the half-cycle that charges the lower capacitor, from a VMID against VOUT/2 comparison.
     - A 3.0 V, 10 mA run of 100 us from an unbalanced stack.
     - Open, listed: not built.
   * - R4
     - The start-up figure ignored overshoot and a late REF_OK.
     - Start-up time is the last entry into the band of 98 to 102% of the regulated level, and a run that does not end regulating counts the whole run.
     - Row startup; the bias_start bench also prints the REF_OK time.
     - Fixed in the measurement.
   * - R5
     - A threshold stack cannot hold the OV trip inside 3.7 to 4.8 V over corners.
     - OV from a device biased near its zero temperature coefficient, checked at every corner.
     - Block bench of the start-up detector at the three corners; a 3.0 V start from 0 V checking the peak output.
     - Partly handled: the block bench gives 4.17 to 4.49 V at the three corners, but 4.69 V at ss 125 C; the 3.0 V start is not built.
