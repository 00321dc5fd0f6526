.subckt switch_n ac vss gn pw vout pgood
* power device
xs ac gn vss pw sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 m=2 ad=145 as=145 pd=1029 ps=1029  $ 2 mm for 1.1 ohm at tt

* well selection, pw = min(ac, vss)
xwa pw vss ac pw sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ pulls the well to ac below vss
xwb pw ac vss pw sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

* passive bias at vss + 0.65 vgs of a switch replica
xrep ref mult vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ one switch finger as the threshold replica
xr1 mult vss vss sky130_fd_pr__res_high_po w=0.35 l=1000  $ 1 Mohm
xr2 ref mult vss sky130_fd_pr__res_high_po w=0.35 l=650  $ ref at 1.65 vgs above vss
xrsink vout ref vss sky130_fd_pr__res_high_po w=0.35 l=1000  $ 1 Mohm, about 1.5 uA
xfol vout ref bias vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ replica-matched follower, sources the gate charge drawn from bias
xrdn bias vss vss sky130_fd_pr__res_high_po w=0.35 l=650  $ 1 uA follower bias
xinv pgoodb pgood vout vss gate_inv
xpre bias pgoodb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, restores bias quickly after pgood falls
xcb bias vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF holds bias while the gate charge is shared

* gate ties driven by ac itself, so they work from a discharged output
xton gn ac bias vout sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ gate to bias while ac is low
xtoff gn ac vss pw sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ gate to vss while ac is high

* wire estimates
cwire_gn gn 0 100f
cwire_ac ac 0 300f
.ends
