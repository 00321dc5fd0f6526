.subckt sh_n ac vss pw gn vea act lim pgood ibias vout
* pmos bias
xpb pb ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 uA into the pmos reference
xpd pb pb vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ l=2 reference for the tail

* track while the switch conducts, hold from the start of the turn-off edge
xk1 gn trk_n vout vss gate_inv wn=1 wp=4
xk2 trk_n trk vout vss gate_inv
xk3 trk_n smp_g vout pw gate_inv
xsmp ac smp_g smp pw sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um settles 0.5 pF within the conduction
xcs smp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF, kT/C noise under 0.1 mV

* sample tied to vss during a skip and after a limited conduction
xa1 act act_n vout vss gate_inv
xa2 act_n lim tie_n vout vss gate_nor2
xa3 tie_n tie vout vss gate_inv
xtie smp tie vss pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, only discharges 0.5 pF

* five-transistor error amplifier
xe1 eo smp tail vout sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ large pair against mismatch
xe2 ed vss tail vout sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ as xe1
xe3 ed ed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ l=2 mirror load against offset
xe4 eo ed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xe3
xet tail pb vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA, halves the loop gain of the fast n-side loop

* update window: held sample, enabled half-cycle, no limit
* the window opens a few ns after the hold starts, so a limit trip has set lim before it can pass a sample,
* and closes as soon as tracking starts
xh1 trk_n hold_b vout vss gate_inv wn=0.5 wp=0.5
xch hold_b vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ 75 fF, about 3 ns
xh2 trk hold_b hold vout vss gate_nor2
xw1 act hold lim_n win_n vout vss gate_nand3
xw2 lim lim_n vout vss gate_inv
xw3 win_n win vout vss gate_inv
xout eo win vea vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, low leakage while vea is held
xcomp vea vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF sets the loop gain per update

* reset to no offset while pgood is low
xrst vea pgood vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, resets 2 pF while pgood is low
.ends
