.subckt bandgap vout ibias vref ref_ok vss
* ibias is left open because the core, its start-up and the flag are all biased from the core mirror

* core mirror
xmpd pgate pgate vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit cell, 0.93 uA at tt 27 C
xmp1 vcore pgate vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 units, 4.6 uA per core branch
xmp2 top_b pgate vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to xmp1
xmp3 detect_top pgate vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one unit, detector current I/5
xmp4 amp_tail pgate vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one unit, amplifier tail equals the diode current
xmp5 cmp_tail pgate vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ quarter unit, slow flag comparator

* core branches
xra vcore emit_a vss sky130_fd_pr__res_high_po w=0.35 l=102.05  $ 104.4 k, sets the PTAT share of VREF
xq1 vss vss emit_a sky130_fd_pr__pnp_05v5_W3p40L3p40
xrb top_b sense_b vss sky130_fd_pr__res_high_po w=0.35 l=102.05  $ copy of xra, keeps xmp1 and xmp2 at equal drain voltage
xr1 sense_b emit_b vss sky130_fd_pr__res_high_po w=0.35 l=10.65  $ 10.9 k, delta Vbe over 4.6 uA
xq2 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8  $ area ratio 8

* output filter
* the large capacitor sits behind xrf and not on vcore, so both amplifier inputs charge alike at start-up
xrf vcore vref vss sky130_fd_pr__res_high_po w=0.35 l=146.63  $ 150 k, 0.3 us with xca
xca vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF, about -35 dB at 6.78 MHz

* amplifier
xma1 amp_diode emit_a amp_tail amp_tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ own well, weak inversion for a low input level
xma2 amp_out sense_b amp_tail amp_tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matched to xma1
xma3 amp_diode amp_diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ l=4 mirror load against offset
xma4 amp_out amp_diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xma3
xma5 pgate amp_out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice xma3 at twice its current, no systematic offset
xcx amp_out vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF, 1.1 MHz crossover and 75 degrees
cw1 pgate vss 5f  $ wire estimate
cw2 amp_out vss 3f  $ wire estimate

* start-up
* kick stays high while vcore is below an nfet threshold, pulls pgate down gently and holds the flag low
xms1 kick vcore vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, 0.43 uA once running at 3.3 V
xms2 kick vcore vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wins over xms1 at 1.2 V in every corner
xms3 pgate kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ limited kick, below the final diode current
xms4 cmp_out kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, only kicks the start-up
* extra amplifier tail until the flag rises, because after the kick the amplifier alone slews too slowly at low current
xms5 boost_mid ref_ok vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ two in series keep the boost offset under 0.6 %
xms6 amp_tail ref_ok boost_mid vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ long, a weak extra bias until ref_ok
cw3 kick vss 2f  $ wire estimate

* detector branch
* the comparison is made at emitter level to keep mirror errors small against the 95 mV window
xrt detect_top detect vss sky130_fd_pr__res_high_po w=0.35 l=782.01  $ 800 k, keeps this branch starving before the core as vout falls
xrq detect detect_hyst vss sky130_fd_pr__res_high_po w=0.35 l=111.44  $ 114 k, trips at about 93 % of the final core current
xrh detect_hyst emit_d vss sky130_fd_pr__res_high_po w=0.35 l=3.91  $ 4 k, hysteresis of about 1.5 % of VREF
xmh detect_hyst ok_n emit_d vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ short across xrh while the flag is low
xqd vss vss emit_d sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8  $ ratio 40 against xq1 with the 1:5 current
cw4 detect vss 5f  $ wire estimate
cw5 emit_a vss 5f  $ wire estimate

* flag comparator
xmc1 cmp_out emit_a cmp_tail cmp_tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ own well
xmc2 cmp_diode detect cmp_tail cmp_tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matched to xmc1
xmc3 cmp_diode cmp_diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ l=4 mirror load against offset
xmc4 cmp_out cmp_diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xmc3
xcc cmp_out vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 0.29 pF, delays the flag about 3 us so start-up current bursts do not reach it
xmx ok_n cmp_out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small output inverter
xmy ok_n pgate vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.19 uA pull-up, off with the core
xcb ok_n vout sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ holds ok_n at vout during the supply ramp
xmi1 ref_ok ok_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ outweighs xmi2 leakage while vout is below a threshold
xmi2 ref_ok ok_n vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ narrow, ample for one gate load
xcr ref_ok vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ holds ref_ok low before the inverter has supply
.ends
