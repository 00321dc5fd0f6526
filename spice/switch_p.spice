.subckt switch_p ac vout gp nw pgood vss
* power device
xs vout gp ac nw sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 m=6 ad=145 as=145 pd=1029 ps=1029  $ 6 mm for 1.15 ohm at tt, under the 1.2 ohm budget

* well selection, nw = max(ac, vout)
xwa nw vout ac nw sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ charges the well within a few ns of an ac rise
xwb nw ac vout nw sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

* passive bias at vout - 0.65 |vgs| of a switch replica
xrep ref mult vout vout sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ one switch finger as the threshold replica
xr1 vout mult vss sky130_fd_pr__res_high_po w=0.35 l=1000  $ 1 Mohm
xr2 mult ref vss sky130_fd_pr__res_high_po w=0.35 l=650  $ ref at 1.65 |vgs| below vout
xrsink ref vss vss sky130_fd_pr__res_high_po w=0.35 l=1000  $ 1 Mohm, about 1.5 uA
xfol bias ref vss nw sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ replica-matched follower, sinks the gate charge dumped on bias
xrup vout bias vss sky130_fd_pr__res_high_po w=0.35 l=650  $ 1 uA follower bias
xpre bias pgood vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, restores bias quickly after pgood falls
xcb bias vout sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF holds bias while the gate charge is shared

* gate ties driven by ac itself, so they work from a discharged output
xton gp ac bias vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ gate to bias while ac is high
xtoff gp ac vout nw sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ gate to vout while ac is low

* wire estimates
cwire_gp gp 0 200f
cwire_ac ac 0 300f
.ends
