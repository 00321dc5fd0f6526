bias testbench: reference and supply current over a slow ramp, start-up on 10 us and 1 ms ramps

* slow ramp at 24 mV/us with holds at 3.3 V and 4.8 V
xdut vout ibias 0 bias
vramp ramp 0 pwl(0 0 137.5u 3.3 157.5u 3.3 220u 4.8 240u 4.8)
rramp ramp vout 10
xcopy copy ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcopy copy 0 1.5

* start-up on a 10 us ramp
xfast vout_fast ibias_fast 0 bias
vfast ramp_fast 0 pwl(0 0 10u {vdd})
rfast ramp_fast vout_fast 10
xcopy_fast copy_fast ibias_fast 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcopy_fast copy_fast 0 1.5

* start-up on a 1 ms ramp
xslow vout_slow ibias_slow 0 bias
vslow ramp_slow 0 pwl(0 0 1m {vdd})
rslow ramp_slow vout_slow 10
xcopy_slow copy_slow ibias_slow 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcopy_slow copy_slow 0 1.5

.control
save v(vout) v(vout_fast) v(vout_slow) i(vramp) i(vcopy) i(vcopy_fast) i(vcopy_slow)
save @m.xdut.xs1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xs3.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 20n 1.03m 0 50n

* reference current over the slow ramp
let iref = -i(vcopy)
meas tran t_2v0 when v(vout)=2.0 rise=1
meas tran t_3v3 when v(vout)=3.3 rise=1
meas tran iref_3v3 find iref at=t_3v3
let iref_error = abs(iref/iref_3v3 - 1)
meas tran t_within when iref_error=0.1 fall=last from=0 to=t_3v3
meas tran vout_within find v(vout) at=t_within
meas tran iref_max max iref from=t_2v0 to=220u
meas tran iref_min min iref from=t_2v0 to=220u
meas tran error_max max iref_error from=t_2v0 to=220u

* supply current, start-up injection into the core and the start-up pull-up to vss, at the end of each hold
let isupply = -i(vramp)
let istart = abs(@m.xdut.xs3.msky130_fd_pr__nfet_g5v0d10v5[id])
let ipull = abs(@m.xdut.xs1.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran isupply_3v3 find isupply at=157u
meas tran isupply_4v8 find isupply at=239u
meas tran istart_3v3 find istart at=157u
meas tran istart_4v8 find istart at=239u
meas tran ipull_3v3 find ipull at=157u
meas tran ipull_4v8 find ipull at=239u

* settling to 1 % counted from vout passing 2.5 V
let iref_fast = -i(vcopy_fast)
meas tran iref_fast_end avg iref_fast from=25u to=30u
meas tran t_fast_2v5 when v(vout_fast)=2.5 rise=1
let fast_error = abs(iref_fast/iref_fast_end - 1)
meas tran t_fast_settle when fast_error=0.01 fall=last from=0 to=30u
let iref_slow = -i(vcopy_slow)
meas tran iref_slow_end avg iref_slow from=1.02m to=1.03m
meas tran t_slow_2v5 when v(vout_slow)=2.5 rise=1
let slow_error = abs(iref_slow/iref_slow_end - 1)
meas tran t_slow_settle when slow_error=0.01 fall=last from=0 to=1.02m

let iref_ua = iref_3v3*1e6
let vout_min_v = vout_within
let spread_pct = 100*(iref_max - iref_min)/iref_3v3
let error_max_pct = 100*error_max
let supply_3v3_ua = isupply_3v3*1e6
let supply_4v8_ua = isupply_4v8*1e6
let startup_3v3_na = istart_3v3*1e9
let startup_4v8_na = istart_4v8*1e9
let pullup_3v3_na = ipull_3v3*1e9
let pullup_4v8_na = ipull_4v8*1e9
* zero when the reference is already within 1 % before vout reaches 2.5 V
let settle_10us_us = (t_fast_settle - t_fast_2v5)*1e6
if settle_10us_us < 0
  let settle_10us_us = 0
end
let settle_1ms_us = (t_slow_settle - t_slow_2v5)*1e6
if settle_1ms_us < 0
  let settle_1ms_us = 0
end
echo "iref_ua = $&iref_ua"
echo "vout_min_v = $&vout_min_v"
echo "spread_pct = $&spread_pct"
echo "pullup_3v3_na = $&pullup_3v3_na"
echo "pullup_4v8_na = $&pullup_4v8_na"
echo "error_max_pct = $&error_max_pct"
echo "supply_3v3_ua = $&supply_3v3_ua"
echo "supply_4v8_ua = $&supply_4v8_ua"
echo "startup_3v3_na = $&startup_3v3_na"
echo "startup_4v8_na = $&startup_4v8_na"
echo "settle_10us_us = $&settle_10us_us"
echo "settle_1ms_us = $&settle_1ms_us"
.endc
.end
