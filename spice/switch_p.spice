.subckt switch_p ac vout gp nw pgood vss
* power device
xs vout gp ac nw sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=50 m=6 ad=145 as=145 pd=1029 ps=1029  $ 6 mm for 1.15 ohm at tt, under the 1.2 ohm budget

* well selection, nw = max(ac, vout)
xwa nw vout ac nw sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ charges the well within a few ns of an ac rise
xwb nw ac vout nw sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as xwa

* passive gate network
* while pgood is low the gate is tied to vout while ac is low and to bias, about 0.6 vgs of a switch replica below vout,
* while ac is high, and the replica follower sinks the gate charge dumped on bias every cycle. the tie control
* runs from ac and nw, so it works from a discharged output, where bias falls toward vout and the switch is a diode.

* enable at well level
xenp en pgood nw nw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, loses to xenn when nw rises above a high pgood
xenn en pgood vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ wins over xenp

* tie control, acb low while ac is high and pgood is low
xcup acb ac nw nw sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ outruns the pull-down, so acb trips near vout - vgs like xta
xcoff acb en nw nw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, only holds acb while disabled
xcdn acb ac cmid vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ weak pull-down sets the trip point
xcen cmid en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xcdn
xpass acg acb ac nw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes ac to xtbn while acb is low
xpdn acg acb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum

* gate ties
xta gp ac vout nw sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=8.7 as=8.7 pd=61.74 ps=61.74  $ holds 8 pF against the ac coupling as ac falls
xtb bias acb gp nw sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=3 ad=11.6 as=11.6 pd=82.32 ps=82.32  $ keeps the gate near bias through 50 mA peaks
xtbn gp acg bias vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ takes over at low vout, where xtb cannot pull the gate below a threshold
xtc bias ac vout vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ off at the passive level by body effect, where ac peaks less than a threshold above vout

* bias, ref = vout - 1.5 vgs and bias = ref + vgs
xrep ref mult vout vout sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=31.9 as=31.9 pd=226.38 ps=226.38  $ ten switch fingers at the follower current density
xr1 vout mult vss sky130_fd_pr__res_high_po w=0.35 l=1000  $ 1 Mohm
xr2 mult ref vss sky130_fd_pr__res_high_po w=0.35 l=500  $ sets the 0.5 vgs step
xrs ref bot vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100 kohm, about 20 uA, and pulls ref low while vout is below 1.5 vgs
xbot bot en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum switch for 20 uA
xfol vss ref bias bias sky130_fd_pr__pfet_g5v0d10v5 w=500 l=0.5 nf=25 ad=75.4 as=75.4 pd=535.08 ps=535.08  $ sinks 30 uA of gate charge within 0.1 V
xrup vout bias vss sky130_fd_pr__res_high_po w=0.35 l=650  $ 650 kohm, holds bias at vout while the follower is off
xcb bias vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11  $ 20 pF keeps the 5 pC gate dump under 0.2 V
xcr ref vout sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF, ref against the follower gate coupling
.ends
