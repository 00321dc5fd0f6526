ov and pre_skip testbench: trip levels, delay, ringing immunity, supply current and power-up

.param step_top=4.3

* triangle at 4 mV/us through both trips, after a 10 us ramp from 0 V
xtri vout pgood ov pre_skip 0 startup
vtri supply 0 pwl(0 0 10u 3.3 15u 3.3 340u 4.6 740u 3.0)
rtri supply vout 10

* step from 4.0 V to the trip plus 100 mV with a 1 ns edge
xstep vout_step pgood_step ov_step pre_skip_step 0 startup
vstep supply_step 0 pwl(0 0 10u 4.0 20u 4.0 20.001u {step_top} 22u {step_top} 22.001u 4.0)
rstep supply_step vout_step 10

* 0.3 V of 1 GHz ringing on 3.9 V, decaying in 10 ns and repeating every 74 ns, from 40 us to 45 us
xring vout_ring pgood_ring ov_ring pre_skip_ring 0 startup
vring supply_ring 0 pwl(0 0 10u 3.9)
bring supply_ring rung v = (time > 40u && time < 45u) ? 0.3*exp(-(time - 74n*floor(time/74n))/3.3n)*sin(6.2832e9*(time - 74n*floor(time/74n))) : 0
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

meas tran ov_false_max_v max v(ov_ring) from=40u to=46u
meas tran pre_skip_ring_max_v max v(pre_skip_ring) from=40u to=46u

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

* delay at 100 mV above the measured trip
let step_level = ov_rise_v + 0.1
set step_v = "$&step_level"
alterparam step_top = $step_v
reset
tran 0.1n 20.2u 0 0.5n
let ov_step_mid = v(ov_step) - 0.5*v(vout_step)
let step_mid = 0.5*(4.0 + $step_v)
meas tran t_step when v(vout_step)=$&step_mid rise=1 td=19u
meas tran t_ov_step when ov_step_mid=0 rise=1 td=19u
meas tran step_top_v find v(vout_step) at=20.15u
let ov_delay_ns = (t_ov_step - t_step)*1e9
echo "ov_delay_ns = $&ov_delay_ns"
.endc
.end
