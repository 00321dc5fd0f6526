.subckt cmp_p ac vout gp nw vea act pgood lim zc ibias vss
* sensing enable and input ties
xen1 act pgood en_nw nw vss gate_nand2
xen2 en_nw en vout vss gate_inv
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

* request
xr1 d1 req_n vout vss gate_inv wn=0.5 wp=4  $ trips high, so d1 swings less
xr2 req_n req vout vss gate_inv

* switch sensed on, and the delayed offset enable that blanks the turn-on
xg1 gp gon vout vss gate_inv wn=2 wp=1
xg2 gon offen_n vout vss gate_inv wn=0.5 wp=0.5
xcd offen_n vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 130 fF for about 5 ns of blanking
xg3 offen_n offen vout vss gate_inv

* replica of the switch, drain held at vout by a common-gate loop
* four fingers of the switch's length in series keep the replica's ron on the switch's own curve
xrep1 ac gp z1 nw sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ with xrep2 to xrep4, 1/4800 of the switch
xrep2 z1 gp z2 nw sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ as xrep1
xrep3 z2 gp z3 nw sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ as xrep1
xrep4 z3 gp rd nw sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ as xrep1
xhd hr hr vout nw sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ reference of the holding loop, l=1 against offset
xha hm hr rd nw sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xhd
xhb hr ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA
xhm hm hm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ l=2 against the drain swing of xhn
xhn hg hm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xhm, a 1:1 copy
xhp hg hr vout nw sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xhd, a 1:1 copy
xhs hg done hr nw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, parks hg at the diode level between conductions
xhr rd done vout nw sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ parks rd at vout, so the loop starts live
xhc qi hg rd nw sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ small, so the parked loop draws only a few uA

* charge integrator, cleared until the conduction starts and held to the end of the half-cycle
* xrq adds the replica current times the decision delay, so the charge that flows while the latch and driver react is counted ahead
xrq qi qc vss sky130_fd_pr__res_high_po w=0.35 l=16  $ 16 kohm, with xci and the wiring on qi and qc it counts ahead the decision delay of the drawn latch and driver
xci vout qc vout vout sky130_fd_pr__pfet_g5v0d10v5 w=30 l=2.5 nf=8 ad=4.36 as=4.36 pd=35.5 ps=35.5  $ 0.22 pF of gate in inversion, about 0.3 pF with the wiring on qi and qc, and it holds over corners where a mim cap moves 12%
xclr qi done_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
xth qi trip_n vout vss gate_inv wn=2 wp=4  $ twice the default, trip_n carries about 40 fF of wiring
xtk qi trip_n vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak, snaps the decision and holds lim to the end of the half-cycle
xlim trip_n lim vout vss gate_inv

* conduction latch
xsa qb req sa vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ set stack
xsb sa en sb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xsa
xsc sb done_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xsa
xre qb en vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reset while disabled
xrt qb trip_n vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ reset at the charge bound, wide against the wiring on qb
xrz1 rz offen_n vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ reset at zero current, after the blanking
xrz2 qb req rz vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xrz1
xq qb q vout vss gate_inv wn=3 wp=6  $ q carries the driver input and about 40 fF of wiring
xqk qb q vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper
xqkn qb q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper

* one conduction per half-cycle
xdz done_n zc vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears while ac is below vmid
xdq done_n q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ set by the conduction
xdi done_n done vout vss gate_inv
xdk done_n done vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper
xdkn done_n done vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper

* gate driver, pull-up level nw, released while pgood is low
xdn1 q dnb vout vss gate_inv wn=8 wp=16  $ dnb drives xdn2, xup1, xup3 and about 50 fF of wiring
xdn2 dnb dn vout vss gate_inv wn=20 wp=40
xup1 up_n dnb nw nw sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=8.7 as=8.7 pd=61.74 ps=61.74  $ nand of dnb and pgood, as strong as a 20/40 inverter
xup2 up_n pgood nw nw sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=8.7 as=8.7 pd=61.74 ps=61.74  $ as xup1
xup3 up_n dnb upm vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=8.7 as=8.7 pd=61.74 ps=61.74  $ as xup1
xup4 upm pgood vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=8.7 as=8.7 pd=61.74 ps=61.74  $ as xup1
xdrn gp dn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8  $ discharges 8 pF in about 1 ns
xdrp gp up_n nw nw sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6  $ about 2 ns turn-off edge

* well held at vout while switching, released in a skip or after the charge bound
xw1 en trip_n wt_nw nw vss gate_nand2
xwtie nw wt_nw vout nw sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6  $ carries the 26 pC of each turn-off edge from vout
.ends
