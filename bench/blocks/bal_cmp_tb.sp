bal_cmp testbench

.param lo_th=-0.06 lo_rel=-0.05 hi_th=0.06 hi_rel=0.05 ring=0
.csparam half={vdd/2}

* bias reference
ibref 0 ibias dc 1u
xmbias ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* die rings after each switch edge, about 1 GHz and 300 mV on both rails
vsup supply 0 {vdd}
vsupring1 supply supring1 sin(0 {0.3*ring} 1.1g 7.5u 3e7)
vsupring2 supring1 supring2 sin(0 {0.3*ring} 1.1g 8.5u 3e7)
vsupring3 supring2 supring3 sin(0 {0.3*ring} 1.1g 9.7u 3e7)
vsupring4 supring3 supring4 sin(0 {0.3*ring} 1.1g 10.7u 3e7)
rsup supring4 vout 1

* vmid is vout/2 plus an offset, through 100 ohm
* steps 10 mV past the trip points (delays), levels 15 mV from them under ringing, then a slow ramp (trip points)
voffset offset 0 pwl(0 0 1u 0 1.001u {lo_th+0.01} 2u {lo_th+0.01} 2.001u {lo_th-0.01}
+ 3u {lo_th-0.01} 3.001u {lo_rel+0.01} 4u {lo_rel+0.01} 4.001u {hi_th-0.01} 5u {hi_th-0.01}
+ 5.001u {hi_th+0.01} 6u {hi_th+0.01} 6.001u {hi_rel-0.01} 7u {hi_rel-0.01}
+ 7.001u {lo_th+0.015} 8u {lo_th+0.015} 8.001u {hi_th-0.015} 9u {hi_th-0.015}
+ 9.001u {lo_th-0.02} 9.5u {lo_th-0.02} 9.501u {lo_rel-0.015} 10u {lo_rel-0.015}
+ 10.001u {hi_th+0.02} 10.5u {hi_th+0.02} 10.501u {hi_rel+0.015} 11u {hi_rel+0.015}
+ 11.001u 0 12u 0 32u -0.09 52u 0 72u 0.09 92u 0)
vmidsrc vmid_src offset dc {vdd/2}
vmidring1 vmid_src midring1 sin(0 {0.3*ring} 1g 7.5u 3e7)
vmidring2 midring1 midring2 sin(0 {0.3*ring} 1g 8.5u 3e7)
vmidring3 midring2 midring3 sin(0 {0.3*ring} 1g 9.7u 3e7)
vmidring4 midring3 midring4 sin(0 {0.3*ring} 1g 10.7u 3e7)
rmid midring4 vmid 100

xdut vout vmid mid_lo mid_hi ibias 0 bal_cmp

* logic load, one nor input each
xloadlo mid_lo 0 load_lo vout 0 gate_nor2
xloadhi mid_hi 0 load_hi vout 0 gate_nor2

.control
save v(vout) v(vmid) v(offset) v(mid_lo) v(mid_hi) v(xdut.vmid_f) i(vsup)

* trip points on the slow ramp, current in each state
tran 5n 92u 0 5n
meas tran lo_th_m find v(offset) when v(mid_lo)=$&half rise=1 td=12u
meas tran lo_rel_m find v(offset) when v(mid_lo)=$&half fall=1 td=12u
meas tran hi_th_m find v(offset) when v(mid_hi)=$&half rise=1 td=12u
meas tran hi_rel_m find v(offset) when v(mid_hi)=$&half fall=1 td=12u
meas tran i_balanced avg i(vsup) from=0.2u to=0.9u
meas tran i_low avg i(vsup) from=31u to=33u
meas tran i_high avg i(vsup) from=71u to=73u
let hyst_lo = lo_rel_m - lo_th_m
let hyst_hi = hi_th_m - hi_rel_m
let idd_balanced = -i_balanced
let idd_low = -i_low
let idd_high = -i_high
set lo_th_v = "$&lo_th_m"
set lo_rel_v = "$&lo_rel_m"
set hi_th_v = "$&hi_th_m"
set hi_rel_v = "$&hi_rel_m"
set hyst_lo_v = "$&hyst_lo"
set hyst_hi_v = "$&hyst_hi"
set idd_bal_v = "$&idd_balanced"
set idd_lo_v = "$&idd_low"
set idd_hi_v = "$&idd_high"

* delays and ringing around the measured trip points
alterparam lo_th = $lo_th_v
alterparam lo_rel = $lo_rel_v
alterparam hi_th = $hi_th_v
alterparam hi_rel = $hi_rel_v
alterparam ring = 1
reset
tran 0.1n 11.5u 0 0.1n
meas tran delay_lo_rise trig at=2.0005u targ v(mid_lo) val=$&half rise=1 td=2u
meas tran delay_lo_fall trig at=3.0005u targ v(mid_lo) val=$&half fall=1 td=3u
meas tran delay_hi_rise trig at=5.0005u targ v(mid_hi) val=$&half rise=1 td=5u
meas tran delay_hi_fall trig at=6.0005u targ v(mid_hi) val=$&half fall=1 td=6u

* each flag must hold through its ringing window
meas tran lo_inside max v(mid_lo) from=7.5u to=8u
meas tran hi_inside max v(mid_hi) from=8.5u to=9u
meas tran lo_held min v(mid_lo) from=9.7u to=10u
meas tran hi_held min v(mid_hi) from=10.7u to=11u
meas tran hi_during_lo max v(mid_hi) from=7u to=8u
meas tran lo_during_hi max v(mid_lo) from=8u to=9u
let ring_flips = (lo_inside gt half) + (hi_inside gt half) + (lo_held lt half) + (hi_held lt half) + (hi_during_lo gt half) + (lo_during_hi gt half)
meas tran filtered_max max v(xdut.vmid_f) from=7.5u to=7.6u
meas tran filtered_min min v(xdut.vmid_f) from=7.5u to=7.6u
meas tran source_max max v(vmid) from=7.5u to=7.6u
meas tran source_min min v(vmid) from=7.5u to=7.6u
let ring_pp_vmid = source_max - source_min
let ring_pp_filtered = filtered_max - filtered_min

echo "threshold_lo = $lo_th_v"
echo "release_lo = $lo_rel_v"
echo "threshold_hi = $hi_th_v"
echo "release_hi = $hi_rel_v"
echo "hysteresis_lo = $hyst_lo_v"
echo "hysteresis_hi = $hyst_hi_v"
echo "delay_lo_rise = $&delay_lo_rise"
echo "delay_lo_fall = $&delay_lo_fall"
echo "delay_hi_rise = $&delay_hi_rise"
echo "delay_hi_fall = $&delay_hi_fall"
echo "idd_balanced = $idd_bal_v"
echo "idd_mid_lo = $idd_lo_v"
echo "idd_mid_hi = $idd_hi_v"
echo "ring_pp_vmid = $&ring_pp_vmid"
echo "ring_pp_filtered = $&ring_pp_filtered"
echo "ring_flips = $&ring_flips"
.endc

.end
