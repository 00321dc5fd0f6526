.subckt switch_n ac vss gn pw vout pgood
* power device
xs ac gn vss pw sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 m=2 ad=145 as=145 pd=1029 ps=1029  $ 2 mm for 1.1 ohm at tt

* well selection, pw = min(ac, vss)
xwa pw vss ac pw sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ pulls the well to ac below vss
xwb pw ac vss pw sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as xwa

* passive gate network
* while pgood is low the gate is tied to vss while ac is high and to bias, about 0.65 vgs of a switch replica above vss,
* while ac is low. at low vout the tie control has too little supply, and xtbp, driven by ac itself through xpass,
* ties the gate to bias, which then sits near vss.

* pgood at well level
xpgp pgb pgood vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
xpgn pgb pgood vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
xdp dis pgb vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ wins over xdn
xdn dis pgb pw pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, loses to xdp when pw falls below a low pgb

* tie control, acb high while ac is low and pgood is low
xcup1 cmid dis vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ weak pull-up, so acb trips near vgs like xta
xcup2 acb ac cmid vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xcup1
xcdn acb ac pw pw sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sets the acb trip near a threshold
xcoff acb dis pw pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, holds acb while disabled
xpass acg pgb ac pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ passes ac to xtbp while pgood is low
xpup acg pgb vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum

* gate ties
xta gn ac vss pw sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ holds 3 pF against the ac coupling as ac rises
xtb bias acb gn pw sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as xta, ties the gate to bias
xtbp gn acg bias vout sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ works from vout = 0, off at the passive level by body effect
xtc bias ac vss vout sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ keeps bias from being pumped below vss at low vout

* bias, ref = 1.65 vgs and bias = ref - vgs
xen feed pgood vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum switch for 2 uA
xrf feed ref vss sky130_fd_pr__res_high_po w=0.35 l=1000  $ 1 Mohm, about 2 uA
xrep ref mult vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=3 ad=11.6 as=11.6 pd=82.32 ps=82.32  $ three switch fingers at the follower current density
xr1 ref mult vss sky130_fd_pr__res_high_po w=0.35 l=650  $ sets the 0.65 vgs step
xr2 mult vss vss sky130_fd_pr__res_high_po w=0.35 l=1000  $ 1 Mohm
xfol vout ref bias bias sky130_fd_pr__nfet_g5v0d10v5 w=500 l=0.5 nf=25 ad=75.4 as=75.4 pd=535.08 ps=535.08  $ sources the gate charge within 0.1 V, in its own isolated well
xrdn bias vss vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200 kohm follower load
xcb bias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11  $ 20 pF keeps the gate dump and kicks under 0.1 V
xcr ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF, ref against the follower gate coupling
.ends
