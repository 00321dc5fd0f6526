.subckt sh_n ac vss pw gn vea act lim pgood ibias vout
* pmos bias
xpb pb ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.5 uA into the pmos reference
xpd pb pb vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ l=2 reference

* track while the switch conducts, hold from the start of the turn-off edge
xk1 gn trk_n vout vss gate_inv wn=0.5 wp=8  $ trips near 2.5 V, at the very start of the edge
xk2 trk_n trk vout vss gate_inv
xk3 trk_n smp_g vout pw gate_inv wn=8 wp=2  $ opens xsmp within 0.1 ns
xk4 smp_g dum_g vout pw gate_inv
xsmp ac smp_g smp pw sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ 0.5 ns with xcs, filters the ac kick of the edge
xdum smp dum_g smp pw sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ half of xsmp takes back its channel charge
xcs smp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ 0.25 pF, kT/C noise 0.13 mV

* sample tied to vss during a skip and after a limited conduction
xa1 act act_n vout vss gate_inv
xa2 act_n lim keep vout vss gate_nor2
xa3 keep keep_n vout vss gate_inv
xtie smp keep_n vss pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, only discharges 0.25 pF

* sample onto the amplifier input from 3 ns into the hold to the end of the update
* the input is held at its bias, and xcc at vss, while the switch conducts, so the conduction's
* swing never reaches the amplifier and its output stays parked. the input floats from the start of the hold.
xa4 hold keep end_dn xfer_n vout vss gate_nand3
xa5 xfer_n xfer vout vss gate_inv
xa6 trk end_d rg_n vout vss gate_nor2
xa7 rg_n rg vout vss gate_inv
xxs x xfer smp pw sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum, charges only xcc in series with the gate
xxv x xfer_n vss pw sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ as xxs
xcc x g1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ 0.25 pF, passes 85% of the sample past the gate of xe1
xrg g1 rg vb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum charge onto g1
xrgd g1 rg_n g1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ cancels part of the charge of xrg

* the same path from a copy of vss, held from the start of the hold, into the other input,
* so the charge of the switches is common mode
xtie2 ref2 trk vss pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xtie
xcs2 ref2 vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ as xcs
xxs2 x2 xfer ref2 pw sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ as xxs
xxv2 x2 xfer_n vss pw sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ as xxs
xcc2 x2 g2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ as xcc
xrg2 g2 rg vb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as xrg
xrgd2 g2 rg_n g2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as xrgd
xvb vb vb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ l=2, one nmos vgs above vss
xvbp vb pb vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 0.25 uA

* five-transistor error amplifier, eo falls with g1
xe1 ed g1 tail vout sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ wide for gm near weak inversion
xe2 eo g2 tail vout sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as xe1
xe3 ed ed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ l=2 mirror load against offset
xe4 eo ed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xe3
xet tail pb vout vout sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 nf=3 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 3 uA

* unity-gain copy of vea that holds eo between updates
xb1 bd vea btail vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ offset only moves the 30 fF of eo
xb2 park park btail vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as xb1
xb3 bd bd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ l=2 mirror
xb4 park bd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xb3
xbt btail pb vout vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 uA, the amplifier is balanced while parked

* update pulse, from about 3 ns into the hold, after a limit trip has set lim, to about 20 ns later
xh1 trk_n hold_b vout vss gate_inv wn=0.5 wp=0.5
xch hold_b vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ 75 fF, about 3 ns
xh2 trk hold_b hold vout vss gate_nor2
xrt hold hd vss sky130_fd_pr__res_high_po w=0.35 l=265  $ 265 kohm, with xct sets the pulse length
xct hd vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 0.1 pF
xtr hd trk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties xct within 1 ns, so a short conduction still gets the full pulse
xt1 hd end_n vout vss gate_inv
xt2 end_n end vout vss gate_inv
xt3 end end_dn vout vss gate_inv
xt4 end_dn end_d vout vss gate_inv
xw1 lim lim_n vout vss gate_inv
xw2 act hold lim_n open_n vout vss gate_nand3
xw3 open_n end win vout vss gate_nor2

* amplifier to vea during the pulse and during reset, to the copy otherwise
xr1 pgood rst vout vss gate_inv
xu1 win rst upd_n vout vss gate_nor2
xu2 upd_n upd vout vss gate_inv
xup eo upd vea vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum charge into vea
xud vea upd_n vea vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ half of xup takes back its channel charge
xpk eo upd_n park vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
xcomp vea vss sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2  $ 0.46 pF, with the pulse an update gain of 0.43 at tt (update-gain bench); 0.6 pF gave 0.36 and 12 updates to lock

* middle of the range while pgood is low, from a copy of the offset device at half its current
xvr ref ref vrs vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy of the comparator's offset device
xrr vrs vss vss sky130_fd_pr__res_high_po w=0.35 l=80  $ copy of its degeneration
xrp ref pb rop vout sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 2.5 uA, half the full offset current
xre rop pgood vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ off while pgood is high
xrs eo rst ref vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum

* wire estimates
cwire_g1 g1 vss 5f
cwire_g2 g2 vss 5f
cwire_eo eo vss 10f
.ends
