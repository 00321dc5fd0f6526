ov and pre_skip testbench: trip levels, delay, ringing immunity, supply current and power-up

.param step_top=4.3 ring_start=2m

* triangle at 4 mV/us through both trips, after a 10 us ramp from 0 V
xtri vout pgood ov pre_skip 0 startup
vtri supply 0 pwl(0 0 10u 3.3 15u 3.3 340u 4.6 740u 3.0)
rtri supply vout 10

* step from 4.0 V to the trip plus 100 mV with a 1 ns edge
xstep vout_step pgood_step ov_step pre_skip_step 0 startup
vstep supply_step 0 pwl(0 0 10u 4.0 20u 4.0 20.001u {step_top} 22u {step_top} 22.001u 4.0)
rstep supply_step vout_step 10

* 0.3 V of 1 GHz ringing on 3.9 V, decaying in 10 ns and repeating every 74 ns, in the second run only
xring vout_ring pgood_ring ov_ring pre_skip_ring 0 startup
vring supply_ring 0 pwl(0 0 10u 3.9)
vring_burst rung supply_ring pwl(
+ 0.0n 0.0000 0.1n 0.1912 0.2n 0.3000 0.3n 0.2911 0.4n 0.1745 0.5n 0.0000 0.6n -0.1642 0.7n -0.2579
+ 0.8n -0.2502 0.9n -0.1499 1.0n -0.0000 1.1n 0.1411 1.2n 0.2216 1.3n 0.2150 1.4n 0.1289 1.5n -0.0000
+ 1.6n -0.1213 1.7n -0.1905 1.8n -0.1848 1.9n -0.1107 2.0n 0.0000 2.1n 0.1042 2.2n 0.1637 2.3n 0.1588
+ 2.4n 0.0952 2.5n -0.0000 2.6n -0.0896 2.7n -0.1407 2.8n -0.1364 2.9n -0.0818 3.0n 0.0000
+ 3.1n 0.0770 3.2n 0.1209 3.3n 0.1173 3.4n 0.0703 3.5n -0.0000 3.6n -0.0661 3.7n -0.1039 3.8n -0.1008
+ 3.9n -0.0604 4.0n 0.0000 4.1n 0.0569 4.2n 0.0893 4.3n 0.0866 4.4n 0.0520 4.5n 0.0000 4.6n -0.0488
+ 4.7n -0.0768 4.8n -0.0744 4.9n -0.0446 5.0n -0.0000 5.1n 0.0420 5.2n 0.0659 5.3n 0.0640 5.4n 0.0383
+ 5.5n 0.0000 5.6n -0.0361 5.7n -0.0566 5.8n -0.0550 5.9n -0.0330 6.0n -0.0000 6.1n 0.0311
+ 6.2n 0.0487 6.3n 0.0473 6.4n 0.0284 6.5n 0.0000 6.6n -0.0267 6.7n -0.0419 6.8n -0.0406 6.9n -0.0244
+ 7.0n -0.0000 7.1n 0.0229 7.2n 0.0360 7.3n 0.0349 7.4n 0.0209 7.5n 0.0000 7.6n -0.0197 7.7n -0.0309
+ 7.8n -0.0299 7.9n -0.0180 8.0n -0.0000 8.1n 0.0169 8.2n 0.0266 8.3n 0.0258 8.4n 0.0154 8.5n 0.0000
+ 8.6n -0.0145 8.7n -0.0228 8.8n -0.0221 8.9n -0.0133 9.0n -0.0000 9.1n 0.0125 9.2n 0.0197
+ 9.3n 0.0190 9.4n 0.0114 9.5n 0.0000 9.6n -0.0107 9.7n -0.0169 9.8n -0.0163 9.9n -0.0098
+ 10.0n -0.0000 74.0n 0.0000) td={ring_start} r=0
rring rung vout_ring 10

* 1 ms ramp from 0 V
xslow vout_slow pgood_slow ov_slow pre_skip_slow 0 startup
vslow supply_slow 0 pwl(0 0 1m 3.3)
rslow supply_slow vout_slow 10

* one minimum 5 V inverter on every output
.subckt load in vdd
xn out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
xload_tri_pg pgood vout load
xload_tri_ov ov vout load
xload_tri_pre pre_skip vout load
xload_step_pg pgood_step vout_step load
xload_step_ov ov_step vout_step load
xload_step_pre pre_skip_step vout_step load
xload_ring_pg pgood_ring vout_ring load
xload_ring_ov ov_ring vout_ring load
xload_ring_pre pre_skip_ring vout_ring load
xload_slow_pg pgood_slow vout_slow load
xload_slow_ov ov_slow vout_slow load
xload_slow_pre pre_skip_slow vout_slow load

.control
save v(vout) v(ov) v(pre_skip) v(vout_ring) v(ov_ring) v(pre_skip_ring) v(vout_slow) v(ov_slow) v(pre_skip_slow) i(vslow) v(vout_step) v(ov_step)

* trips, ringing, power-up and supply current
tran 20n 1.03m 0 50n
let ov_mid = v(ov) - 0.5*v(vout)
let pre_mid = v(pre_skip) - 0.5*v(vout)
meas tran t_ov_rise when ov_mid=0 rise=1 td=15u
meas tran t_ov_fall when ov_mid=0 fall=1 td=340u
meas tran t_pre_rise when pre_mid=0 rise=1 td=15u
meas tran t_pre_fall when pre_mid=0 fall=1 td=340u
meas tran ov_rise_v find v(vout) at=t_ov_rise
meas tran ov_fall_v find v(vout) at=t_ov_fall
meas tran pre_skip_rise_v find v(vout) at=t_pre_rise
meas tran pre_skip_fall_v find v(vout) at=t_pre_fall


meas tran t_fast_3v0 when v(vout)=3.0 rise=1
meas tran ov_ramp_10us_max_v max v(ov) from=0 to=t_fast_3v0
meas tran pre_skip_ramp_10us_max_v max v(pre_skip) from=0 to=t_fast_3v0
meas tran t_fast_1v8 when v(vout)=1.8 rise=1
meas tran ov_10us_above_1v8_max_v max v(ov) from=t_fast_1v8 to=t_fast_3v0
meas tran pre_skip_10us_above_1v8_max_v max v(pre_skip) from=t_fast_1v8 to=t_fast_3v0
meas tran t_slow_3v0 when v(vout_slow)=3.0 rise=1
meas tran t_slow_1v8 when v(vout_slow)=1.8 rise=1
meas tran ov_1ms_above_1v8_max_v max v(ov_slow) from=t_slow_1v8 to=t_slow_3v0
meas tran pre_skip_1ms_above_1v8_max_v max v(pre_skip_slow) from=t_slow_1v8 to=t_slow_3v0
meas tran ov_ramp_1ms_max_v max v(ov_slow) from=0 to=t_slow_3v0
meas tran pre_skip_ramp_1ms_max_v max v(pre_skip_slow) from=0 to=t_slow_3v0

meas tran isupply avg i(vslow) from=1.01m to=1.03m
let supply_3v3_ua = -isupply*1e6
let ov_hyst_mv = 1000*(ov_rise_v - ov_fall_v)
let pre_skip_hyst_mv = 1000*(pre_skip_rise_v - pre_skip_fall_v)
echo "supply_3v3_ua = $&supply_3v3_ua"
echo "ov_hyst_mv = $&ov_hyst_mv"
echo "pre_skip_hyst_mv = $&pre_skip_hyst_mv"

* delay at 100 mV above the measured trip, and the ringing
let step_level = ov_rise_v + 0.1
set step_v = "$&step_level"
alterparam step_top = $step_v
alterparam ring_start = 17u
reset
tran 0.1n 20.2u 0 0.5n
let ov_step_mid = v(ov_step) - 0.5*v(vout_step)
let step_mid = 0.5*(4.0 + $step_v)
meas tran t_step when v(vout_step)=$&step_mid rise=1 td=19u
meas tran t_ov_step when ov_step_mid=0 rise=1 td=19u
meas tran step_top_v find v(vout_step) at=20.15u
let ov_delay_ns = (t_ov_step - t_step)*1e9
echo "ov_delay_ns = $&ov_delay_ns"
meas tran vout_ring_max_v max v(vout_ring) from=17u to=20.2u
meas tran ov_false_max_v max v(ov_ring) from=17u to=20.2u
.endc
.end
