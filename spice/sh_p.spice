.subckt sh_p ac vout nw gp vea act lim pgood ibias vss
* track while the switch conducts, hold from the start of the turn-off edge
xk1 trk gp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ with the weak xk2, trips within 0.1 V of its threshold, at the very start of the edge
xk2 trk gp vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak, so tracking starts a few ns into the conduction, after its turn-on ringing

* switching sequence
* tracking: the far plate joins vea, the buffer lets go of it, the sample plate leaves vout for ac.
* hold: ac lets go, the buffer takes the far plate, vea lets go of it, the sample plate returns to vout.
* vea keeps the charge of the sample plate's step from vout to ac, and every edge of xsb and xtie lands on the buffer or on ac.
* act needs no gate of its own: while it is low the comparator holds the switch off, so the sample plate
* stays on vout, the buffer keeps the far plate and vea sees only xch and the offset device.
xl1 lim lim_n vout vss gate_inv
xc1 trk step1 vout vss gate_inv
xc2 step1 step2 vout vss gate_inv
xc3 step2 step3 vout vss gate_inv
xc4 step3 step4 vout vss gate_inv
xc5 step4 step5 vout vss gate_inv
xc6 step5 step6 vout vss gate_inv
xc7 trk step4 join_n vout vss gate_nor2

* sample switch, opened at once on the hold and when a limit trip sets lim
xs1 smp_g trk nw nw sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ opens xsmp within 0.1 ns
xs2 smp_g step2 nw nw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
xs3 smp_g lim_n nw nw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
xs4 smp_g trk sm1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3x for the series stack
xs5 sm1 step2 sm2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as xs4
xs6 sm2 lim_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as xs4
xs7 smp_g dum_g nw vss gate_inv
xsmp ac smp_g top nw sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ small gate for a fast hold, 0.5 ns with xcs
xdum top dum_g top nw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ half of xsmp takes back its channel charge
xcs top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF, kT/C noise 0.14 mV

* sample plate on vout outside tracking, and from a limit trip on, so a limited conduction leaves vea as it was
xtie top step6 vout nw sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xtlim top lim_n vout nw sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ settles the sample plate before xsv opens

* far plate on vea while tracking, on the copy of vea otherwise
* both switches sit in their own n-well, because vea is only about two volts above vss
xsv bot join_n vea vea sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ in series with the sample while tracking
xsb bot step2 buf buf sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
xch vea vout sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5  $ 0.12 pF against vout, so xcs and xch set the update gain as a ratio of like parts

* unity-gain copy of vea
xb1 bd vea btail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ l=1 against offset
xb2 buf buf btail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xb1
xb3 bd bd vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ l=2 mirror
xb4 buf bd vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xb3
xbt btail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 uA

* middle of the range while pgood is low, from a half-size copy of the offset device at half the middle current
xvr ref ref vrs vrs sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ own n-well as the offset device
xrr vout vrs vss sky130_fd_pr__res_high_po w=0.35 l=160  $ twice its degeneration
xrn ref ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58  $ 1.25 uA
xrs vea pgood ref vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum

* wire estimates
cwire_top top vss 5f
cwire_vea vea vss 10f
.ends
