# Skodoubler

Skodoubler is a regulating full-wave voltage-doubling rectifier for a sensor chip powered by a 6.78 MHz receive coil, built on SKY130 with 5 V g5v0d10v5 devices only. It delivers 3.3 V at 1 to 10 mA from a 2.3 to 3.0 V peak link, regulates by skipping half-cycles, and cancels the delay of each active diode by an adaptive offset current that is held through a skip (offset locking), so the first conduction after a skip turns off near zero current.

```
  link: vs, R_S            +------------------------ VOUT ---------------------------+
  coil: L_RX || C_RX || R_P|                                                         |
    AC o---+---------------+--switch_p <-- GP -- cmp_p <-- VEA_P -- sh_p             CL1 94 nF
           |               |  (S_P, NW)          ^ act_p, lim_p     ^                 |
           |               |                     |                  |               VMID o-- coil return
           |               +--switch_n <-- GN -- cmp_n <-- VEA_N -- sh_n             |
           |                  (S_N, PW)          ^ act_n, lim_n     ^               CL2 94 nF
           +-- zcd -- zc --------------> logic (skip_ctrl) <-- skip_req -- skip_cmp <-- VOUT divider, VREF
  VMID o------/                           ^    ^    ^    ^  ^-- mid_lo, mid_hi -- bal_cmp <-- VMID, VOUT/2
                                          |    |    |    |                                 ^
                                 EN REG_EN PGOOD OV pre_skip <-- startup    bias: IBIAS   bandgap: VREF, REF_OK
  VSS o------------------------------------------------------------------------------------+
```

Every block is a hand-written SPICE subcircuit in `spice/`, and `spice/skodoubler.spice` connects them. The datasheet, Skodoubler datasheet, is in doc/.

## Results

The figures below come from the clean-clone run of `.ci/run` on the previous commit (3e286c6), with the active diodes (switch_p, cmp_p, switch_n, cmp_n) on their extracted netlists (Magic, capacitance only, fingers joined) and the other blocks on their schematic netlists with junction areas and estimated wire loads; none comes from a model. That run's active-diode configuration still simulated Magic's netlists with every finger kept, and it passed there (SIGNOFF PASS). This commit only joins those fingers too, which the Layout section compares. Rows marked "schematic" are the previous revision's schematic figures, not yet read from an extracted run. Ranges span the load and link combinations of the row.

| Row | Limit | tt | ss_cold (ss, -40 C) | ff_hot (ff, 125 C) | Status |
|---|---|---|---|---|---|
| vout_level, 1 to 10 mA, 2.3 and 3.0 V | 3.2 to 3.4 V | 3.280 to 3.308 | 3.271 to 3.299 | 3.271 to 3.291 | met |
| ripple, same runs, 20 MHz probe | at most 60 mV | 35.5 to 83.2 | 24.9 to 64.3 | 25.6 to 71.6 | unmet at 3.0 V, 10 mA |
| vout_level_mid_link, 2.5 and 2.7 V, 10 mA | 3.2 to 3.4 V | 3.283, 3.281 | 3.267, 3.261 | 3.270, 3.271 | met |
| ripple_mid_link, 2.5 and 2.7 V, 10 mA | at most 60 mV | 69.4, 80.4 | 71.7, 88.8 | 65.1, 72.5 | unmet |
| vcr, loop off, 2.3 V, 10 mA | at least 1.6 | 1.565 | 1.572 | 1.557 | unmet (1.651, 1.660, 1.650 on the schematic): the drawn request path starts each conduction late |
| pce, 2.3 V, 5 mA | at least 75% | 86.9 | 85.7 | 83.8 | met |
| pce_extracted (active-diode configuration), as extracted with every finger kept | at least 75% | 82.8 | 86.3 | 83.6 | met |
| startup, 2.3 V, 1 mA, from 0 V | at most 50 us | 14.20 | 24.25 | 12.28 | met (REF_OK at 13.9, 20.7 and 9.2 us) |
| reverse_charge, 20 mismatch samples | at most 10% |  | 4 of 20 valued, 5.5 to 14.1% | 10 of 20 valued, 0.86 to 2.59% | unmet: 26 runs without a value, two values over 10% |
| iq | at most 300 uA | 221.5 |  |  | met |
| function_typical, 3.0 V, 5 mA | 3.2 to 3.4 V | 3.299 |  |  | met |
| function | 3.2 to 3.4 V | 3.299 | 3.277 | 3.285 | met |
| offset_loop_lock, worse of two starts | at most 50 cycles | 17 | 16 | 12 | met (13, 9 and 9 on the schematic) |
| bias_startup, 10 us and 1 ms ramps | at most 10 us | 1.97 | 4.16 | 0.008 | met |
| ov_peak (project row), loop off, 3.0 V, 1 mA, at the die | at most 4.8 V | 4.51 | 4.62 | 4.41 | met (at the pin 4.32, 4.35, 4.22 V) |
| ov_start_peak (project row), start from 0 V, 3.0 V, 1 mA, at the die | at most 4.8 V |  | 3.76 (schematic) | 3.60 (schematic) | 3.64 and 3.50 V at 2.3 V in the start-up runs above |
| startup_full_load (project row), 2.3 V, 10 mA, from 0 V | at most 50 us |  | 33.44 (schematic) |  | not yet read |
| dropout_recovery (project row), 5 us drop-out, 2.3 V, 10 mA | at most 50 us |  | 6.80 (schematic) |  | not yet read |
| bandgap_phase_margin (project row) | at least 45 deg | 68.6 | 61.7 | 65.5 | met (schematic run of the previous revision) |
| regulation_threshold_rise and _fall (project rows), 50 samples | 3.22 to 3.38 V | 3.248 to 3.371 | 3.241 to 3.364 | 3.238 to 3.355 | met (schematic run of the previous revision) |
| midpoint_balance (project row), 3.0 V, 10 mA, 0.3 V off balance | at most 5% | 2.21 |  |  | met |
| charge_bound_low and _high (project rows), 2.6 and 3.0 V, P and N sides | 2.4 to 3.0 nC | 2.556 to 2.769 | 2.506 to 3.158 | 2.651 to 2.865 | unmet at ss_cold (3.042 and 3.158 nC at 3.0 and 2.6 V) |
| update_gain_p (project row), 2.3 V | 0.3 to 0.5 | 0.380 | 0.670 | 0.317 | unmet at ss_cold |
| update_gain_n (project row), 2.3 V | 0.3 to 0.5 | 0.341 | 1.648 | 0.384 | unmet at ss_cold |
| lock_updates_p and _n (project rows), 2.3 V | at most 10 updates | 16, 12 | 8, 10 | 12, 8 | unmet at tt and ff_hot |
| ripple_die (stretch, project row), 3.0 V, 10 mA, full band | at most 60 mV | 707 at the die, 264 at the pin (schematic) |  |  | unmet, printed |
| model_ripple, logic and flow rows |  |  |  |  | not built |

The planted layout fault (centroid_drain, one finger of the comparator's input pair drawn to the wrong net) makes LVS of cmp_p fail, as its entry asks (faults check passed in the active-diode configuration). The planted circuit fault (hold_cap_by_side) aims at lock_updates_p, which the drawn comparators meet only at ss_cold, so the faults check cannot judge it and it is listed in `signoff/pending`; on the schematic it made that row fail. A re-ratioed request inverter met the conversion ratio (1.610, 1.617 and 1.609) but raised the quiescent current to 403 uA, so it was not kept (Design notes, turn-on path of the drawn comparators). Open items, with their measured values, recorded attempts and reasons, are listed in `signoff/pending`, which `.ci/run` prints. The ripple at 10 mA over the link range was recorded by `make sweep-ripple` on an earlier schematic revision in Ripple over the link amplitude. Records in doc/records/ come from schematic runs of earlier revisions, as each file's first line says: the bandgap over 300 mismatch samples at tt (`make record-bandgap-mismatch`: VREF sigma 0.455% of its mean, REF_OK high in every sample), the passive level and PGOOD levels at ss -40 C (`make record-passive-level`: 2.355 V at 10 mA, 3.150 V at 1 mA, PGOOD at 2.199 and 2.005 V, controller working from 1.7 V) and each block's shortest bench at four crossings (`make record-crossings`). `make record-full-load` gave 21.93 us at tt and 19.5 us at ff_hot for the start at 10 mA; its drop-out runs were stopped unfinished. The design review of the plan and of the first circuit, with their status, is in Design review, and the failures met while designing in Design notes; all three are in doc/.

### Simulation time

The last schematic clean-clone run of `.ci/run` took 5872 s (98 minutes) on 8 cores, with 257 ngspice runs reporting 40878 s of elapsed time (681 minutes, the 40 runs of the reverse row 16018 s). With the active diodes extracted and their fingers joined in both configurations, the clean-clone run of `.ci/run` on 6ee2a19 took 6324 s on 8 cores with 816 minutes of simulation in the whole-circuit configuration (reverse 293, regulation 144, startup 123 and pce 49 minutes), and the one on ec0df91 5850 s with 753 minutes; the circuit of this commit is that of 6ee2a19. The run stays far over the 30 minute aim and the 240 CPU minute budget, which is listed in `signoff/pending`.

## Layout

The two active diodes are drawn by one Magic script from the kit's device generators, each as a power switch cell and a comparator cell (`make layout`, one Magic run a cell). The switches' fingers share their source and drain strips, and the wide AC, VOUT or VSS and gate buses run on metal 4 and 5 along the switch's left side. Each comparator has its current-limit replica, gate driver and the same ports along its own left side, so the two face each other when the comparator is placed mirrored beside its switch. The input pair of each comparator is a common centroid with dummies at both ends (D A B B A D), with its source resistors interleaved and its load pair side by side. Every well has its own tap ring, the N-side switch, its well-selection devices and the N comparator's p-well devices sit in isolated p-wells on deep n-well tied to VOUT, and only VSS taps the substrate. All four cells pass DRC (Magic's full rules and the kit's KLayout deck) and LVS against their schematic netlists in `signoff run signoff/active_diode.toml`.

| Cell | Size (um) | Area (um2) | Picture |
|---|---|---|---|
| switch_p | 237.1 x 176.1 | 41753 | doc/layout_switch_p.png |
| cmp_p | 143.5 x 117.7 | 16886 | doc/layout_cmp_p.png |
| switch_n | 257.5 x 135.8 | 34960 | doc/layout_switch_n.png |
| cmp_n | 64.7 x 150.9 | 9757 | doc/layout_cmp_n.png |

The wiring capacitance that extraction adds (capacitance only, Magic through `signoff extract`) is listed below as printed by `make wiring-caps`, each net's sum over every extracted capacitor that touches it, coupling to other nets included. Most of the AC figure of switch_p is coupling to VOUT between the 300 interleaved source and drain strips, and most of the bias figure is the extra plate capacitance that extraction gives each 30 um MIM unit of the 20 pF capacitor (about 79 fF a unit).

| Net | switch_p | switch_n | cmp_p | cmp_n |
|---|---|---|---|---|
| AC | 1685 fF | 623 fF | 19.9 fF | 17.4 fF |
| GP or GN | 902 fF | 356 fF | 203 fF | 203 fF |
| bias | 1172 fF | 1169 fF | | |
| acb | 63.7 fF | 59.4 fF | | |
| d1 (input drain) | | | 25.8 fF | 28.3 fF |
| cg (diode gate) | | | 28.0 fF | 23.3 fF |
| s1, s2 (input sources) | | | 23.2, 16.1 fF | 22.9, 21.6 fF |
| qi (charge integrator) | | | 33.2 fF | 37.4 fF |
| qb (conduction latch) | | | 34.0 fF | 34.3 fF |
| req (request) | | | 27.7 fF | 33.3 fF |
| om (offset mirror) | | | 28.1 fF | 17.6 fF |

Magic writes each finger as its own transistor, which makes a whole-circuit run about 2.4 times slower (an efficiency run at tt took 844 s against 347 s). Both configurations therefore simulate the extracted netlists with the fingers of each device joined into one transistor of the same total width, finger count and junction areas (`layout/merge_fingers.py`, run by `make extract`). Before the comparators were re-centred the two netlists gave 85.51% (joined) and 85.76% (as extracted) for the same efficiency run at tt. With the re-centred comparators the clean-clone run of the previous commit, whose active-diode configuration still simulated Magic's netlists, gave 82.8, 86.3 and 83.6% on those and 86.9, 85.7 and 83.8% with the fingers joined (pce bench at tt, ss_cold and ff_hot), so the figure at tt moves by 4% between the two netlists; both meet the 75% and 80% limits.

## Use

The project needs ngspice 45, Python 3 (`make test` installs pytest where it is missing), and `signoff`, the project's sign-off command, installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, and SIGNOFF FAIL that something failed that is not.

| Command | Does |
|---|---|
| `make test` | Runs the tests of the project's own measurement code (the test command of CI) |
| `make tt` | Simulates the whole circuit at the typical corner and prints the output level, ripple and efficiency |
| `make signoff` | Runs every check of the specification at every corner |
| `make sweep-ripple` | Ripple at 10 mA from 2.3 to 3.0 V in 0.1 V steps at tt, written to `doc/ripple_sweep.rst` with failed runs listed |
| `make record-midpoint` | The midpoint-balance run at ss_cold, written to `build/midpoint_ss_cold.txt` |
| `make record-vea-held`, `make record-no-limit` | The recorded cases of the design review, each on a patched copy |
| `make record-bandgap-mismatch` | The bandgap over 300 mismatch samples at tt, written to `doc/records/bandgap_mismatch.txt` |
| `make record-passive-level` | Passive level at 1 and 10 mA, both PGOOD levels and the lowest working controller supply at ss_cold, written to `doc/records/passive_level.txt` |
| `make record-crossings` | Each block's shortest bench at four crossings of the corners, written to `doc/records/crossings.txt` (`JOBS=N` sets the parallel runs, `CROSSING_BENCHES` and `CROSSING_RECORD` a subset and its file) |
| `make record-full-load` | The start from 0 V and the 5 us drop-out at 2.3 V and 10 mA at tt and ff_hot, written to `doc/records/full_load.txt` |
| `make layout` | Draws the four active-diode cells with Magic and writes `build/layout/CELL.gds` |
| `make extract` | Extracts them (capacitance only) and joins the fingers of each device for the whole-circuit benches, in `build/extracted/` |
| `make layout-plots` | Writes the layout pictures `doc/layout_CELL.png` from the GDS |
| `make cases` | Regenerates the synthetic waveforms in `tests/cases/` |

`.ci/run` checks its tools, runs `make test` and `make extract`, then `signoff run` on every configuration in `signoff/` at once (their runs share the cores), prints each verdict, the open items, the CPU time of each bench and its own duration.

| Configuration | Holds |
|---|---|
| `signoff/skodoubler.toml` | The whole rectifier, with the active diodes on their extracted netlists (fingers joined) and the other blocks on their schematics, every locked row of the specification, the project's own rows and the planted circuit fault |
| `signoff/active_diode.toml` | The drawn active diodes (switch_p, cmp_p, switch_n, cmp_n): DRC, LVS, extraction, the efficiency row on their extracted netlists (fingers joined), and the planted layout fault |

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | One block a file, and the top skodoubler.spice |
| layout/ | The Magic script that draws the active diodes, and the scripts that join extracted fingers, sum wiring capacitance and draw the pictures |
| bench/ | ngspice decks, one a figure group, the shared link and condition netlists, and the measurement scripts |
| bench/blocks/ | Block benches used while designing, with their own configuration |
| rtl/ | skip_ctrl.sv, the reference of the control logic |
| signoff/ | Configurations, the copied limits and the pending list |
| doc/ | Datasheet, design review table, design notes, crossings, the recorded ripple sweep, and records/ with the output of the record targets |
| tests/ | Tests of the measurement code, with their cases and the planted faults |
