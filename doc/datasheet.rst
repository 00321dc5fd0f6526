Skodoubler datasheet
====================

Skodoubler is a regulating full-wave voltage-doubling rectifier for a sensor chip on a 6.78 MHz receive coil. Two active diodes charge a stacked pair of external capacitors on alternate half-cycles, so the output reaches nearly twice the link amplitude, and a hysteretic loop holds it at 3.3 V by skipping half-cycles. It is built on SKY130 with 5 V g5v0d10v5 devices only, and every block is a transistor-level SPICE subcircuit.

Operation
---------

The coil drives AC against VMID, the midpoint of the capacitor stack. When AC rises above VOUT, the P-side comparator turns the PMOS switch on and charges the upper capacitor; when AC falls below VSS, the N-side comparator turns the NMOS switch on and charges the lower one. Each switch sits in a well that follows the more extreme of its two terminals, so no junction conducts while the switch is off.

A comparator ends its conduction early by an offset that cancels its own delay. The offset current flows through a 15 kohm resistor in series with the comparator's AC-side input, so the trip point moves linearly with the current, and the current comes from a resistor-degenerated device driven by VEA (about 0.3 mV of offset per mV of VEA at every corner). The sample-and-hold tracks the switch voltage while the channel conducts and holds it at the start of the turn-off edge, so the sample is the switch resistance times the residual current. After the hold a five-transistor error amplifier, whose output is parked on a copy of VEA between updates, moves VEA for a fixed pulse of about 20 ns, so each conduction corrects the next. VEA_P is held against VOUT and VEA_N against VSS.

The skip comparator compares a divided VOUT with the bandgap reference, with 10 mV of hysteresis at VOUT, so the skip loop is hysteretic. The balance comparator compares VMID with VOUT/2 and flags an imbalance beyond 60 mV either way. The control logic samples both at each zero crossing of AC against VMID and enables or skips the coming half-cycle, so a mode change happens only while AC is between the rails. When VMID is low, only the N side, which charges the lower capacitor, is enabled, and when it is high only the P side. During a skip the comparator input and the sampled node are tied to their rail and the error amplifier is disconnected from VEA, which floats undisturbed (offset locking). The first conduction after the skip therefore uses the offset that was locked before it.

Each comparator also bounds the charge of a conduction. A series replica of the switch, about 1/4800 of its width, carries a copy of the switch current with its drain held at the rail by a small common-gate loop, and the copy charges a MOS gate capacitor. When the integrated charge reaches the bound, the conduction is ended at once with the driver's 2 ns edge, the switch stays off for the rest of the half-cycle, and the sample-and-hold skips its update. A conduction ended this way carries 2.5 to 2.9 nC at every corner on links from 2.6 to 3.0 V (charge-bound bench), which keeps the output step of one conduction near 30 mV on 94 nF.

While PGOOD is low the comparators release the gates and the passive network in each switch block biases them: a logic signal made from AC ties each gate to its rail on the reverse side and to a bias node, held about 0.6 of a replica threshold from the rail by a follower and a 20 pF capacitor, on the conducting side. PGOOD low also resets each VEA to the middle of its range. The overvoltage trip (OV, about 4.4 V) forces a skip in every mode.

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
     - -1.4 to 4.7 V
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

Every figure below was measured on the link, coil, capacitor and package netlist of ``bench/link.inc``: a 6.78 MHz Thevenin source behind 5 ohm, a 1 uH, 551 pF, Q = 30 coil, a 47 nF output stack (two 94 nF capacitors with 10 mohm and 0.5 nH), and 1 nH with 50 mohm in series with every pin. EN and REG_EN are driven through 10 kohm. Regulated runs hold the stack at 3.3 V with a test fixture for 16 us, with PGOOD held low for the first 2 us so that every block leaves its reset state as after a start-up, then start the link and measure from 6 us after the start. Ripple is the peak-to-peak value seen through a 20 MHz first-order bandwidth limit at the capacitor pin, as a ripple measurement on a board would be made. The full-band supply at the pin and at the die, dominated by ringing of the package and capacitor inductance near 1 GHz, comes from a separate run whose time step resolves the ringing (``ringing`` bench); the other switching benches let the time step pass over it.

The reverse-charge figure is, on each switch, the larger of the reverse share of the first comparator-ended conduction after a 2 us EN low pulse and the worst of the last five comparator-ended conductions before it, on a 2.3 V link at 10 mA after a regulated lead-in of 6 us from VEA at the middle of its range. Each held offset is read 2 ns before each turn-on against the die rail that its hold capacitor returns to (VOUT - VEA_P, VEA_N - VSS), and the run gets a value only when the least-squares trend of the last ten readings before the pulse, times ten, is under 10 mV on both sides.

Results
-------

All figures are from the sign-off run of this revision, on the schematic netlists with junction areas and estimated wire loads. The README holds the full table with its status; the main figures are repeated here.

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
     - 3.300 to 3.314 V
     - 3.308 to 3.325 V
     - 3.272 to 3.285 V
     - 3.2 to 3.4 V
   * - Ripple, 20 MHz probe
     - 1 to 10 mA, 2.3 and 3.0 V link
     - 22 to 49 mV
     - 27 to 57 mV
     - 25 to 49 mV
     - 60 mV
   * - VCR at the pins, loop off
     - 2.3 V, 10 mA
     - 1.656
     - 1.640
     - 1.648
     - 1.6
   * - PCE
     - 2.3 V, 5 mA
     - 86.6%
     - 85.5%
     - 83.4%
     - 75%
   * - Quiescent current
     - 3.3 V, 0.5 V link
     - 142 uA
     -
     -
     - 300 uA
   * - Offset loop lock
     - loop off, 2.3 V, 10 mA, worse start
     - 10 cycles
     - 101 cycles
     - 6 cycles
     - 50 cycles
   * - Peak output, loop off
     - 3.0 V, 1 mA
     - 4.79 V
     - 4.70 V
     - 4.83 V
     - 4.8 V

The reverse-charge figure after a skip is not yet valid (no sample settled to the 5 mV criterion), and the start-up time is given in the README.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - Supply current at 3.3 V, tt (skip_cmp, startup and bandgap from their block benches; the others are the mirrored bias currents of the netlist, not measured)
   * - switch_p, switch_n
     - 6 mm PMOS and 2 mm NMOS switches (1.15 and 1.1 ohm at tt in a DC check with 0.1 V across the full switch widths), well selection, passive gate network
     - Passive network only
   * - cmp_p, cmp_n
     - Common-gate comparator with switched offset current, current-limit trip against a switch replica, conduction logic, tapered gate driver
     - About 40 uA each
   * - sh_p, sh_n
     - Track and hold on the turn-off edge, five-transistor error amplifier, 2 pF hold capacitor, offset-lock switches
     - About 4 uA each
   * - skip_cmp
     - Compensated divider and hysteretic two-stage comparator, 10 mV hysteresis at VOUT
     - 17 uA
   * - zcd
     - Zero-crossing comparator of AC against VMID
     - 8 uA
   * - startup
     - Threshold-stack PGOOD detector with Schmitt trigger, temperature-compensated OV trip
     - 2.3 uA
   * - bias
     - Beta-multiplier reference current with start-up
     - 2 uA
   * - bandgap
     - Bandgap reference with start-up and REF_OK flag
     - 13 uA
   * - logic
     - skip_ctrl as 5 V gates: skip decision and two flip-flops clocked by the zero crossings
     - Leakage

Known limitations
-----------------

The items below are open and listed in ``signoff/pending``.

- From a discharged output the rectifier reaches regulation at every corner, but it overshoots before REF_OK rises, so the start-up row is not met. With a 10 mA load the passive level stops at 2.34 V, below the PGOOD threshold.
- After a skip on the weak link the N side can stay at its current limit, and the offset voltage moves by more than 5 mV between updates, so the reverse-charge row has no value yet.
- The current limit trips 7 to 15 ns late, at 200 to 225 mA, outside the intended 150 to 200 mA window.
- The bandgap's VREF spreads by 4.9% (one sigma) with device mismatch, and REF_OK stays low in about a quarter of mismatch samples (300-sample run at tt in the block bench).
- The active diodes are not yet drawn, so no figure comes from an extracted layout.
- The real-number model, the logic's own bench and the stock-flow run of skip_ctrl are not built.
