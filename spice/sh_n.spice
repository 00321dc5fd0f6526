.subckt sh_n ac vss pw gn vea act lim pgood ibias vout
* pmos bias
xpb pb ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.5 uA into the pmos reference
xpd pb pb vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ l=2 reference

* track while the switch conducts, hold from the start of the turn-off edge
xk1 hold gn vout vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ with the weak xk2, trips within 0.1 V of its threshold, at the very start of the edge
xk2 hold gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak, so tracking starts a few ns into the conduction, after its turn-on ringing

* switching sequence
* tracking: the far plate joins vea, the buffer lets go of it, the sample plate leaves vss for ac.
* hold: ac lets go, the buffer takes the far plate, vea lets go of it, the sample plate returns to vss.
* vea keeps the charge of the sample plate's step from vss to ac, and every edge of xsb and xtie lands on the buffer or on ac.
* act needs no gate of its own: while it is low the comparator holds the switch off, so the sample plate
* stays on vss, the buffer keeps the far plate and vea sees only xch and the offset device.
xd1 hold step1 vout vss gate_inv
xd2 step1 step2 vout vss gate_inv
xd3 step2 step3 vout vss gate_inv
xd4 step3 step4 vout vss gate_inv
xd5 step4 step5 vout vss gate_inv
xd6 step5 step6 vout vss gate_inv
xd7 hold step4 join vout vss gate_nand2

* sample switch, opened at once on the hold and when a limit trip sets lim
xs1 sp1 hold vout vout sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3x for the series stack
xs2 sp2 step4 sp1 vout sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as xs1
xs3 smp_g lim sp2 vout sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as xs1
xs4 smp_g hold pw pw sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ opens xsmp within 0.1 ns
xs5 smp_g step4 pw pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
xs6 smp_g lim pw pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
xs7 smp_g dum_g vout pw gate_inv
xsmp ac smp_g top pw sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ small gate for a fast hold, 0.4 ns with xcs
xdum top dum_g top pw sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ half of xsmp takes back its channel charge
xcs top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF, kT/C noise 0.14 mV

* sample plate on vss outside tracking, and from a limit trip on, so a limited conduction leaves vea as it was
xtie top step6 vss pw sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xtlim top lim vss pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ settles the sample plate before xsv opens

* far plate on vea while tracking, on the copy of vea otherwise
xsv bot join vea vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ in series with the sample while tracking
xsb bot step2 buf vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xch vea vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5  $ 0.12 pF against vss, so xcs and xch set the update gain as a ratio of like parts

* unity-gain copy of vea
xb1 bd vea btail vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ l=1 against offset
xb2 buf buf btail vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as xb1
xb3 bd bd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ l=2 mirror
xb4 buf bd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xb3
xbt btail pb vout vout sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 nf=2 ad=2.32 as=2.32 pd=18.3 ps=18.3  $ 2 uA

* middle of the range while pgood is low, from a half-size copy of the offset device at half the middle current
xr1 pgood rst vout vss gate_inv
xvr ref ref vrs vrs sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ own p-well as the offset device
xrr vrs vss vss sky130_fd_pr__res_high_po w=0.35 l=160  $ twice its degeneration
xrp ref pb vout vout sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 1.25 uA
xrs vea rst ref vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum

* wire estimates
cwire_top top vss 5f
cwire_vea vea vss 10f
.ends
