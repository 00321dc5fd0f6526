.subckt bias vout ibias vss
* beta multiplier
xn1 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the 1 uA reference every block mirrors
xn2 n2 ibias rs vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 4x for the delta vgs across rs
xrs rs vss vss sky130_fd_pr__res_high_po w=0.35 l=80  $ sets 1 uA
xp1 ibias n2 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ l=4 for mirror matching at 1 uA
xp2 n2 n2 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xp1

* start-up
xs1 sx vss vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, well under 1 uA
xs2 sx ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ turns the start-up off once ibias is up
xs3 n2 sx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, only kicks the loop
cwire_ibias ibias 0 100f
.ends
