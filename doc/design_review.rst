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
     - The peak trip is replaced by a charge bound (E6). With it the ripple rows are unmet at 3.0 V and 10 mA: 79.8, 79.8 and 76.7 mV at tt, ss_cold and ff_hot (sign-off run), listed. With the peak trip disabled (make record-no-limit, tt, an earlier revision) the ripple at 3.0 V was 67.1 mV at 1 mA and 91.3 mV at 10 mA; that record was not rerun with the charge bound.
   * - D2
     - Skip decision latency (up to 127 ns) left out of the ripple budget.
     - High
     - Latency included in the budget model.
     - Row ripple at 10 mA, both links, every corner.
     - Unmet at 3.0 V and 10 mA: 79.8, 79.8 and 76.7 mV (tt, ss_cold, ff_hot, sign-off run), listed with the ripple row; 49.1, 57.1 and 49.2 mV with the peak trip of the first circuit. At full load one window's peak-to-peak figure moves by more than 20 mV with the simulator's time step alone (design notes, ripple after the reference and start-up rework).
   * - D3
     - Start-up locked near 1 V because passive mode tied each gate to its well, as a skip does.
     - High
     - Passive mode is its own state: the comparators release the gates and a passive network in each switch block biases them.
     - Row startup at every corner; the passive bench of the switch blocks.
     - Met: from 0 V the rectifier reaches regulation in 13.09, 24.87 and 11.34 us at tt, ss_cold and ff_hot (sign-off run); the stall near 0.7 V at ss_cold of the earlier revision was cured by the gate-driver enable (design notes, start-up stalled at the slow cold corner).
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
     - Met at the die with the filtered trip of E8 and the damped decoupling of E11: 4.53, 4.58 and 4.42 V at tt, ss_cold and ff_hot (sign-off run). The start from 0 V on the 3.0 V link, with the loop at pre_skip until REF_OK, peaks at 3.76 and 3.60 V at the die (ss_cold, ff_hot, startup bench, 60 us).
   * - D6
     - Switch resistance and link too weak for 10 mA at 2.3 V, ff 125 C.
     - High
     - Stiff link and a switch budget of 1.2 ohm at tt (6 mm PMOS, 2 mm NMOS).
     - Rows vout_level and ripple at 2.3 V and 10 mA at ff_hot.
     - Met at ff_hot: 3.272 V and 57.9 mV at 2.3 V and 10 mA (sign-off run).
   * - D7
     - Reverse-charge bench could not lock in its run-up, and the run count overran CI.
     - High
     - The reverse row runs at 2.3 V and 10 mA where every half-cycle conducts; the bench prints no value unless VEA has settled; CPU time is printed by CI.
     - Row reverse_charge; the CPU report of .ci/run.
     - Built: the bench prints no value unless VEA settled, and .ci/run prints the CPU time of each bench. The row still has no value (E4), listed.
   * - D8
     - The reverse-charge figure could not fail on a strong link.
     - Medium
     - The figure counts the first comparator-ended conduction after the skip, at 2.3 V and 10 mA.
     - A recorded run with VEA held at its reset value must give more than 10%; later a planted fault.
     - Recorded (make record-vea-held, tt, schematic, an earlier revision that held the stack 16 us before the link): with VEA held at its zero-offset end the figure is 33.6%, from the worst of the last five P conductions before the skip (the first comparator-ended conductions after it return 27.6% on P and 20.6% on N). The planted fault of the offset loop is hold_cap_by_side (review of the first circuit, E3): the sign-off run on the schematic caught it (lock_updates_p failed under it), but with the drawn comparators that row already misses at tt and ff_hot, so the faults check cannot judge it and the fault stays listed as open.
   * - D9
     - The sampled error is smaller than the gate feedthrough when sampled after turn-off.
     - Medium
     - The switch voltage is sampled at the start of the turn-off edge, while the channel conducts.
     - Row offset_loop_lock at ss_cold and ff_hot, and with the extracted AC node once drawn.
     - Met on the schematic at every corner: 13, 9 and 9 cycles at tt, ss_cold and ff_hot (sign-off run). Met with the drawn active diodes extracted, their AC node included: 17, 16 and 12 cycles (offset-loop bench, clean-clone run of the commit before the fingers were joined in both configurations).
   * - D10
     - Conduction loss taken from the wrong pulse shape.
     - Medium
     - The stiff link makes conduction loss follow the switch resistance.
     - Row pce at every corner on the extracted active diodes.
     - Met on the drawn active diodes: 82.8, 86.3 and 83.6% at tt, ss_cold and ff_hot against 75% on Magic's netlists with every finger kept, and 86.9, 85.7 and 83.8% with the fingers joined, as the sign-off now simulates them (pce bench, clean-clone run).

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
     - Built: the rows vout_level_mid_link and ripple_mid_link at 2.5 and 2.7 V and the recorded sweep from 2.3 to 3.0 V; the ripple is unmet (E6), listed.
   * - R3
     - Current-limited conductions make the capacitor midpoint drift on a strong link.
     - Favour the half-cycle that charges the lower capacitor, from a VMID against VOUT/2 comparison.
     - A 3.0 V, 10 mA run of 100 us from an unbalanced stack.
     - Built as the balance comparator and rule (E5); the run became the 30 us midpoint row of the revised plan, met at tt (2.16%, sign-off run) and recorded at ss_cold on an earlier revision (2.17%).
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

Review of the first circuit
---------------------------

The first transistor-level circuit was read netlist by netlist, its reverse and offset-loop benches were rerun at tt and ss -40 C with the waveforms kept, and the revised plan was read once more (cases F1 to F5). Every status below names the run that gave it: "sign-off run" is the clean-clone run of ``.ci/run`` on this revision, on the schematic netlists; a block bench or a single bench run is named where it stands alone. Block benches and single runs named in a status were run on the schematic netlists of this revision.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 20 20

   * - Case
     - Failing case
     - Fix
     - Test or run
     - Status
   * - E1
     - Bandgap mismatch (59 mV one sigma) moves VOUT out of its window and leaves REF_OK low in 77 of 300 samples at tt.
     - No mirror between the core and VREF, a larger delta Vbe, long matched devices, REF_OK with four sigma of margin.
     - Bandgap bench over 300 samples at tt; a regulation-threshold row over 50 samples at each corner.
     - Met: VREF sigma 0.455% of its mean over 300 samples at tt and REF_OK high in every sample, with its flag threshold at 10.6 to 16.8 mV against a 1.02 mV spread (short bandgap mismatch bench, recorded by ``make record-bandgap-mismatch``). The regulation threshold over 50 samples at each corner lies at 3.2496 to 3.3707 V rising and 3.2377 to 3.3588 V falling, met (regulation_threshold rows, sign-off run), and the bandgap's phase margin is 61.7 to 68.6 degrees (bandgap_phase_margin, sign-off run).
   * - E2
     - The P-side error amplifier is starved at ss -40 C (tail at 6 nA), so the P loop needs 101 cycles to lock.
     - The amplifier input is coupled through 0.25 pF and held one Vgs from its rail while the switch conducts, so the pair stays in saturation at every corner.
     - Row offset_loop_lock at every corner; the update gain at each corner from the update-gain bench.
     - Met for the lock: offset_loop_lock 13, 9 and 9 cycles at tt, ss_cold and ff_hot (sign-off run), against 101 cycles at ss_cold before. The update gain is printed at each corner (next row).
   * - E3
     - The update window stays open for 100 to 140 ns from an amplifier output at a rail, so the update is a slew-limited dump, and the sample switch injects about 18 mV.
     - A fixed update pulse of about 20 ns, the amplifier output parked on a unity-gain copy of VEA between updates, a half-size dummy on the sample switch and an identical transfer from a held copy of the rail into the other input.
     - Project rows update_gain_p and update_gain_n (0.3 to 0.5) and lock_updates_p and lock_updates_n (at most 10 updates) at every corner; the offset_loop and reverse rows; VEA spread and trend printed by the reverse bench.
     - Partly: lock_updates_p 10, 7 and 10 and lock_updates_n 8, 5 and 9 updates at tt, ss_cold and ff_hot, met; update gain P 0.467, 0.870 and 0.327, N 0.430, 0.916 and 0.290, so update_gain_p misses at ss_cold and update_gain_n at ss_cold and ff_hot, listed with three recorded attempts (sign-off run). Every gain is below 2, where the sampled loop is stable. With the drawn comparators extracted (clean-clone run of 3e286c6): lock_updates_p 16, 8 and 12 and lock_updates_n 12, 10 and 8, update gain P 0.380, 0.670 and 0.317 and N 0.341, 1.648 and 0.384, so the lock counts miss at tt (both sides) and ff_hot (P); the three attempts on the turn-on path are in Design notes, turn-on path of the drawn comparators.
   * - E4
     - The reverse figure read VEA where the die ground rings, gave no value on a locked loop, and could pass a frozen loop; the run-up was 27 cycles.
     - The figure is the larger of the first comparator-ended conduction after the skip and the worst of the last five before it, VEA is read 2 ns before turn-on against its own rail, the lock check is a ten-update trend under 10 mV, and the run-up starts VEA at the middle of its range.
     - Row reverse_charge at ss_cold and ff_hot over 20 samples; the recorded VEA-held run must exceed 10%; the measurement's tests.
     - Built and tested (tests of the measurement); the row has no value: 38 of 40 runs are unsettled, have fewer than ten comparator-ended conductions before the skip or none after it, or have a conduction without forward charge, the two valued runs read 1.13 and 1.35% (ff_hot), and two unsettled runs read 8.1e4 and 1.0e5% from a reverse P conduction at the release of the skip (sign-off run), listed. The VEA-held recorded run (make record-vea-held, tt) gives 33.6%, above 10%.
   * - E5
     - After a skip the midpoint drifts: N conductions end at the limit and the imbalance grows to 102 mV (tt, 2.3 V, 10 mA).
     - bal_cmp flags VMID beyond plus and minus 60 mV of VOUT/2, and the logic then enables only the half-cycle that charges the lower capacitor (logic netlist and rtl/skip_ctrl.sv).
     - Project row midpoint_balance at tt (30 us, 3.0 V, 10 mA, started 0.3 V off balance), recorded at ss_cold; comparator-ended N conductions after the skip in the reverse bench; a 1 ms record on the model.
     - Met at tt: midpoint_balance 2.13% (sign-off run); recorded at ss_cold, 2.17% (make record-midpoint). The 1 ms record on the model is not built. In the reverse bench the first comparator-ended N conduction after the skip returns 0.02 to 5.1% of its charge in the 25 runs that reach it (sign-off run), so the N side no longer stays at its limit after a skip.
   * - E6
     - The peak trip is 7 to 15 ns late, so a full conduction between 2.6 and 2.9 V carries up to 5.9 nC, while its 150 mA threshold cuts recovering conductions at 2.3 V.
     - A charge bound: a held-drain series replica of each switch charges a MOS gate capacitor, and the conduction ends when the count reaches the bound, with the charge of the decision delay counted ahead by a series resistor.
     - Locked rows vout_level_mid_link and ripple_mid_link; project rows charge_bound_low and charge_bound_high at 2.6 and 3.0 V; ``make sweep-ripple`` at tt.
     - Bound met: 2.516 to 2.859 nC at 2.6 and 3.0 V at every corner (charge-bound bench, sign-off run). vout_level_mid_link met; ripple_mid_link unmet, 58.3 to 74.4 mV, and the main ripple row now misses at 3.0 V and 10 mA (61.8 mV at tt, 76.0 mV at ff_hot), listed; the sweep at tt gives 51.8 mV at 2.3 V and 60.8 to 64.2 mV from 2.4 to 3.0 V.
   * - E7
     - A 10 mA load holds the output in passive mode below the PGOOD threshold after a drop-out or a cold start at ss -40 C.
     - The controller working from 1.8 V, the hand-over at 2.0 and 2.2 V.
     - Start from 0 V and 5 us drop-out at 2.3 V and 330 ohm at ss_cold; a passive-level run at ss -40 C.
     - The passive level at 10 mA is 2.355 V and at 1 mA 3.150 V at ss -40 C, PGOOD rises at 2.199 V and falls at 2.005 V, and both switches conduct forward every half-cycle down to a held output of 1.7 V (``make record-passive-level``). From 0 V at ss_cold, 2.3 V and 330 ohm the output reaches regulation in 33.44 us (startup_full_load), and after a 5 us drop-out it falls to 2.37 V without PGOOD falling and returns in 6.80 us (dropout_recovery), both met (sign-off run). The start at 10 mA takes 21.93 us at tt and 19.5 us at ff_hot (``make record-full-load``); the drop-out records at those corners were stopped unfinished (listed, full_load_record).
   * - E8
     - OV trip 4.17 to 4.69 V over corners, and the loop-off peak reaches 4.83 V at ff_hot.
     - A temperature-compensated trip behind a 5 to 10 ns filter that ends the conduction in progress.
     - ov_peak at every corner; a 3.0 V start from 0 V.
     - The trip is 4.14 to 4.22 V at the three corners and 4.16 to 4.22 V at the four crossings, behind a filter of about 6 ns, acting 15 to 26 ns after a 100 mV step (overvoltage block bench, ``make record-crossings``); OV clears both flip-flops, which ends a conduction (logic block bench, 0.73 ns from OV to act_n). With the damped decoupling of the die supply (E11) ov_peak at the die is 4.53, 4.58 and 4.42 V at tt, ss_cold and ff_hot (4.30, 4.35 and 4.21 V at the pin), met, against 5.05, 5.37 and 4.76 V without it; the 3.0 V start from 0 V peaks at 3.76 and 3.60 V at the die at ss_cold and ff_hot, met (sign-off run over the first 30 us, and the same over 60 us on the startup bench).
   * - E9
     - The bias start-up path never releases, so the bias current follows VOUT.
     - A start-up path that turns fully off.
     - Bias block bench from 2 to 4.8 V and at 10 us and 1 ms ramps.
     - Open, listed (bias_start_path): a cell whose start-up turns off met its block bench but did not start from a held supply in the whole circuit, so the first cell is kept (design notes). The first cell's current spreads by 43 to 237% from 2 to 4.8 V at the four crossings (``make record-crossings``).
   * - E10
     - The benches flatter the circuit: a balanced stack held by a fixture, a full-offset N start that is lost, matched devices as copies made with m, two-analysis decks counted at half.
     - The midpoint run of E5; the offset-loop starts held by a fixture switch on VEA until the link starts; matched devices as separate instances; CPU counted from the whole ngspice process.
     - The offset_loop bench prints VEA at its first conduction; CI prints the CPU of each bench.
     - Done: the midpoint row stands; the offset-loop bench holds both starts (VEA read against its own rail at the first conduction: P 0.549 and 1.749 V, N 0.350 and 1.449 to 1.450 V at every corner, sign-off run); matched devices are separate instances in every block; the CPU report takes each run's whole-process time.
   * - E11
     - The die supply rings near 1 GHz: 713 mV peak-to-peak at the capacitor pin after the switch edges (3.0 V, 5 mA, tt).
     - The full-band figure at the die is printed; damping on the die if it threatens the rating or the load.
     - A ringing bench that resolves the ringing (stretch row ripple_die, tt); ov_peak read at the die.
     - Damped on the die by 200 pF of MIM in series with 3 ohm (decap cell, about 0.1 mm2 of MIM): 707 mV peak-to-peak at the die and 264 mV at the capacitor pin on the 3.0 V link at 10 mA (ringing bench, tt, sign-off run), against 1735 and 578 mV without it. ov_peak reads the die (E8) and is met, 4.42 to 4.58 V at the three corners (ovpeak bench, sign-off run). The stretch row ripple_die (60 mV full band) stays missed.
   * - E12
     - The clean-clone CI took 69 minutes on 8 cores, the reverse row 185 to 286 CPU minutes.
     - A faster netlist and solver settings that each bench's accuracy check accepts.
     - .ci/run prints its duration and each bench's CPU time.
     - Open: the clean-clone run of .ci/run took 98 minutes on 8 cores and its runs report 681 minutes between them, the reverse row 267 of them, after the regulated benches began to start from the operating point of the held stack (124 minutes and 912 before). A solver-step study accepts the 1 ns largest step for the mean output (within 5 mV of 0.5 ns) and rejects 1.5 ns and more, which lose conductions; reltol 5e-3 and device bypass saved 3 to 19% in single runs and abstol 1e-10 and vntol 1e-5 nothing (regulation deck, tt, 3.0 V, 10 mA); none was adopted, because the gain is within the spread between runs on a loaded machine and each setting moves the full-load ripple as much as the time step does. The reverse row stays over its 210 CPU minute budget, listed (ci_time).
   * - E13
     - ``make test`` needs pytest, which only .ci/run installs.
     - The test command installs what it uses, or uses the standard library.
     - ``make test`` in a clean clone with an empty HOME.
     - Done: ``make test`` installs pytest when it is missing, and the clean-clone run of ``.ci/run`` calls it with an empty HOME.
   * - F1
     - The level order cannot be met at full load with a controller that needs 2.2 V.
     - The controller works from 1.8 V at ss -40 C, PGOOD at 2.0 and 2.2 V.
     - As E7.
     - Met at the main corners: PGOOD at 2.18 to 2.21 V rising and 1.99 to 2.01 V falling (start-up block bench), under a passive level of 2.36 to 2.40 V at 10 mA (passive_level bench), with the controller working from 1.6 to 1.7 V, so at those corners no load condition applies while PGOOD is low. At fs 125 C a start with 10 mA drawn stays in passive mode, so the load is held at 1 mA until PGOOD rises (Skodoubler datasheet, Start-up and protection), listed (crossings). At the crossing ss_rc_low PGOOD rises at 2.34 V, listed (crossings).
   * - F2
     - A late REF_OK lets the output overshoot, and the start-up row fails at ss -40 C.
     - A reference-free regulation level of about 3.45 V until REF_OK, or REF_OK before VOUT reaches 3.3 V.
     - Row startup at every corner.
     - Met: startup 13.09, 24.87 and 11.34 us at tt, ss_cold and ff_hot, with REF_OK at 12.7, 18.7 and 8.1 us and the loop held at pre_skip (about 3.45 V) until then (sign-off run).
   * - F3
     - An OV trip below 3.95 V would end conductions in the loop-off run through the die's ringing.
     - OV senses through a 5 to 10 ns filter, trip between 4.05 and 4.4 V.
     - Row vcr at every corner with the new OV; ov_peak and the 3.0 V start at the die.
     - Met: vcr 1.651, 1.660 and 1.650 with the new trip; the 3.0 V start from 0 V peaks at 3.76 V (ss_cold) and 3.60 V (ff_hot) at the die, and ov_peak at the die is 4.42 to 4.58 V (E8) (sign-off run; the start peaks again over 60 us on the startup bench).
   * - F4
     - No peak trip fits the conduction-limit window.
     - A charge bound of 2.4 to 3.0 nC at every corner.
     - As E6.
     - Met in the charge-bound bench at 2.6 and 3.0 V (2.516 to 2.859 nC). In the whole circuit at 2.7 V, ss_cold, P conductions average 2.39 nC and N 2.81 nC, so the P side falls below the window there (design notes).
   * - F5
     - A 30 mV balance threshold blocks half-cycles and adds droop at full load.
     - A threshold of plus and minus 60 mV.
     - The ripple rows at 10 mA; the midpoint run; the balance comparator's block bench.
     - Built: plus and minus 60 mV in the balance comparator's block bench. The ripple rows at 10 mA miss (E6); at 2.7 V, ss_cold, VMID sits about 53 mV above VOUT/2 and the comparator holds mid_hi 58% of the time, because the bound's two sides differ.
