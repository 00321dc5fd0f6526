startup detector thresholds on a slow vout triangle and a fast power-up

* slow triangle with a 20 us hold at 3.3 V
xslow vout pgood ov 0 startup
vslow supply 0 pwl(0 0 33u 3.3 53u 3.3 70u 5 120u 0)
rslow supply vout 10
cpgood pgood 0 20f
cov ov 0 20f

* fast power-up, held at 1.8 V below every pgood rising level, then on to 3.3 V
xfast vout_fast pgood_fast ov_fast 0 startup
vfast supply_fast 0 pwl(0 0 1u 1.8 6u 1.8 7u 3.3)
rfast supply_fast vout_fast 10
cpgood_fast pgood_fast 0 20f
cov_fast ov_fast 0 20f

.control
tran 20n 120u

let pgood_mid = v(pgood) - 0.5*v(vout)
let ov_mid = v(ov) - 0.5*v(vout)
meas tran t_pgood_rise when pgood_mid=0 rise=1 td=5u
meas tran t_pgood_fall when pgood_mid=0 fall=1 td=70u
meas tran t_ov_rise when ov_mid=0 rise=1 td=5u
meas tran t_ov_fall when ov_mid=0 fall=1 td=70u
meas tran pgood_rise find v(vout) at=t_pgood_rise
meas tran pgood_fall find v(vout) at=t_pgood_fall
meas tran ov_rise find v(vout) at=t_ov_rise
meas tran ov_fall find v(vout) at=t_ov_fall

* outputs while vout is still 0.2 V short of the rising thresholds
let t_pgood_quiet = t_pgood_rise - 2u
let t_ov_quiet = t_ov_rise - 2u
meas tran pgood_low_max max v(pgood) from=0 to=$&t_pgood_quiet
meas tran ov_low_max max v(ov) from=0 to=$&t_ov_quiet

let isupply = -i(vslow)
meas tran iq_3v3 avg isupply from=43u to=53u

meas tran fast_pgood_low_max max v(pgood_fast) from=0 to=6u
meas tran fast_ov_max max v(ov_fast) from=0 to=12u
meas tran fast_pgood_end find v(pgood_fast) at=12u
.endc
.end
