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
  VMID o------/                           ^    ^    ^    ^                                 ^
                                         EN REG_EN PGOOD OV <-- startup      bias: IBIAS   bandgap: VREF, REF_OK
  VSS o------------------------------------------------------------------------------------+
```

Every block is a hand-written SPICE subcircuit in `spice/`, and `spice/skodoubler.spice` connects them. The datasheet is `doc/datasheet.rst`.

## Results

Every figure below comes from the sign-off runs of this revision (`signoff run signoff/skodoubler.toml`, the run that `.ci/run` makes, on a clean clone), simulated on the schematic netlists with junction areas and estimated wire loads. None comes from an extracted layout yet, and none from a model. Ranges span the load and link combinations of the row.

| Row | Limit | tt | ss_cold (ss, -40 C) | ff_hot (ff, 125 C) | Status |
|---|---|---|---|---|---|
| vout_level, 1 to 10 mA, 2.3 and 3.0 V | 3.2 to 3.4 V | 3.300 to 3.314 | 3.308 to 3.325 | 3.272 to 3.285 | met |
| ripple, same runs, 20 MHz probe | at most 60 mV | 22.0 to 49.1 | 27.3 to 57.1 | 25.2 to 49.2 | met |
| vcr, loop off, 2.3 V, 10 mA | at least 1.6 | 1.656 | 1.640 | 1.648 | met (against vpk: 1.531, 1.513, 1.519) |
| pce, 2.3 V, 5 mA | at least 75% | 86.6 | 85.5 | 83.4 | met on the schematic; the row asks for extracted active diodes, not drawn yet |
| pce_typical (stretch) | at least 80% | 86.6 | | | met on the schematic |
| startup, 2.3 V, 1 mA, from 0 V | at most 50 us | 35.3 | 53.8 | 19.9 | open at ss_cold |
| reverse_charge, 20 mismatch samples | at most 10% | | no value | no value | open: VEA never settled to 5 mV before the skip; unsettled ratios 7.9 to 23% (ss_cold), 4.2 to 9.1% (ff_hot) |
| iq | at most 300 uA | 142 | | | met |
| function_typical, 3.0 V, 5 mA | 3.2 to 3.4 V | 3.311 | | | met |
| function | 3.2 to 3.4 V | 3.311 | 3.320 | 3.281 | met |
| offset_loop_lock | at most 50 cycles | 10 | 101 | 6 | open at ss_cold |
| bias_startup, 10 us and 1 ms ramps | at most 10 us | 4.5 | 5.8 | 2.8 | met |
| ov_peak (project row), loop off, 3.0 V, 1 mA | at most 4.8 V | 4.79 | 4.70 | 4.83 | open at ff_hot |
| model_ripple, logic and flow rows | | | | | not built |

Open items, with their measured values and reasons, are listed in `signoff/pending`, which `.ci/run` prints. The design review of the plan and its status are in `doc/design_review.rst`, and the failures met while designing in `doc/design_notes.rst`.

### Simulation time

The whole circuit has 496 transistors. Run alone at tt during design, before the passive start-up network (about 40 more transistors) was added, the function bench (16 us of biased idle, then 14 us on the 3.0 V link) took 124 CPU seconds, about 7.5 CPU seconds per microsecond of switching, within the 12 s/us budget; the final netlist was not timed alone. Under the full sign-off load, with eight runs sharing eight cores, the same bench took 271 s, and a continuously conducting run (2.3 V, 10 mA) about 30 s/us. The first sign-off run of this netlist took 395 CPU minutes and 54 minutes on 8 cores, and the clean-clone run of `.ci/run` on this revision 490 CPU minutes and 69 minutes (SIGNOFF OPEN), against the 30 minutes aimed at; the reverse-charge row alone (40 runs) took 185 and 286 CPU minutes.

## Use

The project needs ngspice 45, Python 3 with pytest, and `signoff`, the project's sign-off command, installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | Does |
|---|---|
| `make tt` | Simulates the whole circuit at the typical corner and prints the output level, ripple and efficiency |
| `make test` | Runs the tests of the project's own measurement code |
| `make signoff` | Runs every check of the specification at every corner |

`.ci/run` installs pytest, runs `make test`, then `signoff run` on each configuration in `signoff/`, prints the open items and the CPU time of each bench.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | One block a file, and the top skodoubler.spice |
| bench/ | ngspice decks, one a figure group, the shared link netlist and the measurement script |
| bench/blocks/ | Block benches used while designing |
| rtl/ | skip_ctrl.sv, the reference of the control logic |
| signoff/ | Configuration, the copied limits and the pending list |
| doc/ | Datasheet, design review table and design notes |
| tests/ | Tests of the measurement code, with their cases |
