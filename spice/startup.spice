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

* ov level
* a shunt bandgap fed from vout, so a level that is not yet regulated sits high and both comparators read low
xlevel_bias bias_p bias_p vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ feed diode, biases every tail below
xlevel_feed bias_p level vss sky130_fd_pr__res_high_po w=0.35 l=700  $ enough for the 0.55 uA of the branches from vout 3.0 V at every corner
xlevel_ra level emitter_a vss sky130_fd_pr__res_high_po w=0.35 l=2200  $ 11 times xlevel_rx, flat level over temperature
xlevel_q1 vss vss emitter_a sky130_fd_pr__pnp_05v5_W3p40L3p40  $ unit device, the ratio of 8 is on xlevel_q2
xlevel_rb level sense_b vss sky130_fd_pr__res_high_po w=0.35 l=2200  $ copy of xlevel_ra
xlevel_rx sense_b emitter_b vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 0.27 uA per branch
xlevel_q2 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8  $ area ratio 8
xlevel_tail amp_tail bias_p vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ quarter of the feed
xlevel_in_a shunt_gate emitter_a amp_tail amp_tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ own well, weak inversion at emitter level
xlevel_in_b amp_diode sense_b amp_tail amp_tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to xlevel_in_a
xlevel_load_d amp_diode amp_diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ l=4 mirror load against offset
xlevel_load shunt_gate amp_diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xlevel_load_d
xlevel_shunt level shunt_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, so the gate stays near the load's vgs and settles quickly
xlevel_cm shunt_gate level sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF miller, splits the amplifier and level poles
xlevel_c level vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 0.1 pF, second pole above the crossover
xlevel_rf level level_f vss sky130_fd_pr__res_high_po w=0.35 l=200  $ with xlevel_cf, keeps comparator kickback off the loop
xlevel_cf level_f vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF, 40 ns

* ov divider
* the caps across each section follow the resistor ratio, so the taps follow vout without the resistors' own delay
xdiv_r1 vout tap_pre vss sky130_fd_pr__res_high_po w=0.35 l=3870  $ 6 Mohm string, 0.55 uA at 3.3 V
xdiv_r2 tap_pre tap_ov vss sky130_fd_pr__res_high_po w=0.35 l=390  $ sets pre_skip against ov
xdiv_r3 tap_ov hyst_ov vss sky130_fd_pr__res_high_po w=0.35 l=1740  $ sets the ov trip
xdiv_hov hyst_ov hyst_pre vss sky130_fd_pr__res_high_po w=0.35 l=59  $ 0.1 V of ov hysteresis
xdiv_hpre hyst_pre vss vss sky130_fd_pr__res_high_po w=0.35 l=10  $ 10 mV of pre_skip hysteresis
xdiv_sov hyst_ov ov_n hyst_pre vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ shorts xdiv_hov until ov rises
xdiv_spre hyst_pre pre_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ shorts xdiv_hpre until pre_skip rises
xdiv_c1 vout tap_pre sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6  $ 224 fF, set with the resistor ends and the pre_skip filter on tap_pre
xdiv_c2 tap_pre tap_ov sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6  $ 1.1 pF, small xdiv_r2
xdiv_c3 tap_ov vss sky130_fd_pr__cap_mim_m3_1 w=8.46 l=8.46  $ 143 fF, set with the resistor ends and the ov filter on tap_ov

* input filters
xfilter_rov tap_ov ov_in vss sky130_fd_pr__res_high_po w=0.35 l=100  $ 100 k
xfilter_cov ov_in vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF plus the gate, about 6 ns
xfilter_rpre tap_pre pre_in vss sky130_fd_pr__res_high_po w=0.35 l=200  $ 200 k
xfilter_cpre pre_in vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 0.1 pF, about 20 ns

* ov comparator
* the level side is mirrored up and the tap side down, so no branch but the tail conducts while vout is below the trip
xov_tail ov_tail bias_p vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ an eighth of the feed while pre_skip is low
xov_boost ov_boost bias_p vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ adds the feed once pre_skip is high, for speed near the trip
xov_switch ov_tail pre_n ov_boost vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low drop in series with xov_boost
xov_in ov_down ov_in ov_tail ov_tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ own well
xov_ref ov_up level_f ov_tail ov_tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to xov_in
xov_down_d ov_down ov_down vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ short, fast mirror
xov_down_m ov_detect ov_down vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ gain of 6
xov_up_d ov_up ov_up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xov_down_d
xov_up_m ov_up_c ov_up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as xov_down_m
xov_enable ov_pmirror level_f ov_up_c vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ off until the level is up, so no false high while vout ramps
xov_pd ov_pmirror ov_pmirror vout vout sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1:1 mirror
xov_pm ov_detect ov_pmirror vout vout sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as xov_pd
xov_hold ov_detect vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ 8 fF, holds ov_detect low while the tail is still off

* ov buffer
xov_n1 ov_n ov_detect vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong against xov_p1
xov_p1 ov_n ov_detect vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak, trips low so ov_detect swings less
xov_n_hold ov_n vout sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ 8 fF, holds ov_n at vout while vout ramps
xov_n2 ov ov_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives about 50 fF of logic inputs
xov_p2 ov ov_n vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2:1 for a mid-rail trip

* pre_skip comparator
xpre_tail pre_tail bias_p vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ an eighth of the feed
xpre_in pre_down pre_in pre_tail pre_tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ own well
xpre_ref pre_up level_f pre_tail pre_tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to xpre_in
xpre_down_d pre_down pre_down vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ l=2 mirror
xpre_down_m pre_detect pre_down vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gain of 2
xpre_up_d pre_up pre_up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xpre_down_d
xpre_up_m pre_up_c pre_up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xpre_down_m
xpre_enable pre_pmirror level_f pre_up_c vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ off until the level is up
xpre_pd pre_pmirror pre_pmirror vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:1 mirror
xpre_pm pre_detect pre_pmirror vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xpre_pd
xpre_hold pre_detect vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ holds pre_detect low while the tail is still off

* pre_skip buffer
xpre_n1 pre_n pre_detect vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, light load on pre_detect
xpre_p1 pre_n pre_detect vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42  $ 2:1 for a mid-rail trip
xpre_n_hold pre_n vout sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ 8 fF, holds pre_n at vout while vout ramps
xpre_n2 pre_skip pre_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives about 50 fF of logic inputs
xpre_p2 pre_skip pre_n vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2:1 for a mid-rail trip

* hold-off until pgood
* at low vout the level sits near one vbe, under the taps, so both detectors are cleared until pgood rises
xclear_n enable_n pgood vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, one more load on pgood
xclear_p enable_n pgood vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xclear_hold enable_n vout sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ 8 fF, holds enable_n at vout while vout ramps
xclear_ov ov_detect enable_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ outweighs xov_pm at low vout
xclear_pre pre_detect enable_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ outweighs xpre_pm at low vout

* ov and pre_skip wire estimates
cw_level level_f vss 5f
cw_tap_ov tap_ov vss 5f
cw_tap_pre tap_pre vss 5f
cw_ov_in ov_in vss 3f
cw_ov_detect ov_detect vss 3f
cw_pre_detect pre_detect vss 3f
cw_ov ov vss 5f
cw_pre_skip pre_skip vss 5f

* pgood wire estimates
cw1 sense vss 5f
cw2 tap vss 5f
cw3 hyst vss 3f
cw4 detect vss 3f
cw5 pgood vss 5f
.ends
