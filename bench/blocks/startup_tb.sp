startup detector levels on a slow vout triangle and on power-up ramps from 0 V

* slow triangle at 10 mV/us, with a hold at 3.3 V
xslow vout pgood ov pre_skip 0 startup
vslow supply 0 pwl(0 0 330u 3.3 350u 3.3 520u 5 1020u 0)
rslow supply vout 10
xload pgood pgood_load vout 0 gate_inv
cov ov 0 20f

* 10 us power-up
xfast vout_fast pgood_fast ov_fast pre_skip_fast 0 startup
vfast supply_fast 0 pwl(0 0 10u 3.3)
rfast supply_fast vout_fast 10
xload_fast pgood_fast pgood_fast_load vout_fast 0 gate_inv
cov_fast ov_fast 0 20f

* 1 ms power-up
xramp vout_ramp pgood_ramp ov_ramp pre_skip_ramp 0 startup
vramp supply_ramp 0 pwl(0 0 1m 3.3)
rramp supply_ramp vout_ramp 10
xload_ramp pgood_ramp pgood_ramp_load vout_ramp 0 gate_inv
cov_ramp ov_ramp 0 20f

.control
save v(vout) v(pgood) v(ov) i(vslow) v(vout_fast) v(pgood_fast) v(vout_ramp) v(pgood_ramp)
+ @m.xslow.xp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xslow.xp4.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xslow.xp5.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xslow.xp8.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xslow.xp9.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xslow.xm7.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @r.xslow.xr2.rbody[i]
tran 50n 1020u

* levels on the slow triangle
let pgood_mid = v(pgood) - 0.5*v(vout)
let ov_mid = v(ov) - 0.5*v(vout)
meas tran t_pgood_rise when pgood_mid=0 rise=1 td=5u
meas tran t_pgood_fall when pgood_mid=0 fall=1 td=520u
meas tran t_ov_rise when ov_mid=0 rise=1 td=5u
meas tran t_ov_fall when ov_mid=0 fall=1 td=520u
meas tran pgood_rise_v find v(vout) at=t_pgood_rise
meas tran pgood_fall_v find v(vout) at=t_pgood_fall
meas tran ov_rise_v find v(vout) at=t_ov_rise
meas tran ov_fall_v find v(vout) at=t_ov_fall

* supply current at 3.3 V, pgood part and whole block
* every pgood device with a terminal on vout is summed, because the ov part shares the supply pin
let ipgood_t = @m.xslow.xp1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xslow.xp4.msky130_fd_pr__pfet_g5v0d10v5[id]
+ + @m.xslow.xp5.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xslow.xp8.msky130_fd_pr__pfet_g5v0d10v5[id]
+ + @m.xslow.xp9.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xslow.xm7.msky130_fd_pr__nfet_g5v0d10v5[id]
+ + abs(@r.xslow.xr2.rbody[i])
let isupply = -i(vslow)
meas tran pgood_iq_3v3 avg ipgood_t from=340u to=350u
meas tran iq_3v3 avg isupply from=340u to=350u

* power-up ramps, pgood while vout is under 1.5 V and the level where it rises
let fast_mid = v(pgood_fast) - 0.5*v(vout_fast)
let ramp_mid = v(pgood_ramp) - 0.5*v(vout_ramp)
meas tran t_fast_1v5 when v(vout_fast)=1.5 rise=1
meas tran t_ramp_1v5 when v(vout_ramp)=1.5 rise=1
meas tran fast_pgood_low_max max v(pgood_fast) from=0 to=$&t_fast_1v5
meas tran ramp_pgood_low_max max v(pgood_ramp) from=0 to=$&t_ramp_1v5
meas tran t_fast_rise when fast_mid=0 rise=1 td=0.2u
meas tran t_ramp_rise when ramp_mid=0 rise=1 td=20u
meas tran fast_pgood_rise_v find v(vout_fast) at=t_fast_rise
meas tran ramp_pgood_rise_v find v(vout_ramp) at=t_ramp_rise
meas tran fast_pgood_end find v(pgood_fast) at=20u
.endc
.end
