.subckt startup vout pgood ov pre_skip vss

* pgood reference current
xp1 sense sense vout vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide, so sense follows vout one low-current vsg down
xr1 sense vss vss sky130_fd_pr__res_high_po w=0.35 l=2000  $ 2 Mohm, 0.45 to 0.7 uA at the trip
xp4 detect sense vout vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1:1 copy of xp1 into the detector

* pgood divider
xr2 vout tap vss sky130_fd_pr__res_high_po w=0.35 l=1000  $ with xr_tap, tap is 0.58 vout while pgood is low
xr_tap tap hyst vss sky130_fd_pr__res_high_po w=0.35 l=1385  $ sets the rising level
xr_hyst hyst vss vss sky130_fd_pr__res_high_po w=0.35 l=150  $ lowers the falling level by 0.19 V
xm2 hyst pgood_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ shorts xr_hyst until pgood rises
xc_tap tap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF, about 120 ns against the die ringing

* pgood detector
* xm3 runs near its zero-temperature-coefficient current density at the trip, where the lower threshold at ff
* and the lower mobility at 125 C cancel, so the levels move by under 0.06 V over the corners
xm3 detect tap vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=12 ad=0.2 as=0.2 pd=1.98 ps=1.98  $ 0.45 to 0.7 uA at vgs 1.27 V over the corners
xc1 vout detect sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ holds detect at vout while the branches are still off

* schmitt trigger
xm5 schmitt_n detect vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small, to keep detect lightly loaded
xm6 schmitt_out detect schmitt_n vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xm5
xm7 vout schmitt_out schmitt_n vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ equal to xm5 for a moderate window
xp5 schmitt_p detect vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xm5
xp6 schmitt_out detect schmitt_p vout sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xm5
xp7 vss schmitt_out schmitt_p vout sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ equal to xp5 for a moderate window

* pgood buffer
xm8 pgood_n schmitt_out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum stage
xp8 pgood_n schmitt_out vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2:1 for a mid-rail trip
xm9 pgood pgood_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives about 50 fF of logic inputs
xp9 pgood pgood_n vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2:1 for a mid-rail trip
xc_pgood pgood vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF holds pgood low while vout is under 1 V, against the gate coupling from the switching wells it drives

* ov divider
* each device sits in its own well with the body on its source, so half is vout/2 at every corner
xp10 half half vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, about 0.2 uA at 3.3 V
xp11 vss vss half half sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ identical to xp10

* ov detector
* xp12 is biased near its zero-temperature-coefficient point at the trip (vsg about 2.2 V), so ov moves little with temperature
xp12 ov_detect half vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ about 1 uA at the trip
xr3 ov_detect ov_hyst vss sky130_fd_pr__res_high_po w=0.35 l=1820  $ with xr4, 1.9 Mohm puts xp12 at its flat point
xr4 ov_hyst vss vss sky130_fd_pr__res_high_po w=0.35 l=80  $ about 0.1 V of static hysteresis
xm10 ov_hyst ov_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ shorts xr4 until ov rises

* ov buffer
xm11 ov_n ov_detect vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, because ov_detect idles near 0.7 V
xp13 ov_n ov_detect vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ matches xm11, trip near vout/2
xc2 vout ov_n sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ holds ov_n at vout while xp13 is still off
xm12 ov ov_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives about 50 fF of logic inputs
xp14 ov ov_n vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2:1 for a mid-rail trip

* wire estimates
cw1 sense vss 5f
cw2 tap vss 5f
cw8 detect vss 3f
cw3 half vss 3f
cw4 ov_detect vss 5f
cw5 ov_hyst vss 3f
cw6 pgood vss 5f
cw7 ov vss 5f
.ends
