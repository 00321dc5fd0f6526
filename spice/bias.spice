.subckt bias vout ibias vss
* beta multiplier
xn1 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the 1 uA reference every block mirrors
xn2 n2 ibias rs vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 4x for the delta vgs across rs
xrs rs vss vss sky130_fd_pr__res_high_po w=0.35 l=70  $ 1.0 uA at tt 27 C

* self-cascode pmos mirror
* the upper halves sit in their own wells, so both lower halves see the same small vds and the current no longer follows vout
xp1 m1 n2 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long lower half, strong inversion for matching at 1 uA
xp1c ibias n2 m1 m1 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ wide upper half in weak inversion, leaves xp1 about 0.3 V of vds
xp2 m2 n2 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xp1
xp2c n2 n2 m2 m2 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ as xp1c

* start-up
* kick is coupled up with vout and discharged for good once ibias runs, so no start-up current flows afterwards
xcs kick vout sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF against about 8 fF on kick
xs2 kick ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, sinks the coupled ramp current
xs3 n2 kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, only kicks the loop

* wire estimates
cw1 ibias vss 100f
cw2 kick vss 5f
.ends
