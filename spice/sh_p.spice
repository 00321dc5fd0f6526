.subckt sh_p ac vout nw gp vea act lim pgood ibias vss
* track while the switch conducts, hold from the start of the turn-off edge
xk1 gp trk vout vss gate_inv wn=4 wp=1
xk2 trk trk_n vout vss gate_inv
xk3 trk smp_g nw vss gate_inv
xsmp ac smp_g smp nw sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 um settles 0.5 pF within the conduction
xcs smp vout sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF, kT/C noise under 0.1 mV

* sample tied to vout during a skip and after a limited conduction
xa1 act act_n vout vss gate_inv
xa2 act_n lim tie_g vout vss gate_nor2
xtie smp tie_g vout nw sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ minimum, only discharges 0.5 pF

* two-vgs level shift of sample and vout, so the amplifier output reaches down to the offset threshold
xf1 vout smp f1a vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ large, follower mismatch is an offset of the loop
xf2 vout vout f2a vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ large, follower mismatch is an offset of the loop
xd1 f1a f1a f1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ as xf1
xd2 f2a f2a f2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ as xf1
xfb1 f1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA
xfb2 f2 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA

* five-transistor error amplifier
xe1 eo f1 tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ large pair against mismatch
xe2 ed f2 tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ as xe1
xe3 ed ed vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ l=2 mirror load against offset
xe4 eo ed vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xe3
xet tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 uA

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

* reset to the offset threshold while pgood is low
xpg pgood pgood_n vout vss gate_inv
xrst vea pgood_n ibias vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, resets 2 pF while pgood is low
.ends
