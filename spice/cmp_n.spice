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
xov om vea ovs ovs sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ own p-well, wide so its 1/gm is small against xrd
xrd ovs vss vss sky130_fd_pr__res_high_po w=0.35 l=80  $ 80 kohm, 0.29 to 0.32 mV of offset per mV of vea over the corners
xom om om vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror input
xo1 o1 om vout vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice xom, 0 to 10 uA or 150 mV of offset
xo2 s1 offen_n o1 vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ steering switch, minimum drop
xo3 vss offen o1 vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xo2

* request
xr1 d1 req vout vss gate_inv wn=4 wp=1  $ trips low, so d1 swings less

* switch sensed on, and the delayed offset enable that blanks the turn-on
xg1 gn gon_n vout vss gate_inv wn=1 wp=4
xg2 gon_n offen vout vss gate_inv wn=0.5 wp=0.5
xcd offen vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 130 fF for about 5 ns of blanking
xg3 offen offen_n vout vss gate_inv

* replica of the switch, drain held at vss by a common-gate loop
* three fingers of the switch's length in series keep the replica's ron on the switch's own curve
xrep1 rd gn z1 pw sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=0.5 ad=0.36 as=0.36 pd=3.08 ps=3.08  $ with xrep2 and xrep3, 1/4800 of the switch
xrep2 z1 gn z2 pw sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=0.5 ad=0.36 as=0.36 pd=3.08 ps=3.08  $ as xrep1
xrep3 z2 gn ac pw sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=0.5 ad=0.36 as=0.36 pd=3.08 ps=3.08  $ as xrep1
xhd hr hr vss pw sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ reference of the holding loop, l=1 against offset
xha hm hr rd pw sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xhd
xhb hr pb vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA, long rather than narrow so it holds over corners
xhm hm hm vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ l=1, small gate load on hm for a fast loop; l=2 draws substrate current at 125 C
xhn hg hm vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice xhm, so hg recovers from the turn-on kick against its wiring
xhp hg hr vss pw sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice xhd, balances xhn
xhs hg done_n hr pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, parks hg at the diode level between conductions
xhr rd done_n vss pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ parks rd at vss, so the loop starts live
xhc qi hg rd pw sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small, so the parked loop draws only a few uA

* charge integrator, cleared until the conduction starts and held to the end of the half-cycle
* xrq adds the replica current times the decision delay, so the charge that flows while the latch and driver react is counted ahead
xrq qc qi vss sky130_fd_pr__res_high_po w=0.35 l=10  $ 10 kohm, with xci the decision delay of the drawn latch and driver
xci vss qc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=33 l=2.5 nf=8 ad=4.8 as=4.8 pd=38.4 ps=38.4  $ gate in inversion, which holds over corners where a mim cap moves 12%, narrowed for the 55 fF of wiring on qi and qc and the later start of the hold loop
xclr qi done vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
xth qi lim vout vss gate_inv wn=2 wp=4  $ twice the default, for the 45 fF of wiring on lim
xtk qi lim vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak, snaps the decision and holds lim to the end of the half-cycle
xtn lim trip_n vout vss gate_inv wn=3 wp=6  $ drives the wider xrt and 16 fF of wiring

* conduction latch
xsa qb req sa vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ set stack
xsb sa en sb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xsa
xsc sb done_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xsa
xre qb en vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reset while disabled
xrt qb trip_n vout vout sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ reset at the charge bound, wide for the 35 fF of wiring on qb
xrz1 rz offen_n vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ reset at zero current, after the blanking
xrz2 qb req rz vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xrz1
xq qb q vout vss gate_inv wn=8 wp=16  $ q carries the driver's 160 um of gate and 70 fF of wiring
xqk qb q vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper
xqkn qb q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper

* one conduction per half-cycle, which for this side ends at the rising crossing
xdz done zc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears while ac is above vmid
xdq done up_n vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ set once the latch has flipped; from qb it raced the set stack and lost conductions
xdi done done_n vout vss gate_inv
xdk done done_n vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper
xdkn done done_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper

* gate driver, pull-down level pw, released while pgood is low
xup q up_n vout vss gate_inv wn=20 wp=40
xpg pgood pgood_n vout vss gate_inv
xdn1 dm q vout vout sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=4 ad=17.4 as=17.4 pd=123.5 ps=123.5  $ nor of q and pgood_n, as strong as a 20/40 inverter
xdn2 dn pgood_n dm vout sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=4 ad=17.4 as=17.4 pd=123.5 ps=123.5  $ as xdn1
xdn3 dn q pw pw sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as xdn1
xdn4 dn pgood_n pw pw sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as xdn1
xdrp gn up_n vout vout sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=58 as=58 pd=411.6 ps=411.6  $ charges 3 pF in about 1 ns
xdrn gn dn pw pw sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9  $ about 2 ns turn-off edge

* well held at vss while switching, released in a skip or after the charge bound
xw1 en_n lim wt_pw vout pw gate_nor2
xwtie pw wt_pw vss pw sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8  $ carries the turn-off charge of the gate from vss
.ends
