.subckt cmp_n ac vss gn pw vea act pgood lim zc ibias vout
* pmos bias
xpb pb ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA into the pmos reference
xpd pb pb vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ l=2 reference for the 10 uA loads

* sensing enable and input ties
xen1 act pgood en_n vout vss gate_nand2
xen2 en_n en vout vss gate_inv
xen3 en_n en_pw vout pw gate_inv
xin ac en_pw s0 pw sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6  $ series input switch, off level pw
xtie s0 en_n vss pw sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ ties the input to vss while disabled

* common-gate pair, ac against vss
* the offset current drops across xrs1 only, so the trip point moves by ios*r and not by a log of the current ratio
xrs1 s1 s0 vss sky130_fd_pr__res_high_po w=0.35 l=15  $ 15 kohm, up to 130 mV of offset
xrs2 s2 vss vss sky130_fd_pr__res_high_po w=0.35 l=15  $ matches xrs1 under the bias current
xm1 d1 cg s1 pw sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ short and narrow for a light d1, about 150 uS at 10 uA
xm2 cg cg s2 pw sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xm1
xl1 d1 pb vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA
xl2 cg pb vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA

* offset current, steered into the input once the switch is on
* vea sets the current of a degenerated nmos, so the offset is linear in vea.
* the mirror conducts all the time, so the steering does not disturb vea.
xov om vea ovs vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide so its 1/gm is small against xrd
xrd ovs vss vss sky130_fd_pr__res_high_po w=0.35 l=80  $ 80 kohm, 0.22 to 0.3 mV of offset per mV of vea over the corners
xom om om vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror input
xo1 o1 om vout vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice xom, 0 to 10 uA or 150 mV of offset
xo2 s1 offen_n o1 vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ steering switch, minimum drop
xo3 vss offen o1 vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xo2

* six fingers of the switch's length in series keep the replica's ron on the switch's own curve
xrep1 z gn z1 pw sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ with xrep2 to xrep6 sets a static trip near 150 mA, so the delayed trip lands below 200 mA
xrep2 z1 gn z2 pw sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xrep1
xrep3 z2 gn z3 pw sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xrep1
xrep4 z3 gn z4 pw sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xrep1
xrep5 z4 gn z5 pw sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xrep1
xrep6 z5 gn ac pw sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ as xrep1
xlz z pb vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA, with xm3's 10 uA the 15 uA through the replica
xm3 dl cgl z pw sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ limit pair, l=1 for matching at 10 uA
xm4 cgl cgl vss pw sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xm3
xl3 dl pb vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA, for a fast trip
xl4 cgl pb vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xl3

* decisions
xr1 d1 req vout vss gate_inv wn=4 wp=1  $ trips low, so d1 swings less
xr2 req req_n vout vss gate_inv
xt1 dl trip vout vss gate_inv
xt2 trip trip_n vout vss gate_inv
xpg pgood pgood_n vout vss gate_inv

* switch sensed on, and the delayed offset enable that blanks the turn-on
xg1 gn gon_n vout vss gate_inv wn=1 wp=4
xg2 gon_n offen vout vss gate_inv wn=0.5 wp=0.5
xcd offen vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 130 fF for about 5 ns of blanking
xg3 offen offen_n vout vss gate_inv

* conduction latch, reset wins
xs1 req en done_n s_n vout vss gate_nand3
xs2 s_n set vout vss gate_inv
xs3 req_n offen late vout vss gate_nand2
xs4 late trip_n en rst vout vss gate_nand3
xq1 rst qb q vout vss gate_nor2
xq2 set q qb vout vss gate_nor2

* one conduction per half-cycle, which for this side ends at the rising crossing
xd0 offen_n q dset vout vss gate_nor2
xd1 zc done_n done vout vss gate_nor2
xd2 dset done done_n vout vss gate_nor2

* current-limit flag, held to the end of the half-cycle
xk1 zc limb lim vout vss gate_nor2
xk2 trip lim limb vout vss gate_nor2

* gate driver, pull-down level pw, released while pgood is low
xup1 qb upb vout vss gate_inv wn=2 wp=4
xup2 upb up_n vout vss gate_inv wn=20 wp=40
xdn1 q pgood_n dnx vout vss gate_nor2
xdn2 dnx dnxb vout vss gate_inv
xdn3 dnxb dn vout pw gate_inv wn=20 wp=40
xdrp gn up_n vout vout sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6  $ charges 3 pF in about 1 ns
xdrn gn dn pw pw sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9  $ about 2 ns turn-off edge

* well held at vss while switching, released in a skip or after a limit trip
xw1 en limb wt_n vout vss gate_nand2
xw2 wt_n wt_pw vout pw gate_inv
xwtie pw wt_pw vss pw sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8  $ carries the turn-off charge of the gate from vss

* wire estimates
cwire_d1 d1 0 10f
cwire_dn dn 0 50f
cwire_up up_n 0 50f
.ends
