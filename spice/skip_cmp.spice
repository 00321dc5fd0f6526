.subckt skip_cmp vout vref skip_req ibias vss

* divider
* the top string sits in an n-well tied to vout, so its own capacitance helps the compensation
xrtop1 vout top vout sky130_fd_pr__res_high_po w=0.35 l=500  $ 2 uA string
xrtop2 top tap vout sky130_fd_pr__res_high_po w=0.35 l=500  $ as xrtop1
xrbot1 tap bot vss sky130_fd_pr__res_high_po w=0.35 l=284.75  $ 4/7 of the top string, centres the band on 3.3 V
xrbot2 bot foot vss sky130_fd_pr__res_high_po w=0.35 l=284.75  $ as xrbot1
xrhyst foot vss vss sky130_fd_pr__res_high_po w=0.35 l=2.1  $ 10 mV band at vout

* compensation
* xcbottom returns to foot, not vss, so a switch step reaches the tap at the divider ratio at once
xcspeed vout tap sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5  $ tap within 1% of the dc ratio to 30 MHz at tt
xcbottom tap foot sky130_fd_pr__cap_mim_m3_1 w=5.45 l=5.45  $ with the gate and wire load, 7:4 of xcspeed
ctap tap vss 5f  $ wire estimate

* hysteresis switch
* it shorts the foot segment while skip_req is low, which raises the upper threshold
xmsw foot shunt vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ ron well below the foot segment

* pmos bias
xmref pbias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA from ibias
xmpref pbias pbias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA reference
xmtail tail pbias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 6 uA tail

* input stage
xmin1 left tap tail tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16  $ weak inversion for gm, own well
xmin2 right vref tail tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16  $ matches xmin1

* diode and cross-coupled loads
* the cross pair is kept weaker than the diodes, so stage one has gain but no hysteresis of its own
xmdiode1 left left vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ clamps stage one swing
xmdiode2 right right vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ matches xmdiode1
xmcross1 left right vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2/3 of the diode
xmcross2 right left vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches xmcross1

* second stage
xmsense1 fold left vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 m=2 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ twice the diode current
xmsense2 stage2 right vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 m=2 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ matches xmsense1
xmfold fold fold vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror for the single output
xmpull stage2 fold vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xmfold
cstage2 stage2 vss 2f  $ wire estimate

* output and switch drivers
xmoutn skip_req stage2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ light load on stage2
xmoutp skip_req stage2 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ twice xmoutn for mobility
xmshuntn shunt skip_req vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum, drives one gate
xmshuntp shunt skip_req vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ twice xmshuntn
cout skip_req vss 5f  $ wire estimate

.ends skip_cmp
