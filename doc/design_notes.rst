Design notes
============

Failures met while designing, with their cause and fix. Every run named here is a schematic simulation at the typical corner unless a corner is given.

Passive gate left floating
--------------------------

The first passive network biased the switch gates through megaohm resistors. From a discharged output the gate followed AC through its gate-to-well and gate-drain capacitance, so neither switch turned on and the output stayed below 0.2 V (passive bench, 2.3 V link, 1 and 10 mA). A gate that must hold against several picofarads of coupling at 6.78 MHz needs a source impedance well under 3 kohm while AC moves.

Bias node pumped by the gate charge
-----------------------------------

Tying the gate through AC-driven devices to a replica-derived bias node fixed the floating gate but moved the problem: every cycle the gate dumped 5 to 7 pC into the bias node, which rose to the output level and cancelled no threshold. The passive network was then rebuilt. One logic signal made from AC switches both gate ties, so the gate never floats, a 20 pF capacitor on the bias node absorbs the dumped charge and a wide follower removes it, and a second tie driven by AC itself keeps the switch a plain diode while the output is below a threshold. From 0 V with PGOOD held low the output passes 2.9 V after 17.9 us at tt and 23.1 us at ss -40 C (passive bench, 2.3 V link, 1 mA). With 10 mA it stops at 2.34 V at tt, and a run with ideal gate offsets on the same link reaches only 2.53 V, so 2.9 V at 10 mA is out of reach of any passive rectifier on this link.

N-well collapse during conduction
---------------------------------

With the well selected only by the two cross-coupled devices, the well floated whenever AC was within a threshold of VOUT, which is the whole of a conduction. The driver's pull-up, powered from the well, drew the 26 pC of each turn-off edge from it and pulled it 0.7 V below VOUT, forward-biasing the switch junctions and corrupting the comparator, whose input devices share the well (function bench, 3.0 V). The comparator block now ties the well to VOUT through a 400 um switch while the half-cycle is enabled and not limited, and releases it in a skip or after a limit trip, when AC can rise above VOUT. The N side ties PW to VSS the same way.

Comparator offset set by a current ratio
----------------------------------------

The first comparator injected its offset current into the output node of the common-gate pair. The input devices run near weak inversion, so the trip point moved with the logarithm of the current ratio: about 60 mV needed a fivefold current. The offset current now flows through a 15 kohm resistor in series with the AC-side source, matched by an equal resistor on the VOUT side, so the trip moves by the current times 15 kohm. The N-side offset loop then settled to within 20 mA of zero turn-off current in about ten cycles (loop-off run, 2.3 V, 10 mA).

Offset voltage disturbed by its own switch
------------------------------------------

The first offset stage switched the offset current on and off at the source or drain of the device whose gate is VEA. Each switching moved that device between saturation and cut-off, and the change of its channel charge (about 100 fF of gate) kicked the 2 pF hold capacitor by 30 to 70 mV, so VEA moved during a skip and jumped between updates. The offset device now conducts all the time and a pair of switches steers its current either into the comparator input or into the rail. On the reverse bench at tt the P-side VEA then moved by 30 mV across the skip instead of 74 mV.

Update window open during a limit trip
--------------------------------------

The error amplifier was connected to VEA as soon as the hold began, and the limit flag reached the window a few gate delays later. A limited conduction therefore passed a sample of about 200 mV of forward current for a nanosecond and moved the N-side VEA by up to 0.45 V. The window now opens about 3 ns after the hold starts and closes as soon as tracking starts again.

Wrong replica ratio of the N-side current limit
-----------------------------------------------

The N-side replica (0.42 um by 0.5 um) was 1/4760 of the 2 mm switch, so 15 uA tripped the limit at 71 mA and every natural conduction at 2.3 V and 10 mA was cut short. The replica was lengthened to 0.42 um by 1.25 um, about 1/12000, and later replaced by a series stack of switch-length devices (next note).

Output overshoot at start-up
----------------------------

With the passive network working, the output reaches regulation from 0 V, but the active diodes charge it above regulation before REF_OK rises, and it then discharges slowly through the 1 mA load. The first start-up runs also read the band at the pin, where package ringing of a few hundred millivolts kept the output outside the 2% band until the end of every run (58.7 to 59.9 us at the three corners in the sign-off run). Read through the same 20 MHz probe as the ripple, the start-up bench gives 35.3 us at tt and 19.9 us at ff_hot, but 53.8 us at ss_cold, where REF_OK rises 31.8 us after the link starts and the output has overshot to 4.03 V. This is the case found in the second review (R4), and it stays open: the bandgap flag must rise sooner at ss -40 C, or the controller must hold the output near regulation until it does.

N side held at its current limit after a skip
---------------------------------------------

After the 2 us skip of the reverse bench (tt, 2.3 V, 10 mA) every N-side conduction ended at the current limit for the 4 us that were simulated, while the P side returned to comparator-ended conductions after 1.3 us and turned off with 7.6% reverse charge. A limited conduction carries at most about 1.7 nC, so the lower capacitor did not recover and the midpoint stayed low. This is the midpoint drift of the second review (R3), and the reverse row gets no value until it is solved.

Inconsistent start state
------------------------

Runs started with `uic` and only the output nodes set left the capacitor ESL and ESR nodes at 0 V, so the stack discharged through 10 mohm into 0.5 nH at t = 0 and the output jumped to 5.4 V. The link netlist now sets every node of the stack and link to its rest voltage. The operating point of the whole circuit with the stack charged does not converge (gmin and source stepping both fail), so the regulated benches hold the stack at 3.3 V with a fixture switch for the first 16 us, until the bandgap has raised REF_OK at every corner (it needs about 13 us at ss -40 C from a standing start), and start the link then. (The operating point of the present circuit converges, and the regulated benches now start from it; see the note on sign-off time.)

Start-up figure of a run that never regulated
---------------------------------------------

The first start-up measurement took the final mean of the run as the regulated level. A run that stayed at 0.2 V therefore reported 33 us and passed. The measurement now counts the whole run when the final level is more than 5% from 3.3 V, and it takes the last entry into the band of 98 to 102% of the final level, so overshoot and a late REF_OK count too.

Current limit that never tripped
--------------------------------

The P-side limit never ended a conduction, even at 230 mA on the 3.0 V link, so each conduction carried 5 to 6 nC and stepped the output by about 60 mV (regulation bench, 3.0 V, 10 mA). A single narrow replica device has a far higher resistance per width than a 20 um finger of the switch, so the 15 uA reference set the trip near 300 mA. Three attempts were made on the 3.0 V, 10 mA run. A stack of four 2 um devices still tripped only above 220 mA. Four 4 um devices tripped on about a third of the conductions, at 200 to 215 mA, because the 5 uA limit comparator took 15 ns to decide, and the ripple through the 20 MHz probe was 66 to 72 mV. The final stack of four 5 um devices (six 1.5 um NMOS on the N side) sets a static trip near 150 mA, and the limit branch runs at 10 uA, so every conduction is limited at 200 to 225 mA after 7 to 15 ns and carries 1.3 to 2.6 nC. The trip still lands above the 200 mA of the plan, because the comparator is too slow for the 2 ns budget.

Ripple measured through package ringing
---------------------------------------

The peak-to-peak output at the capacitor pin was 500 to 800 mV on the 3.0 V link, while the cycle-averaged output moved by only 50 mV. The difference is ringing of the 1 nH package and 0.5 nH capacitor inductance at about 1 GHz after each switch edge. Ripple is therefore read through a 20 MHz first-order probe, as a board measurement would be, and the full-band value is printed beside it.

Simulation time
---------------

The package and capacitor inductances ring with the die capacitance at about 1 GHz after every switch edge, and the trapezoidal integrator followed the ringing with steps of 30 to 100 ps. Gear integration and the KLU solver cut the CPU time per simulated microsecond from about 80 to between 15 and 40 seconds, depending on how often the switches conduct. A relative tolerance of 2e-3 halved it again. On the function bench at tt (3.0 V, 5 mA) it moved the mean output from 3.3168 to 3.3160 V and the ripple from 60.05 to 59.64 mV against the default of 1e-3, and cut the run from 192 to 124 CPU seconds, so the benches use it.

The whole circuit still cost 25 to 60 CPU seconds per switching microsecond, and about a third of the time points were spent on the package ringing near 1 GHz after each switch edge (steps of 50 to 100 ps, regulation deck at 2.5 V, tt). A truncation tolerance of 20 (trtol, default 7) lets the step pass over the ringing. On the reverse bench at tt the three settings 7, 12 and 20 gave the same lock points (VEA_N 1.13 to 1.14 V, VEA_P about 2.0 V) and reverse ratios within the loop's own dither (P 3.0 to 3.9%, N 0.3 to 0.7%), in 836, 619 and 544 s, and on the old regulation deck at 2.5 V the output level moved by 0.6 mV and the ripple statistics of 2 us windows by 1 to 3 mV. The ringing itself is then damped numerically (full band at the pin 166 against 547 mV), so the switching benches use trtol 20 and only the ringing bench, which reports the full-band figures, keeps the default. The update-gain bench runs at reltol 2e-4, because at 2e-3 the trip time falls on a grid of about 1 ns (gain 0.355 and 0.357 at 2e-4 and 1e-4, tt).

Error amplifier starved at the slow cold corner
-----------------------------------------------

The first P-side error amplifier reached its input through two NMOS source followers, which put the input pair's gates at 0.68 V at ss -40 C, below threshold, so the 2 uA tail ran at 6 nA and the P loop needed 101 cycles to lock (offset-loop bench, ss_cold). A level shift of one follower was tried next, but at 0.5 uA it slewed at 8 mV/ns and the amplifier still carried the conduction's history when the update began (update-gain bench, tt). The amplifier input is now coupled through 0.25 pF and held one Vgs from the rail while the switch conducts, so the pair stays in saturation at every corner and draws no level-shift current.

Update window and parked output
-------------------------------

The first window stayed open for the whole hold (100 to 140 ns) and the amplifier output started each update at a rail, so each update was a slew-limited dump. The update is now a fixed pulse of about 20 ns from an RC, and between updates the amplifier output is held by a 1 uA unity-gain copy of VEA. Two faults were met on the way, both in the update-gain bench at tt. The pulse capacitor was not emptied between short conductions, so the pulse shrank from 15 to 8 ns; it is now discharged when tracking starts. The parking copy was overpowered while a large sample was applied, and the parked output drifted by 0.3 V; the amplifier now sees the sample only after the hold begins, so a 1 uA copy holds it.

Hold late on the turn-off edge
------------------------------

The hold completed 0.15 ns too late and captured the AC kick of the turn-off edge, so near lock the sample toggled by 75 mV and the P loop limit-cycled by 25 mV of VEA (update-gain bench, tt). An early-tripping hold inverter, a strong sample-gate driver and a sample switch whose RC with the hold capacitor (0.5 to 0.7 ns) filters the kick fixed it. A single-ended transfer of the held sample onto the amplifier input then injected about 10 mV, and the P loop locked with about 22 mA of reverse current at turn-off; an identical transfer from a held copy of the rail into the other input makes that charge common mode.

Trip time quantized by the solver
---------------------------------

With the benches' setting (gear, reltol 2e-3) the time steps near a comparator trip are 0.3 to 1 ns, and the held sample of the active diode moved with VEA in a staircase: the turn-off current jumped by 10 to 20 mA every few cycles of a slow VEA sweep (forced-VEA sweep, tt). At reltol 2e-4 the same sweep is smooth. The update-gain measurement therefore depends on the solver, and the loop's dither in the whole-circuit benches partly comes from it.

Sample transferred by charge, withdrawn
---------------------------------------

The amplifier-based sample-and-hold gives an update gain of 0.74 (P) and 0.45 (N) at tt and 0.34 and 0.15 at ff_hot, and slews by 104 to 109 mV a step at ss_cold (update-gain bench), because its transconductance, its RC-timed pulse and its hold capacitor each move differently with the corner. A charge transfer was tried in its place: a 0.2 pF sample capacitor whose far plate joins VEA while tracking, so VEA keeps the charge of the sample plate's step from the rail to AC and the update is a ratio of two MIM capacitors (0.50 to 0.56 V of VEA per V of sample over the corners), in 42 to 44 transistors a side. Its update gain was 0.34 and 0.43 (P, N) at tt, 0.43 and 0.62 at ss_cold and 0.28 and 0.30 at ff_hot. In the whole circuit it failed the offset lock. Because VEA is coupled to the sample plate for the whole conduction, a conduction ended by the charge bound left VEA_P 45 to 54 mV and VEA_N 22 to 27 mV nearer zero offset each time, although the plate returns to its rail when lim rises (charge-bound bench, tt, 3.0 V). After a 2 us skip the recovering conductions, nearly all bound-ended, wiped out the locked offsets, the first comparator-ended P conductions returned 28 to 33% of their charge, and no N conduction was ended by its comparator within 5 us (reverse bench, tt). The amplifier design, whose update window opens only after the hold and stays shut after a bound-ended conduction, was restored.

Three faults of the charge transfer are kept here for a later attempt, all at tt. With the far plate referred to a buffered copy of VEA the transfer had the wrong sign and VEA ran away from lock. A trial with the sample tied to VOUT while the hold capacitor sat on VSS captured part of the supply bounce at every switch edge, about 35 mV on VEA_P per conduction, so every capacitor and tie of such a block must return to one rail. The hold completed about 0.4 ns into the turn-off edge, where the switch resistance has already risen three to five times, which spreads the gain over the corners. The N offset device's body effect spread its conversion (0.22 to 0.30 mV of offset per mV of VEA), and it now sits in its own p-well with its body on its source (0.29 to 0.32), which was kept.

Peak trip replaced by a charge bound
------------------------------------

The replica-degenerated peak trip tripped 7 to 15 ns late at 200 to 225 mA, so a full conduction between 2.6 and 2.9 V carried up to 5.9 nC, while its 150 mA static threshold cut the recovering conductions at 2.3 V (review of the first circuit, E6). No peak threshold fits between those cases, so each comparator now integrates a copy of its switch current and ends the conduction at a fixed charge. The first integrator sensed the replica through a source follower whose gate had to slew from 0 V with the current ramp, so the replica drain sat 30 mV above VOUT and the first 0.5 nC of each conduction went uncounted; bound-ended conductions reached 3.4 to 3.8 nC (charge-bound bench, tt, 3.0 V). A common-gate device in a current-mirror loop now holds the replica drain at the rail, parked at its working point between conductions. Its mirror was first ratioed from one 16 um finger against a 4 um reference, which left about 30 mV on the replica drain and overcounted by up to 27% at low current; equal fingers fixed it.

Charge bound spread by its capacitor
------------------------------------

The charge that flows during the decision and the turn-off ramp grows with the current, so a fixed threshold let the bound rise with the link amplitude; a resistor in series with the integrating capacitor now counts the current times the 2.65 ns from threshold to the end of the ramp in advance. With a MIM integrating capacitor, whose value moves about 12% over the corners, the N-side bound spread from 2.2 nC (ff_hot) to 3.4 nC (ss_cold); a MOS gate capacitor in inversion, which varies under 1% over the corners, replaced it. Once the series resistor was in, the integrator settled at the threshold and lim was not held, so a weak positive-feedback device now snaps the decision and holds it to the end of the half-cycle. An N-side 1 uA source made from a 0.8 um PMOS gave 2.8 uA at ss_cold and left a large dead zone; a w=2, l=5 device replaced it. The latch keeper of the first cut had drain and gate swapped, and the P latch sat at 1.36 V, so S_P never conducted.

Balance comparator delay
------------------------

The first balance comparator, a mirror-loaded stage into a common-source stage, took 100 to 177 ns, because its first-stage output rested 1.4 V from the trip point and carried the second stage's Miller capacitance with 0.15 uA of signal current (balance comparator bench, tt). Diode loads with a cross pair at half their strength keep the first stage within about 60 mV of its trip point, and a push-pull second stage follows; a cross pair at 2/3 of the diode still saturated the first stage and gave 84 to 147 ns. Sense devices at l = 0.5 copied the l = 1 diodes twentyfold and drew 9 uA until their length was matched. The hysteresis was moved from the cross pair, where it slowed the escape past the trip point to 90 to 160 ns, into the divider.

Ripple between the tested links at the slow cold corner
-------------------------------------------------------

With the charge bound in place the ripple at 10 mA and ss_cold is 68.5 mV at 2.6 V and 58.7 mV at 2.7 V (regulation bench, schematic), against 65.2 and 79.8 mV with the peak trip, so the row still misses at 2.6 V. A run of the same case with the control signals saved shows why. The N-side bound ends its conductions at 3.0 to 3.1 nC in the whole circuit, while the P-side bound ends them at 2.1 to 2.4 nC, although the stiff-output charge-bound bench gives 2.5 to 2.9 nC on both sides. The N conductions therefore charge the lower capacitor faster, VMID sits 30 to 63 mV above VOUT/2, and the balance comparator blocks about one N half-cycle in three. The deepest dip of the probe (3.264 V) follows two cycles in a row without an N conduction, one skipped by the loop and one blocked for balance.

Holding loop of the N-side bound at the fast hot corner
-------------------------------------------------------

At ff_hot and 2.3 V the N-side bound ended conductions at 2.22 nC, under its 2.4 nC floor (charge-bound bench). Two faults of the holding loop's mirror added up to about 10 mV on the replica drain. The PMOS copy at l = 2 leaked 0.35 uA of its 3.6 uA into the substrate at 125 C, which in this model happens at l = 2 only, and the fingered 4x copies (w=16 nf=4 against w=4) gave 3.2 to 3.6x on the N side and 3.8 to 5.0x on the P side, varying with the corner. The 4x copy also loaded the 1 uA diode node enough to put a second pole below the loop's crossover, so the replica drain swung by -127 to +69 mV at turn-on. Identical 1:1 instances at l = 1 replaced the mirrors, and the counted charge is now 0.95 to 0.99 of the ideal replica charge over the corners. Mirrors at l = 4 rang worse, and a flipped-voltage-follower loop with a PMOS pass device lost 15 to 35% of the count because its gate slews at only about 0.4 V/ns from its parked level. Bound-ended conductions now lie within 2.505 to 2.86 nC at 2.3, 2.6 and 3.0 V at the three corners; at 2.3 V the bound ends one N conduction at tt and ff_hot and none at ss_cold, where the largest natural conduction carries 2.72 nC, so the rows are judged at 2.6 and 3.0 V.

N-side conduction latch lost to its own done flag
-------------------------------------------------

With the loop held off at 2.3 V and 10 mA the conversion ratio fell from 1.656 to 1.480 at tt and 1.447 at ff_hot (vcr bench), and the ripple at ff_hot, 2.3 V and 10 mA reached 126 mV (regulation bench). A run with the latch nodes saved showed that the N switch missed one half-cycle in two or three although its request rose on time and the half-cycle was enabled. The flag that allows one conduction a half-cycle was set by a PMOS whose gate was the latch node itself, so it fired once that node had fallen by one threshold, about 1 V, and cut the latch's set stack before the latch inverter had flipped; the keeper then restored the node. The ratio had already fallen when the present sample-and-holds were merged (1.642 before, 1.571 after, at tt, on the commits of either side); which of their loads moved the race was not traced. The flag is now set from the driver's inverted latch output, as on the P side, so it can only follow a latch that has flipped. The vcr bench then gives 1.651 at tt, and the charge bound still ends conductions at 2.514 to 2.859 nC at the three corners (charge-bound bench).

Ripple at full load with the charge bound
-----------------------------------------

Once every N half-cycle conducted again (previous note), the ripple at 10 mA rose to 51.8 to 64.2 mV between 2.3 and 3.0 V at tt (``make sweep-ripple``, recorded in Ripple over the link amplitude) and to 61.8 mV at 2.7 V, ss_cold, against 60 mV. A run at 2.7 V, ss_cold, with the control signals saved shows the mechanism. Every conduction ends at the bound and moves the output by about 27 mV, the skip decision waits for the next zero crossing, and the 10 mV hysteresis adds to that, so the output moves over about two conduction steps and the hysteresis. On top of that the N conductions carried 2.81 nC and the P conductions 2.39 nC on average (integrated coil current), VMID sat 53 mV above VOUT/2, and the balance comparator held mid_hi for 58% of the time, so a skipped cycle was often followed by a half-cycle without N and the probe's deepest dips came there. The stiff-output charge-bound bench gives the same order, P 2.51 to 2.63 nC and N 2.72 to 2.86 nC at tt and ss_cold, so the bound's two sides differ by about 10%. An attempt to equalise them by scaling the integrating gates (P by +4.5%, N by -6%) brought the bench to P 2.59 to 2.82 nC and N 2.54 to 2.72 nC and the whole-circuit averages at 3.0 V, tt to 2.59 and 2.56 nC, but VMID then sat 48 mV below VOUT/2 with mid_lo held 26% of the time, and the ripple did not fall (62.1 against 61.8 mV at 2.7 V, ss_cold; 64.7 against 63.6 mV at 3.0 V, tt), so it was not kept. The regulation bench's solver setting also matters here: at 3.0 V, 10 mA, tt, the default truncation tolerance gave 59.8 mV where the benches' trtol of 20 gives 63.6 mV, more than the 1 to 3 mV found when that setting was chosen. The row stays open; the remaining levers are a lower bound, which the architecture's window of 2.4 to 3.0 nC does not allow, a shorter path from the skip comparator to the next conduction, and a balance rule that acts less often.

Reverse bench run-up counted in updates
----------------------------------------

At ss_cold the P side received only 11 updates in the 6 us run-up of the reverse bench, because the sample-and-hold skips its update after every bound-ended conduction and the skip loop drops many half-cycles, and its trend over the last ten readings was 10.3 mV, just over the 10 mV limit, so the nominal sample gave no figure (unsettled ratio 2.9%). At ff_hot only nine N conductions before the skip were ended by the comparator, fewer than the ten readings the trend needs, and the run failed its measurement. The architecture asks for a run-up of twice the lock time counted in updates, about 20 updates, which at this update rate needs about 11 us of run-up, about 5 us more switching in each of the 40 runs of the row (near 130 CPU minutes). That does not fit the CI budget with the present netlist, so the bench keeps its 6 us run-up and the row stays open.

Reverse conduction at the release of a skip
-------------------------------------------

Eight of the 40 runs of the reverse row print figures of 4.5e4 to 1.7e5% (samples 1, 7, 8, 18, 19 and 20 at ss_cold and 18 and 20 at ff_hot, sign-off run of this revision), and two more fail with a conduction that carries no forward charge. In samples 1, 7 and 8 at ss_cold, the ones examined, the first P conduction after the 2 us EN pulse started about 115 ns after EN returned, lasted 3.5 ns and carried 0.91 nC backwards against 0.001 to 0.002 nC forward. The next P conduction, 170 ns later, was normal and ended at the charge bound. The P switch was therefore turned on while AC was still below VOUT, and the zero-current reset, blanked for about 5 ns after turn-on, ended it. The saved nodes of the reverse bench do not show the comparator's enable and request, so the mechanism is not confirmed; a set of the conduction latch by a request left over from the disabled comparator, as its enable rises, fits what was seen. The fix to try is a set enable that lags the comparator enable by a few nanoseconds, which costs nothing because the conduction itself comes a quarter cycle after the crossing that enables it.

Start-up stalled at the slow cold corner
----------------------------------------

From 0 V on the 2.3 V link at 1 mA and ss_cold the output stopped near 0.7 V and never started (startup bench, 60 us). The same run with PGOOD saved showed PGOOD at 0.83 to 1.0 V while VOUT was 0.72 to 0.78 V. Below a threshold no gate drives its output, and PGOOD, which then went to the gate drivers of both comparators, both passive networks and both sample-and-holds, was pulled toward VOUT by the gate coupling of those loads, so the passive networks were partly disabled exactly while they had to start the output. The switch blocks and comparators now take their enable from a drive signal of the logic (PGOOD or OV), made by an inverter skewed toward its NMOS so that it leaks low below a threshold, and PGOOD itself drives only the logic and the sample-and-holds. In the same run the output then passed 1.3 V at 8 us and reached regulation (startup bench, ss_cold, 2.3 V, 1 mA, with the first circuit's PGOOD detector and the loop open until REF_OK).

Bandgap level and spread
------------------------

The resistor-ratio core first gave 1.2707 V at tt with a slope of +0.12 mV/K, because its PTAT share was too large for this PNP, whose flat point lies near 1.234 V. The ratio resistor was lengthened by 7% and a 0.974 divider placed after the core, which gives 1.1939 to 1.1988 V from -40 to 125 C. With a 400 um2 input pair VREF spread by 0.527% one sigma over 300 samples at tt (short mismatch bench), from 1.19 mV of amplifier offset gained about five times plus about 2 mV from the resistors, which the kit's mismatch model also varies; a 600 um2 pair brought it to 0.455%. Source degeneration under the mirror loads was tried and removed, because at ff_hot the emitter node sits near 0.42 V and the degeneration left the amplifier no headroom (VREF 1.08 V and no loop crossing).

Bandgap start-up and flag
-------------------------

At ss_cold VREF settled 6.5 us after the supply passed 2.5 V and REF_OK came 18.2 us after 2.2 V, because the 1.5 uA tail slewed a 2.3 pF compensation capacitor and the flag comparator charged 0.8 pF with the small current its margin gives. The capacitors are now 1 pF and 0.2 pF (4.5 us and 7.0 us). On the 1 ms ramp at ff_hot the flag then rose at VOUT 1.34 V with VREF at 97.1%, since the output device was out of headroom while the loop error stayed under the flag threshold. A check of the output stage now holds REF_OK low until the amplifier output is back in its range (REF_OK at 1.42 V with VREF at 100.2%).

Bias current following the supply
---------------------------------

The start-up pull-up of the first bias cell carried 1.59 uA at 3.3 V and 4.40 uA at 4.8 V into the core, so the supply current rose from 3.31 to 7.51 uA and IBIAS moved by 67.5 mV (bias block bench, tt). A start-up node lifted by a 0.2 pF capacitor and discharged by IBIAS once the core runs now leaves picoamperes in the path. With a plain mirror the current still moved by -6.1% to +7.6% between 2 and 4.8 V from the output device's drain voltage; a longer mirror made it worse, and a self-cascode mirror brought the spread to 3.4 to 3.9% at the three corners.

Overvoltage trip
----------------

A bandgap-type comparator on the divider was rejected by calculation, because 100 mV of overdrive at VOUT gives only about 2.6 mV at its compared nodes. The trip now compares two taps of a divider with a local shunt bandgap level fed from VOUT. That level's loop first overshot to 1.38 V and settled in 12 us on a 10 us ramp, which Miller compensation fixed, and with the main bandgap's resistor ratio it spread from 1.095 to 1.175 V over the corners, which a ratio of 11 brought to 1.209 to 1.230 V. At low VOUT the level sits near one Vbe, below the taps, so on a 10 us ramp OV first rose to 1.76 V and pre_skip to 1.98 V; an enable on the level and a hold-off until PGOOD rises fixed it. The divider's compensating capacitors were first sized without the filter loads, so a step reached the comparator with only 6 mV of overdrive; resized, the trip acts 15 to 26 ns after a step 100 mV above it (OV block bench, five corners).

PGOOD levels over the corners
-----------------------------

The first circuit's stack of a long PMOS and an NMOS threshold tripped at 2.71 and 2.39 V at ss_cold, 2.52 and 2.16 V at tt and 2.22 and 1.81 V at ff_hot (start-up block bench). Widening it to reach 2.2 V at ss_cold moved ff_hot to 1.54 and 1.24 V, because a gate voltage in weak inversion has the largest temperature coefficient. The detector now compares a divider tap at 0.58 VOUT, on a long NMOS biased near its zero-temperature-coefficient current density, with a current set by a PMOS diode and 2 Mohm, and gets its hysteresis from a switched section of the divider, since switching the reference current alone gave only 0.13 V. Both levels now stay within 0.03 V of 2.2 and 2.0 V at the three corners. A slow bench ramp was needed to see this, because at 0.1 V/us 0.19 V of the apparent 0.24 V of hysteresis was detector lag.

PGOOD pumped up below a threshold
---------------------------------

With the passive networks switching from a discharged output at ss_cold, PGOOD reached 0.50 to 0.67 V while VOUT was 0.33 to 1.0 V (passive start block bench), coupled from the switching wells through the gates it drives while its own output stage was still below a threshold. A 1 pF capacitor on PGOOD now holds it under 0.15 V there, and under 4 mV on the start-up block bench's power-up ramps. This is the same hazard as the stall at the slow cold corner described above.

Bias start-up from a held supply
--------------------------------

The bias cell was rebuilt with a self-cascode mirror and a start-up node lifted by a 0.2 pF capacitor with VOUT and discharged by IBIAS once the core runs. On the bias block bench it met every figure (current within 3.4 to 3.9% from 2 to 4.8 V, start-up injection of picoamperes, settled on 10 us and 1 ms ramps). In the whole circuit, however, the loop-off conversion ratio fell to 0.88 (vcr bench, tt), because the benches that start with the stack held at 3.3 V give the capacitor no ramp, and the cell stayed in a low-current state with IBIAS at 0.35 V; the zero-crossing detector, starved of its tail current, then held zc high and no half-cycle was ever enabled. A weak pull-up driven from the mirror gate, added to lift the start-up node from a held supply, charged the 0.2 pF node too slowly to help. A held supply is a real case (a brown-out that stops the bias while the output capacitors stay charged), so the first cell, whose start-up pull-up conducts all the time, is kept and the finding stays open. The next attempt is a start-up node without the coupling capacitor, pulled up by a long device of about 0.1 uA and discharged by a mirror of several times that.

Ripple after the reference and start-up rework
----------------------------------------------

With the new bandgap, PGOOD detector, overvoltage trip and logic in place, the ripple at 10 mA rose by 10 to 23 mV at the three corners (77.7 mV at 3.0 V, tt, against 61.8 mV before, regulation bench, sign-off run), and the mean output at 10 mA fell by about 20 mV to 3.27 to 3.29 V, while the 1 mA figures barely moved. A lower mean at full load only points to a longer path from the skip decision to the next conduction, or to a reference that moves with the switching: the new bandgap now draws its amplifier and flag currents from IBIAS, which it shares with the skip comparator, and the logic's request now passes a multiplexer. A run with those nodes saved was started and stopped unfinished to leave the machine to the sign-off run, so the cause is not yet traced. A later solver-step study, started from the operating point with a 4 us window at 3.0 V, 10 mA, tt (regulation deck), gave a ripple of 57.1, 79.9, 76.7, 56.0 and 167 mV with a largest time step of 0.5, 0.7, 1, 1.5 and 2 ns, and a mean output of 3.286, 3.279, 3.281, 3.243 and 3.159 V. The mean has converged at the benches' 1 ns step to within 5 mV, but the peak-to-peak figure at full load moves by more than 20 mV with the step alone, because it depends on where in the window two conductions fall close together; a change of 10 to 23 mV between revisions is therefore within the figure's own spread, and does not by itself point to a circuit change. At 1.5 ns and more the run loses conductions (mean 40 to 130 mV low), so the 1 ns step stays.

Sign-off time over its budget
-----------------------------

The clean-clone run of .ci/run took 7449 s on 8 cores, over the 7200 s at which CI is cut, with 912 minutes of simulation. The regulated benches held the stack at 3.3 V for 16 us from a standing start so that the bandgap could raise REF_OK; at the benches' 1 ns largest step that hold alone cost 16085 time steps and 214 s a run (regulation deck, tt), about 190 s in each of some 70 runs. The operating point of the present circuit with the stack held now converges (with gmin stepping at ff_hot) and gives the held state: IBIAS, VREF and both VEA within 3 mV of their values after the 16 us hold (tt), REF_OK high at tt, ss_cold and ff_hot. The regulated, efficiency, ringing, reverse, midpoint and drop-out benches therefore start from it, with a 2.5 us hold that keeps PGOOD low for the first 2 us as before, and measure over the same windows after the link starts. The offset-loop runs were cut from 100 to 67 cycles after the link starts (the row allows 50). The clean-clone run then took 5872 s with 681 minutes of simulation, of which the 40 reverse runs took 267; it stays over the 240 minute budget, listed.

With the start from the operating point the reverse row valued 2 runs instead of 8 at ff_hot, and 10 of its 20 ff_hot runs ended without a comparator-ended P conduction in the 5 us after the skip (sign-off run). Samples 1 and 2 at ff_hot behave the same without the damped decoupling, so the change comes with the start, although the state at the link start agrees within 3 mV. The order of conductions and skips in these runs depends that strongly on small differences, as the ripple's does on the time step, and the row stays without a value.

Die supply ringing
------------------

After each switch edge the die supply rang near 1 GHz, 1735 mV peak-to-peak at the die and 578 mV at the capacitor pin on the 3.0 V link at 10 mA (ringing bench, tt), because the die's own small capacitance sat between the 1 nH VOUT and VSS pins with almost no loss. In the loop-off run on the 3.0 V link it took the die to 5.05 V at tt and 5.37 V at ss_cold while the capacitor pin stayed at 4.45 and 4.62 V (ovpeak bench, sign-off run of the previous revision), so the overvoltage trip could not keep the die under its 4.8 V limit. A damped decoupling across the die supply (decap cell) now places 200 pF of MIM in series with 3 ohm of poly, close to the characteristic impedance of the pins and that capacitance. It holds the die at 4.53, 4.58 and 4.42 V at tt, ss_cold and ff_hot (ovpeak bench, sign-off run), and the full-band swing at 707 mV at the die and 264 mV at the pin (ringing bench, tt, sign-off run). The die's peak in a start from 0 V on the 3.0 V link is 3.76 V at ss_cold and 3.60 V at ff_hot (startup bench, 60 us). The 112 MIM units take about 0.1 mm2, which can lie over the controller. In a run with the damping node saved the 3 ohm resistor carries 8.1 mA rms and 72 mA peak at 3.0 V and 10 mA (ringing bench, tt), which its width of 16 um has not yet been checked against.

Generated devices shared between drawn cells
--------------------------------------------

The first script that drew all four active-diode cells in one Magic session gave a switch_n that failed LVS with one high-resistance poly resistor where the schematic has four. Magic's device generator names the cell it draws after the instance, and switch_n asked for resistors under the names switch_p had already drawn with other lengths, so it placed switch_p's. Each cell is now drawn in its own Magic run (`make layout`), and all four pass LVS.

Large capacitors beyond the generator
-------------------------------------

The 20 pF bias capacitors of both switch cells were written as single 100 by 100 um MIM devices, which the kit's generator does not draw (30 um at most). They are now 11 units of 30 by 30 um each, 20.05 pF against 20.08 pF from the kit's area and perimeter figures. Extraction adds about 79 fF between the plates of every unit drawn by the generator (4.3%, seen on a single unit extracted alone), so the extracted capacitor is about 20.9 pF, which only adds margin to the gate-charge dump it absorbs.

Extracted fingers and simulation time
-------------------------------------

Magic writes every gate finger as its own transistor, 353 in switch_p and 870 in the four cells, and an efficiency run of the whole circuit on those netlists took 844 s against 347 s for the same run with each device's fingers joined (pce bench, tt, 85.76% and 85.51%). The benches of both configurations therefore run on the extracted netlists with parallel fingers joined into one transistor with the same total width, finger count, junction areas and perimeters (`make extract`). With the re-centred comparators the two netlists gave 82.8% (as extracted) and 86.9% (joined) at tt in the same clean-clone run, and agreed within 0.6% at ss_cold and ff_hot, so the efficiency at tt depends by a few percent on small differences, as the skip pattern of a run does.

Comparator delays after extraction
----------------------------------

With the drawn comparators extracted, rows met on the schematic were missed at tt: the charge of a conduction ended by the charge bound rose from 2.6 to 2.75 nC to 3.9 nC on the P side and 4.8 nC on the N side at 3.0 V (charge-bound bench), the loop-off conversion ratio fell from 1.651 to 1.552 (vcr bench), and the offset loops took 12 and 11 updates to lock against 10 and 8 (update-gain bench). Runs with only the switches extracted gave 2.62 to 2.75 nC and with only the comparators extracted 1.553, so the comparators' wiring is the cause. Extraction adds 20 to 90 fF to nodes that minimum-size stages drive, against the 10 to 50 fF estimates that a few nodes carried before. In cmp_p it adds 38 fF on qi and 30 fF on qc to the 0.32 pF integrator, and 26 fF on d1 (10 fF estimate), 49 fF on trip_n, 30 fF on qb, 38 fF on q, 48 fF on dnb, 51 fF on dn and 90 fF on up_n (50 fF estimates). A probe of the charge-bound run showed 4.5 ns from qi crossing half of VOUT to the gate off, against 2.5 ns on the schematic, with qi rising at 0.1 V/ns against 0.18 V/ns, so the bound both trips later and acts later. A probe of the vcr run showed 10.8 to 11.8 ns from AC crossing VOUT to the gate on, against 7.0 to 8.2 ns, most of it before the request rises (10 ns against 6 ns), so each conduction starts late and loses charge.

The comparators were re-centred for their wiring. In both, the stages of the decision path that now drive mostly wiring were widened (the snap inverter xth, the latch reset xrt and the latch inverter xq, and in cmp_p the first driver inverter xdn1), the latch and integrator devices were moved closer together, and the integrator was re-timed with its wiring counted: in cmp_p xci went from 44 to 30 um with xrq from 8.7 to 16 kohm, in cmp_n xci from 41.2 to 33 um with xrq from 9.2 to 10 kohm. In cmp_n a probe also showed the holding loop's gate node hg knocked from 0.8 to 0.34 V at turn-on and 4 ns late to recover through its 28 fF of wiring, so that about 1 nC of switch charge went uncounted; its mirror (xhn, xhp) now runs twice the current. In the runs made while re-centring (charge-bound bench, extracted cells) the P side then held 2.57 to 2.73 nC at tt, 2.52 to 2.56 nC at ss_cold and 2.60 to 2.86 nC at ff_hot, and the N side 2.56 to 2.78 nC at tt and 2.71 to 2.77 nC at ff_hot but 3.03 to 3.16 nC at ss_cold, where the slow part is qi reaching the threshold of xth. The turn-on path (d1 at 26 to 28 fF charged by the 10 uA load, then req_n and req) is not yet changed, and with it the conversion ratio and the lock updates (13 and 12 at tt on the two sides in those runs) stay as the probe found them.

Turn-on path of the drawn comparators
-------------------------------------

A probe of the vcr run at tt (extracted cells, request nodes saved) located the late turn-on. In cmp_p, d1 sits at 0 V until AC comes within about 0.2 V of VOUT, and the request inverter xr1 (wn=0.5, wp=4) trips near the top of the supply, so d1 needed 0.3 to 0.4 V of input overdrive and crossed mid-supply 8 ns after AC crossed VOUT, against 5 ns on the schematic; its 0.5 um pull-down then took 2 ns more to discharge the 38 fF on req_n, against 0.4 ns. In cmp_n, d1 crossed mid-supply 7 ns after the crossing against 3 to 4 ns, and the 1 um pull-up of its request inverter took 2 to 3 ns more on req.

Three attempts, each run with the vcr and update-gain benches on the extracted cells, at tt unless named: (1) the front-end load current doubled in both comparators (load pairs from l=2 to l=1): vcr 1.578 and 16 and 14 lock updates, since the input device must then overcome a larger load before d1 rises; (2) the same with the P-side request inverter twice as wide: vcr 1.576; (3) the request inverters re-ratioed to trip near mid-supply and drive their wired outputs hard, cmp_p xr1 wn=4 wp=4 and cmp_n xr1 wn=2 wp=4 (cmp_p alone at wn=2 gave 1.591): vcr 1.610, 1.617 and 1.609 at tt, ss_cold and ff_hot, met, with 13, 8 and 11 (P) and 11, 7 and 12 (N) lock updates and the P update gain at tt up from 0.380 to 0.566. The clean-clone run of that circuit (ec0df91) then gave a quiescent current of 403 uA against 300 (221.5 uA before): an idle comparator has its input tied to VOUT, so d1 rests at the balance of the front-end, 1.47 V in cmp_p and 1.40 V above VSS in cmp_n (iq bench, tt, a run with the request nodes saved, the same with both sizings), which the re-ratioed inverters take as a request: req_n rested at 0.31 V against 3.16 V and the N-side req at 2.76 V against 0.08 V, each inverter near its trip point and drawing current through both devices. The skewed sizes were put back; with the sizings tried, the quiescent current and the conversion ratio were not met together. The next step is a request inverter that is held off while its comparator is idle (a series device on en, or d1 pulled to its rest rail while the input is tied), which the layout has to make room for.
