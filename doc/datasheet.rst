Skodoubler datasheet
====================

Skodoubler is a regulating full-wave voltage-doubling rectifier for a sensor chip on a 6.78 MHz receive coil. Two active diodes charge a stacked pair of external capacitors on alternate half-cycles, so the output reaches nearly twice the link amplitude, and a hysteretic loop holds it at 3.3 V by skipping half-cycles. It is built on SKY130 with 5 V g5v0d10v5 devices only, and every block is a transistor-level SPICE subcircuit.

Operation
---------

The coil drives AC against VMID, the midpoint of the capacitor stack. When AC rises above VOUT, the P-side comparator turns the PMOS switch on and charges the upper capacitor; when AC falls below VSS, the N-side comparator turns the NMOS switch on and charges the lower one. Each switch sits in a well that follows the more extreme of its two terminals, so no junction conducts while the switch is off.

A comparator ends its conduction early by an offset that cancels its own delay. The offset current flows through a 15 kohm resistor in series with the comparator's AC-side input, so the trip point moves linearly with the current, and the current comes from a resistor-degenerated device driven by VEA (about 0.3 mV of offset per mV of VEA at every corner). The sample-and-hold tracks the switch voltage while the channel conducts and holds it at the start of the turn-off edge, so the sample is the switch resistance times the residual current. After the hold a five-transistor error amplifier, whose output is parked on a copy of VEA between updates, moves VEA for a fixed pulse of about 20 ns, so each conduction corrects the next. VEA_P is held against VOUT and VEA_N against VSS.

The skip comparator compares a divided VOUT with the bandgap reference, with 10 mV of hysteresis at VOUT, so the skip loop is hysteretic. The balance comparator compares VMID with VOUT/2 and flags an imbalance beyond 60 mV either way. The control logic samples both at each zero crossing of AC against VMID and enables or skips the coming half-cycle, so a mode change happens only while AC is between the rails. When VMID is low, only the N side, which charges the lower capacitor, is enabled, and when it is high only the P side. During a skip the comparator input and the sampled node are tied to their rail and the error amplifier is disconnected from VEA, which floats undisturbed (offset locking). The first conduction after the skip therefore uses the offset that was locked before it.

Each comparator also bounds the charge of a conduction. A series replica of the switch, about 1/4800 of its width, carries a copy of the switch current with its drain held at the rail by a small common-gate loop, and the copy charges a MOS gate capacitor. When the integrated charge reaches the bound, the conduction is ended at once with the driver's 2 ns edge, the switch stays off for the rest of the half-cycle, and the sample-and-hold skips its update. A conduction ended this way carries 2.5 to 2.9 nC at every corner on links from 2.6 to 3.0 V on the schematic (charge-bound bench, clean-clone sign-off run of the previous revision), which keeps the output step of one conduction near 30 mV on 94 nF. With the drawn comparators, re-centred for their wiring, it carries 2.52 to 2.86 nC on the P side and 2.56 to 2.78 nC on the N side at tt and ff_hot, but 3.03 to 3.16 nC on the N side at ss_cold (runs made while re-centring).

While PGOOD is low the comparators release the gates and the passive network in each switch block biases them: a logic signal made from AC ties each gate to its rail on the reverse side and to a bias node, held about 0.6 of a replica threshold from the rail by a follower and a 20 pF capacitor, on the conducting side. PGOOD low also resets each VEA to the middle of its range.

Start-up and protection
-----------------------

From a discharged output the circuit starts as a passive doubler. When VOUT passes the rising PGOOD level the active diodes take over at the next zero crossings, and the skip loop regulates against pre_skip, a reference-free level of about 3.45 V, until the bandgap raises REF_OK; from then on the skip comparator and VREF hold 3.3 V. A link drop-out that takes VOUT below the falling PGOOD level returns the circuit to passive mode, and the same hand-over follows. The levels are ordered so that the hand-over works at 10 mA at tt, ss -40 C and ff 125 C (the levels in the table below, and starts from 0 V at 10 mA in the sign-off run at ss -40 C and in ``make record-full-load`` at tt and ff 125 C). At fast NMOS with slow PMOS (fs) and 125 C, PGOOD rises above the passive level at 10 mA, so a start with 10 mA drawn stays in passive mode (single runs of the start-up block bench and of the startup bench at 330 ohm, not recorded by a make target). The load must therefore stay at 1 mA or less until PGOOD rises, after a start and after a drop-out alike, which a sensor held in reset by PGOOD does.

.. list-table::
   :header-rows: 1

   * - Level
     - tt
     - ss, -40 C
     - ff, 125 C
     - Source
   * - Lowest controller supply at which both switches conduct forward every half-cycle
     - 1.6 V
     - 1.7 V
     - 1.6 V
     - passive_level bench, output held in 0.1 V steps (ss -40 C recorded by ``make record-passive-level``, the other corners single runs)
   * - PGOOD falling
     - 1.99 V
     - 2.01 V
     - 2.01 V
     - start-up block bench, 10 mV/us triangle
   * - PGOOD rising
     - 2.18 V
     - 2.20 V
     - 2.21 V
     - start-up block bench, 10 mV/us triangle
   * - Passive level, 2.3 V link, 10 mA
     - 2.37 V
     - 2.36 V
     - 2.40 V
     - passive_level bench (the tt run was shorter and still drifting by 18 mV)
   * - Passive level, 2.3 V link, 1 mA
     - 3.21 V
     - 3.15 V
     - 3.29 V
     - passive_level bench
   * - pre_skip rising
     - 3.46 V
     - 3.46 V
     - 3.41 V
     - overvoltage block bench, 4 mV/us triangle
   * - OV rising (falling)
     - 4.21 (4.12) V
     - 4.22 (4.13) V
     - 4.14 (4.06) V
     - overvoltage block bench, 4 mV/us triangle

The overvoltage trip compares two taps of a compensated VOUT divider with a local shunt bandgap level fed from VOUT, so it needs neither VREF nor IBIAS and is valid before REF_OK. Its input filter of about 6 ns keeps the die's ringing after a switch edge from tripping it (no trip with 0.3 V peak ringing near 1 GHz on 3.9 V), and it acts 15 to 26 ns after VOUT steps 100 mV above the trip (overvoltage block bench, five corners). OV clears both half-cycle flip-flops at once, which ends a conduction in progress, and enables the gate drivers, so both switches are held off in any mode. OV and pre_skip are held low until PGOOD rises; below the rising PGOOD level VOUT cannot reach either of them. At the crossings ss 125 C and ff -40 C the trip lies at 4.18 and 4.20 V.

Loop stability and block start-up
---------------------------------

The skip loop is hysteretic: the skip comparator has 10 mV of hysteresis at VOUT and its decision acts at the next zero crossing, so the loop has no small-signal stability criterion. Its trip over mismatch is given in Results. The offset loops are sampled loops whose stability is set by the update gain, the change of comparator offset over the offset error that caused it; a gain between 0 and 2 converges, and the loops lock from either end of their range (Results). The bandgap's amplifier loop has a phase margin of 68.6, 61.7 and 65.5 degrees at tt, ss -40 C and ff 125 C, with crossover at 0.74 to 1.14 MHz (bandgap_pm bench, loaded by the skip comparator). The overvoltage trip's local level is a Miller-compensated shunt loop that settles before VOUT reaches 3.0 V on a 10 us ramp (overvoltage block bench).

The bias cell starts from a weak pull-up that conducts all the time and injects into the core, so its current rises with VOUT (open, see Known limitations). The bandgap starts from a kick that holds REF_OK low. On a 10 us supply ramp VREF is within 1% 2.4, 4.5 and 0.1 us after the supply passes 2.5 V at tt, ss -40 C and ff 125 C, and REF_OK rises 4.2, 7.0 and 1.4 us after 2.2 V; on a 1 ms ramp VREF is within 1% before 2.5 V (bandgap block bench). The bias_startup row holds both together at 10 us and 1 ms ramps at every corner.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Description
   * - AC
     - inout
     - VMID plus and minus the link amplitude, with ringing on top (above 4.7 V on the 3.0 V link in single regulation-bench runs at 10 mA)
     - Coil hot end, rectifier input
   * - VMID
     - inout
     - about VOUT/2
     - Coil return and capacitor stack midpoint
   * - VOUT
     - supply out
     - 0 to 4.8 V
     - Regulated output, supply of every block
   * - VSS
     - ground
     - 0 V
     - Ground and substrate
   * - EN
     - in
     - 0 to VOUT
     - High enables rectification, low forces a skip
   * - REG_EN
     - in
     - 0 to VOUT
     - High closes the skip loop, low holds it off; OV still applies
   * - PGOOD
     - out
     - 0 to VOUT
     - High once the active diodes have taken over

Conditions
----------

Every figure below was measured on the link, coil, capacitor and package netlist of ``bench/link.inc``: a 6.78 MHz Thevenin source behind 5 ohm, a 1 uH, 551 pF, Q = 30 coil, a 47 nF output stack (two 94 nF capacitors with 10 mohm and 0.5 nH), and 1 nH with 50 mohm in series with every pin. EN and REG_EN are driven through 10 kohm. The load connects at the VOUT capacitor pin and returns to board ground, as a resistor of 3.3 V over the load current (330 ohm at 10 mA), or as a constant current in the loop-off conversion-ratio and offset-loop runs. With the load on the die side of the package the ripple at 10 mA is higher, and on the 2.3 V link at tt it rose to the 60 mV limit and above it (regulation bench with the same resistor moved to die VOUT and VSS, single runs). Regulated runs hold the stack at 3.3 V with a test fixture, start from the operating point of that held state (bias, bandgap and offset holds settled, REF_OK high), keep PGOOD low for the first 2 us so that every block leaves its reset state as after a start-up, start the link at 2.5 us and measure from 6 us after the start. Ripple is the peak-to-peak value seen through a 20 MHz first-order bandwidth limit at the capacitor pin, as a ripple measurement on a board would be made. The full-band supply at the pin and at the die, dominated by ringing of the package and capacitor inductance near 1 GHz, comes from a separate run whose time step resolves the ringing (``ringing`` bench); the other switching benches let the time step pass over it.

The reverse-charge figure is, on each switch, the larger of the reverse share of the first comparator-ended conduction after a 2 us EN low pulse and the worst of the last five comparator-ended conductions before it, on a 2.3 V link at 10 mA after a regulated run-up of 6 us from VEA at the middle of its range. Each held offset is read 2 ns before each turn-on against the die rail that its hold capacitor returns to (VOUT - VEA_P, VEA_N - VSS), and the run gets a value only when the least-squares trend of the last ten readings before the pulse, times ten, is under 10 mV on both sides.

Results
-------

The output level, ripple, VCR, PCE, start-up at 1 mA, loop-off peak, quiescent current and offset loop lock are from the clean-clone sign-off run of the previous commit, with the active diodes (switch_p, cmp_p, switch_n, cmp_n) on their extracted netlists (Magic, capacitance only, fingers joined) and the other blocks on their schematic netlists with junction areas and estimated wire loads. The other rows are the previous revision's schematic figures, not yet read from an extracted run. None comes from a model. The README holds the full table with its status and each figure's source; the main figures are repeated here.

.. list-table::
   :header-rows: 1

   * - Figure
     - Condition
     - tt
     - ss, -40 C
     - ff, 125 C
     - Limit
   * - Output level
     - 1 to 10 mA, 2.3 and 3.0 V link
     - 3.280 to 3.308 V
     - 3.271 to 3.299 V
     - 3.271 to 3.291 V
     - 3.2 to 3.4 V
   * - Ripple, 20 MHz probe
     - 1 to 10 mA, 2.3 and 3.0 V link
     - 35 to 83 mV
     - 25 to 64 mV
     - 26 to 72 mV
     - 60 mV
   * - Ripple, 20 MHz probe
     - 10 mA, 2.5 and 2.7 V link
     - 69 and 80 mV
     - 72 and 89 mV
     - 65 and 73 mV
     - 60 mV
   * - VCR at the pins, loop off
     - 2.3 V, 10 mA
     - 1.565
     - 1.572
     - 1.557
     - 1.6
   * - PCE
     - 2.3 V, 5 mA
     - 86.9%
     - 85.7%
     - 83.8%
     - 75%
   * - Start-up from 0 V to within 2%
     - 2.3 V, 1 mA
     - 14.2 us
     - 24.3 us
     - 12.3 us
     - 50 us
   * - Peak output at the die, start from 0 V
     - 3.0 V, 1 mA
     -
     - 3.76 V
     - 3.60 V
     - 4.8 V
   * - Peak output at the die, loop off
     - 3.0 V, 1 mA
     - 4.51 V
     - 4.62 V
     - 4.41 V
     - 4.8 V
   * - Start-up from 0 V to within 2%
     - 2.3 V, 10 mA (330 ohm)
     -
     - 33.4 us
     -
     - 50 us (project row)
   * - Return after a 5 us link drop-out
     - 2.3 V, 10 mA (330 ohm)
     -
     - 6.8 us
     -
     - 50 us (project row)
   * - Regulation threshold, 50 mismatch samples
     - skip request rising and falling
     - 3.248 to 3.371 V
     - 3.241 to 3.364 V
     - 3.238 to 3.355 V
     - 3.22 to 3.38 V
   * - Bandgap loop phase margin
     - loaded by the skip comparator
     - 68.6 deg
     - 61.7 deg
     - 65.5 deg
     - 45 deg
   * - Quiescent current
     - 3.3 V, 0.5 V link
     - 222 uA
     -
     -
     - 300 uA
   * - Offset loop lock
     - loop off, 2.3 V, 10 mA, worse start
     - 17 cycles
     - 16 cycles
     - 12 cycles
     - 50 cycles

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - Supply current at 3.3 V, tt, from the block bench named beside it, otherwise from the mirrored bias currents of the netlist, not measured
   * - switch_p, switch_n
     - 6 mm PMOS and 2 mm NMOS switches (1.15 and 1.1 ohm at tt in a DC check with 0.1 V across the full switch widths), well selection, passive gate network
     - Passive network only
   * - cmp_p, cmp_n
     - Common-gate comparator with steered offset current, charge bound from a held-drain series replica of the switch into a MOS gate capacitor, conduction latch, tapered gate driver
     - About 24 uA each (comparator supply-current block bench)
   * - sh_p, sh_n
     - Track and hold on the turn-off edge, coupled five-transistor error amplifier parked on a copy of VEA, fixed update pulse of about 20 ns, hold capacitor of 0.4 pF (P) and 0.46 pF (N), offset-lock switches
     - About 5 uA each (mirrored bias currents of the netlist, not measured)
   * - skip_cmp
     - Compensated divider and hysteretic two-stage comparator, 10 mV hysteresis at VOUT
     - 15 to 17 uA (skip comparator block bench)
   * - bal_cmp
     - Window comparator of VMID against VOUT/2 from a divider, thresholds at plus and minus 60 mV with 10 mV of hysteresis, 28 to 43 ns
     - 4.7 uA (balance comparator block bench)
   * - zcd
     - Zero-crossing comparator of AC against VMID
     - 8 uA
   * - startup
     - PGOOD detector on a divider tap and a zero-temperature-coefficient NMOS, with Schmitt trigger; OV trip and pre_skip level from two divider taps against a local shunt bandgap level, with input filters
     - 3.6 uA for PGOOD (start-up block bench) and 3.6 uA for OV and pre_skip (overvoltage block bench)
   * - bias
     - Beta-multiplier reference current with start-up
     - About 3.3 uA at 3.3 V and 7.5 uA at 4.8 V, including the start-up pull-up (bias block bench)
   * - bandgap
     - Resistor-ratio bandgap whose amplifier drives the core directly (area ratio 24, 600 um2 input pair), start-up and REF_OK flag
     - 11.3 uA (bandgap block bench)
   * - logic
     - skip_ctrl as 5 V gates: skip decision with pre_skip until REF_OK, balance rule, two flip-flops clocked by the zero crossings and cleared by OV or a low PGOOD, and the gate-driver enable
     - Leakage, 10.8 uA clocked at 6.78 MHz (logic block bench)
   * - decap
     - Damped decoupling of the die supply, 200 pF of MIM (about 0.1 mm2) in series with 3 ohm of poly across VOUT and VSS
     - None

Known limitations
-----------------

The items below are open and listed in ``signoff/pending``.

- At 10 mA the ripple exceeds 60 mV on links above 2.3 V (Ripple over the link amplitude). On links from 2.5 to 3.0 V it was 59 to 80 mV over the corners on the schematic, above 60 mV in eight of the nine runs (sign-off run before the active diodes were drawn), and it is above 60 mV in all nine with the drawn active diodes (Results), because every conduction ends at the charge bound and steps the output by about 27 mV. The peak-to-peak figure at full load depends on where two conductions fall close together, and moved from 56 to 80 mV with the simulator's time step alone (solver-step study in Design notes, regulation bench, tt, 3.0 V).
- The reverse-charge row has no value: most runs have too few comparator-ended conductions or an unsettled offset before the skip, and at the release of a skip the P switch can conduct about 0.9 nC backwards for 3.5 ns.
- The update gain of the offset loops spreads over the corners beyond 0.3 to 0.5; the loops are stable and lock within 10 updates.
- The die supply still rings after each switch edge, 707 mV peak-to-peak at the die and 264 mV at the capacitor pin on the 3.0 V link at 10 mA (ringing bench, tt), with the damped decoupling in place.
- The bias cell's start-up pull-up injects into the core, so the bias current follows VOUT (E9); a rebuilt cell did not start from a held supply.
- At the crossing of slow devices with low resistors PGOOD rises at 2.34 V, close to the passive level at 10 mA.
- At fast NMOS with slow PMOS (fs) and 125 C a start with 10 mA drawn stays in passive mode, so the load must stay at 1 mA or less until PGOOD rises (Start-up and protection).
- With the drawn comparators the request path is slower than on the schematic, so each conduction starts late: the loop-off conversion ratio is 1.557 to 1.572 against 1.6, and the offset loops need more updates to lock (Design notes, comparator delays after extraction).
- The real-number model, the logic's own bench and the stock-flow run of skip_ctrl are not built.
