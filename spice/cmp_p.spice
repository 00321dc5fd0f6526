.subckt cmp_p ac vout gp nw vea act pgood lim zc ibias vss
* sensing enable and input ties
xen1 act pgood en_n vout vss gate_nand2
xen2 en_n en vout vss gate_inv
xen3 en en_nw nw vss gate_inv
xin ac en_nw s0 nw sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ series input switch, off level nw
xtie s0 en vout nw sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ ties the input to vout while disabled

* common-gate pair, ac against vout
* the offset current drops across xrs1 only, so the trip point moves by ios*r and not by a log of the current ratio
xrs1 s0 s1 vss sky130_fd_pr__res_high_po w=0.35 l=15  $ 15 kohm, up to 130 mV of offset
xrs2 vout s2 vss sky130_fd_pr__res_high_po w=0.35 l=15  $ matches xrs1 under the bias current
xm1 d1 cg s1 nw sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ short and narrow for a light d1, about 150 uS at 10 uA
xm2 cg cg s2 nw sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ as xm1
xl1 d1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA
xl2 cg ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA

* offset current, steered into the input once the switch is on
* vea, held against vout, sets the current of a degenerated pmos, so the offset is linear in vout - vea and
* does not move with vout. the mirror conducts all the time, so the steering does not disturb vea.
xov om vea ovs ovs sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ own n-well, wide so its 1/gm is small against xrd
xrd vout ovs vss sky130_fd_pr__res_high_po w=0.35 l=80  $ 80 kohm, 0.3 mV of offset per mV of vea at every corner
xom om om vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror input
xo1 o1 om vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice xom, 0 to 10 uA or 150 mV of offset
xo2 s1 offen o1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ steering switch, minimum drop
xo3 vout offen_n o1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xo2

* four fingers of the switch's length in series keep the replica's ron on the switch's own curve
xrep1 ac gp z1 nw sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ with xrep2 to xrep4 sets a static trip near 150 mA, so the delayed trip lands below 200 mA
xrep2 z1 gp z2 nw sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ as xrep1
xrep3 z2 gp z3 nw sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ as xrep1
xrep4 z3 gp z nw sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ as xrep1
xlz z ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA, with xm3's 10 uA the 15 uA through the replica
xm3 dl cgl z nw sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ limit pair, l=1 for matching at 10 uA
xm4 cgl cgl vout nw sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ as xm3
xl3 dl ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA, for a fast trip
xl4 cgl ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xl3

* decisions
xr1 d1 req_n vout vss gate_inv wn=0.5 wp=4  $ trips high, so d1 swings less
xr2 req_n req vout vss gate_inv
xt1 dl trip_n vout vss gate_inv
xt2 trip_n trip vout vss gate_inv
xz1 zc zc_n vout vss gate_inv
xpg pgood pgood_n vout vss gate_inv

* switch sensed on, and the delayed offset enable that blanks the turn-on
xg1 gp gon vout vss gate_inv wn=2 wp=1
xg2 gon offen_n vout vss gate_inv wn=0.5 wp=0.5
xcd offen_n vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 130 fF for about 5 ns of blanking
xg3 offen_n offen vout vss gate_inv

* conduction latch, reset wins
xs1 req en done_n s_n vout vss gate_nand3
xs2 s_n set vout vss gate_inv
xs3 req_n offen late vout vss gate_nand2
xs4 late trip_n en rst vout vss gate_nand3
xq1 rst qb q vout vss gate_nor2
xq2 set q qb vout vss gate_nor2

* one conduction per half-cycle
xd0 offen_n q dset vout vss gate_nor2
xd1 zc_n done_n done vout vss gate_nor2
xd2 dset done done_n vout vss gate_nor2

* current-limit flag, held to the end of the half-cycle
xk1 zc_n limb lim vout vss gate_nor2
xk2 trip lim limb vout vss gate_nor2

* gate driver, pull-up level nw, released while pgood is low
xdn1 q dnb vout vss gate_inv wn=2 wp=4
xdn2 dnb dn vout vss gate_inv wn=20 wp=40
xup1 q pgood_n upx vout vss gate_nor2
xup2 upx up_n nw vss gate_inv wn=20 wp=40
xdrn gp dn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8  $ discharges 8 pF in about 1 ns
xdrp gp up_n nw nw sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6  $ about 2 ns turn-off edge

* well held at vout while switching, released in a skip or after a limit trip
xw1 en limb wt_n vout vss gate_nand2
xw2 wt_n wt vout vss gate_inv
xw3 wt wt_nw nw vss gate_inv
xwtie nw wt_nw vout nw sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6  $ carries the 26 pC of each turn-off edge from vout

* wire estimates
cwire_d1 d1 0 10f
cwire_dn dn 0 50f
cwire_up up_n 0 50f
.ends
