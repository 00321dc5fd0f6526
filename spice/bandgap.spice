.subckt bandgap vout ibias vref ref_ok vss

* bias from ibias
xnb pbias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the 1 uA reference
xpb pbias pbias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 uA diode
xpt amp_tail pbias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 1.5 uA amplifier tail
xpc cmp_tail pbias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 0.5 uA flag comparator tail

* core
xra core emit_a vss sky130_fd_pr__res_high_po w=0.35 l=134.4  $ 137.5 k, a quarter of rb
xq1 vss vss emit_a sky130_fd_pr__pnp_05v5_W3p40L3p40
xrb core tap_b vss sky130_fd_pr__res_high_po w=0.35 l=524.3  $ equal drop to xra at a quarter of its current
xrt tap_b sense_b vss sky130_fd_pr__res_high_po w=0.35 l=13.44  $ 2.5 % of rb, the flag threshold
xr2 sense_b emit_b vss sky130_fd_pr__res_high_po w=0.35 l=123.1  $ delta Vbe over 0.94 uA, flat VREF over temperature
xq2 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40 m=24  $ area ratio 24, 5 by 5 array around xq1
xcf core sense_b sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ feed-forward across rb against the input pair load

* amplifier
xma1 amp_diode emit_a amp_tail amp_tail sky130_fd_pr__pfet_g5v0d10v5 w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ 600 um2 against offset, own well
xma2 amp_out sense_b amp_tail amp_tail sky130_fd_pr__pfet_g5v0d10v5 w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ matched to xma1
xma3 amp_diode amp_diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ long load, low gm against offset
xma4 amp_out amp_diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ matched to xma3
xcc amp_out vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ 1 pF dominant pole, 0.7 to 1.2 MHz crossover
cw1 amp_out vss 5f  $ wire estimate

* output stage
* xmd and xmo sit inside the loop, so their ratio and mismatch never reach VREF
xma5 drive amp_out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8.3 l=20 ad=2.41 as=2.41 pd=16.88 ps=16.88  $ same density as xma3, no systematic offset
xmd drive drive vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low impedance drive node
xmo core drive vout vout sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ four times xmd, feeds both core branches
xcd drive vout sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ holds the drive to vout at high frequency
cw2 drive vss 5f  $ wire estimate
cw3 core vss 10f  $ wire estimate

* divider and output filter
* the core is flat over temperature at about 1.234 V, so VREF is scaled down to 1.2 V
xrh core scaled vss sky130_fd_pr__res_high_po w=0.35 l=63  $ 2.6 % of the divider
xrl scaled vss vss sky130_fd_pr__res_high_po w=0.35 l=2346  $ 0.5 uA divider
xrf scaled vref vss sky130_fd_pr__res_high_po w=0.35 l=195.5  $ 200 k
xcv vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF, 0.4 us with xrf

* start-up
* kick stays high while core is below an nfet threshold, pulls drive down gently and holds the flag low
xms1 kick core vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up
xms2 kick core vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wins over xms1 at 1.2 V in every corner
xms3 drive kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ limited kick
xms4 cmp_out kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ holds the flag low during the kick
cw4 kick vss 2f  $ wire estimate

* output stage check
* on a slow supply ramp the core can sit a few percent low while xmo runs out of headroom, which
* the flag comparator cannot see, so the flag also waits until amp_out is back near amp_diode
xmg drive_ok amp_out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=20 ad=0.36 as=0.36 pd=3.08 ps=3.08  $ a quarter of xma3, 0.19 uA in regulation
xmk drive_ok pbias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 0.38 uA, twice the xmg current in regulation
cw5 drive_ok vss 2f  $ wire estimate

* flag comparator
* tap_b sits 2.5 % of the rb drop above sense_b, so the flag rises once the amplifier error is below that
xmc1 cmp_out emit_a cmp_tail cmp_tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 200 um2 against offset, own well
xmc2 cmp_diode tap_b cmp_tail cmp_tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matched to xmc1
xmc3 cmp_diode cmp_diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long load
xmc4 cmp_out cmp_diode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to xmc3
xccmp cmp_out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF flag delay
xmx ok_n cmp_out ok_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small inverter
xmz ok_mid drive_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ in series with xmx
xmy ok_n pbias vout vout sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.12 uA pull-up
xcb ok_n vout sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ holds ok_n at vout during the supply ramp
xmi1 ref_ok ok_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ outweighs xmi2 leakage while vout is low
xmi2 ref_ok ok_n vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ narrow, ample for one gate load
xcr ref_ok vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ holds ref_ok low before the inverter has supply
.ends
