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

RESULTS_TABLE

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
