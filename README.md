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

Every figure below comes from the clean-clone run of `.ci/run` on this revision (the sign-off runs `signoff run signoff/skodoubler.toml` and `signoff run signoff/active_diode.toml`), simulated on the schematic netlists with junction areas and estimated wire loads. None comes from an extracted layout, because nothing is drawn yet, and none from a model, which is not built yet. Ranges span the load and link combinations of the row.

| Row | Limit | tt | ss_cold (ss, -40 C) | ff_hot (ff, 125 C) | Status |
|---|---|---|---|---|---|
| vout_level, 1 to 10 mA, 2.3 and 3.0 V | 3.2 to 3.4 V | 3.302 to 3.317 | 3.309 to 3.326 | 3.270 to 3.286 | met |
| ripple, same runs, 20 MHz probe | at most 60 mV | 29.6 to 61.8 | 29.9 to 59.0 | 28.5 to 76.0 | unmet at 3.0 V, 10 mA (tt 61.8, ff_hot 76.0) |
| vout_level_mid_link, 2.5 and 2.7 V, 10 mA | 3.2 to 3.4 V | 3.303, 3.304 | 3.305, 3.309 | 3.266, 3.269 | met |
| ripple_mid_link, 2.5 and 2.7 V, 10 mA | at most 60 mV | 62.5, 63.3 | 60.7, 58.3 | 63.4, 74.4 | unmet |
| vcr, loop off, 2.3 V, 10 mA | at least 1.6 | 1.649 | 1.662 | 1.651 | met (against vpk: 1.533, 1.544, 1.519) |
| pce, 2.3 V, 5 mA | at least 75% | 85.5 | 87.6 | 84.7 | met on the schematic; the row asks for extracted active diodes, not drawn yet |
| pce_typical (stretch) | at least 80% | 85.5 | | | met on the schematic |
| startup, 2.3 V, 1 mA, from 0 V | at most 50 us | 47.2 | does not start | 17.6 | unmet at ss_cold: the output stops near 0.7 V |
| reverse_charge, 20 mismatch samples | at most 10% | | 8 of 20 valued | 8 of 20 valued | no value: 24 of 40 runs unsettled or with too few comparator-ended conductions; valued runs 0.74 to 3.3%, and five at 7.4e4 to 1.7e5% from a reverse conduction at the release of the skip |
| iq | at most 300 uA | 155.7 | | | met |
| function_typical, 3.0 V, 5 mA | 3.2 to 3.4 V | 3.313 | | | met |
| function | 3.2 to 3.4 V | 3.313 | 3.318 | 3.280 | met |
| offset_loop_lock, worse of two starts | at most 50 cycles | 13 | 9 | 9 | met |
| bias_startup, 10 us and 1 ms ramps | at most 10 us | 4.5 | 5.8 | 2.8 | met |
| ov_peak (project row), loop off, 3.0 V, 1 mA | at most 4.8 V | 4.82 | 4.77 | 4.74 | unmet at tt |
| midpoint_balance (project row), 3.0 V, 10 mA, 0.3 V off balance | at most 5% | 2.13 | 2.17 (`make record-midpoint`) | | met |
| charge_bound_low and _high (project rows), 2.6 and 3.0 V | 2.4 to 3.0 nC | 2.591 to 2.774 | 2.516 to 2.859 | 2.655 to 2.736 | met |
| update_gain_p (project row), 2.3 V | 0.3 to 0.5 | 0.467 | 0.870 | 0.327 | unmet at ss_cold |
| update_gain_n (project row), 2.3 V | 0.3 to 0.5 | 0.430 | 0.916 | 0.290 | unmet at ss_cold and ff_hot |
| lock_updates_p and _n (project rows), 2.3 V | at most 10 updates | 10, 8 | 7, 5 | 10, 9 | met |
| ripple_die (stretch, project row), 3.0 V, 10 mA, full band | at most 60 mV | 1731 at the die, 582 at the pin | | | unmet, printed |
| model_ripple, logic and flow rows | | | | | not built |

The planted fault (hold_cap_by_side, the P-side hold capacitor scaled by its side instead of its area) makes lock_updates_p fail, as its entry asks. Open items, with their measured values, recorded attempts and reasons, are listed in `signoff/pending`, which `.ci/run` prints. The ripple at 10 mA over the link range is recorded by `make sweep-ripple` in Ripple over the link amplitude (tt: 51.8 mV at 2.3 V, 60.8 to 64.2 mV from 2.4 to 3.0 V). The design review of the plan and of the first circuit, with their status, is in Design review, and the failures met while designing in Design notes; all three are in doc/.

### Simulation time

The clean-clone run of `.ci/run` on this revision took 6484 s (108 minutes) on 8 cores, with 100 ngspice runs totalling 45432 CPU seconds (757 CPU minutes; the 40 runs of the reverse row alone 20067 s, 334 CPU minutes). During its last 45 minutes the machine also ran three other start-up simulations, so the time is somewhat high; the CI run on the previous revision took 6313 s. That is far over the 30 minute aim and the 240 CPU minute budget, and within 12 minutes of the 120 minute limit. The time per microsecond of switching at tt: nearly alone on the machine (one other run on its 8 cores), the function bench (3.0 V, 5 mA; 16 us of fixture idle, then 14 us on the link) took 328 s, 23.5 CPU seconds per switching microsecond with the idle part included; under the load of the sign-off run the same bench took 346 s (24.7 s/us), and the regulation runs at 10 mA 522 to 561 s (37 to 40 s/us).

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
| `make cases` | Regenerates the synthetic waveforms in `tests/cases/` |

`.ci/run` installs pytest, runs `make test`, then `signoff run` on each configuration in `signoff/`, prints the open items, the CPU time of each bench and its own duration.

| Configuration | Holds |
|---|---|
| `signoff/skodoubler.toml` | The whole rectifier on its schematic netlists, every locked row of the specification, the project's own rows and the planted fault |
| `signoff/active_diode.toml` | The active diodes to be drawn (switch_p with cmp_p, switch_n with cmp_n); until their layout exists only their efficiency row is run, on the schematic |

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | One block a file, and the top skodoubler.spice |
| bench/ | ngspice decks, one a figure group, the shared link and condition netlists, and the measurement scripts |
| bench/blocks/ | Block benches used while designing, with their own configuration |
| rtl/ | skip_ctrl.sv, the reference of the control logic |
| signoff/ | Configurations, the copied limits and the pending list |
| doc/ | Datasheet, design review table, design notes and the recorded ripple sweep |
| tests/ | Tests of the measurement code, with their cases and the planted faults |
