bandgap testbench: supply ramp, settling, flag, step and ripple on vout

.param tramp=10u
.param tend={1u+tramp}

* supply ramp, then a 50 mV step and 60 mV peak-to-peak ripple at 6.78 MHz
vramp ramp 0 pwl(0 0 1u 0 {tend} {vdd})
vstep ramp stepped pwl(0 0 {tend+30u} 0 {tend+30.01u} 50m {tend+40u} 50m {tend+40.01u} 0)
vripple stepped rippled sin(0 30m 6.78meg {tend+50u})
rsource rippled vout 10

* bias block emulation, fed from its own supply so the bandgap current reads alone
vbias bias_supply 0 {vdd}
ibias bias_supply ibias 1u
xbiasref ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut vout ibias vref ref_ok 0 bandgap

* vref load of 100 fF and the skip comparator input, biased at about 2.5 uA from its own supply
cload vref 0 100f
xload_in load_drain vref load_tail load_tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16
vload_supply load_supply 0 {vdd}
rload load_supply load_tail 500k
vload load_drain 0 0.5

* ref_ok drives one logic gate
xgate_n gate_out ref_ok 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate_p gate_out ref_ok vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
* fast ramp with step and ripple
tran 2n 71u 0 5n
let okrel = v(ref_ok)/(v(vout)+0.5)
let isup = -i(vramp)
meas tran vref_fin avg v(vref) from=36u to=41u
meas tran isup_avg avg isup from=36u to=41u
meas tran t_vout25 when v(vout)=2.5 rise=1
meas tran vref_2v2 find v(vref) when v(vout)=2.2 rise=1
let vref_err = abs(v(vref)/vref_fin - 1)
meas tran t_settle when vref_err=0.01 fall=last from=0 to=40u
meas tran t_ok when okrel=0.5 rise=1
meas tran vref_at_ok find v(vref) at=t_ok
let t_early = t_ok - 0.2u
meas tran ok_early max v(ref_ok) from=0 to=$&t_early
meas tran vref_step_max max v(vref) from=41u to=61u
meas tran vref_step_min min v(vref) from=41u to=61u
meas tran ok_step_min min v(ref_ok) from=41u to=71u
meas tran vout_rip_max max v(vout) from=66u to=71u
meas tran vout_rip_min min v(vout) from=66u to=71u
meas tran vref_rip_max max v(vref) from=66u to=71u
meas tran vref_rip_min min v(vref) from=66u to=71u
meas tran vref_rip_avg avg v(vref) from=66u to=71u
meas tran threshold_fin avg v(xdut.tap_b) from=36u to=41u
meas tran sense_fin avg v(xdut.emit_a) from=36u to=41u

let vref_final = vref_fin
let vref_at_2v2 = vref_2v2
let settle_us = (t_settle - t_vout25)*1e6
let ref_ok_us = t_ok*1e6
let ref_ok_after_settle_us = (t_ok - t_settle)*1e6
let vref_at_ok_pct = 100*vref_at_ok/vref_fin
let ref_ok_early_max_v = ok_early
let supply_ua = isup_avg*1e6
let vref_step_mv = 1000*max(abs(vref_step_max - vref_fin), abs(vref_step_min - vref_fin))
let ref_ok_min_step_v = ok_step_min
let vout_ripple_mv = 1000*(vout_rip_max - vout_rip_min)
let vref_ripple_mv = 1000*(vref_rip_max - vref_rip_min)
let psrr_6m78_db = 20*log10(vref_ripple_mv/vout_ripple_mv)
let vref_ripple_shift_mv = 1000*(vref_rip_avg - vref_fin)
let ref_ok_threshold_mv = 1000*(threshold_fin - sense_fin)
echo "vref_final = $&vref_final"
echo "vref_at_2v2 = $&vref_at_2v2"
echo "settle_us = $&settle_us"
echo "ref_ok_us = $&ref_ok_us"
echo "ref_ok_after_settle_us = $&ref_ok_after_settle_us"
echo "vref_at_ok_pct = $&vref_at_ok_pct"
echo "ref_ok_early_max_v = $&ref_ok_early_max_v"
echo "supply_ua = $&supply_ua"
echo "vref_step_mv = $&vref_step_mv"
echo "ref_ok_min_step_v = $&ref_ok_min_step_v"
echo "vout_ripple_mv = $&vout_ripple_mv"
echo "vref_ripple_mv = $&vref_ripple_mv"
echo "psrr_6m78_db = $&psrr_6m78_db"
echo "vref_ripple_shift_mv = $&vref_ripple_shift_mv"
echo "ref_ok_threshold_mv = $&ref_ok_threshold_mv"

* slow ramp, 1 ms
alterparam tramp=1m
reset
tran 20n 1.031m 0 50n
let okrel = v(ref_ok)/(v(vout)+0.5)
meas tran vref_fin_s avg v(vref) from=1.026m to=1.031m
meas tran vref_2v2_s find v(vref) when v(vout)=2.2 rise=1
meas tran t_vout25_s when v(vout)=2.5 rise=1
let vref_err = abs(v(vref)/vref_fin_s - 1)
meas tran t_settle_s when vref_err=0.01 fall=last from=0 to=1.03m
meas tran vout_1pct_s find v(vout) at=t_settle_s
meas tran t_ok_s when okrel=0.5 rise=1
meas tran vref_at_ok_s find v(vref) at=t_ok_s
meas tran vout_at_ok_s find v(vout) at=t_ok_s
let t_early_s = t_ok_s - 1u
meas tran ok_early_s max v(ref_ok) from=0 to=$&t_early_s

let vref_final_slow = vref_fin_s
let vref_at_2v2_slow = vref_2v2_s
let vout_min_1pct_slow = vout_1pct_s
* zero when vref is already within 1 % before vout reaches 2.5 V
let settle_us_slow = (t_settle_s - t_vout25_s)*1e6
if settle_us_slow < 0
  let settle_us_slow = 0
end
let ref_ok_us_slow = t_ok_s*1e6
let vout_at_ok_slow = vout_at_ok_s
let vref_at_ok_pct_slow = 100*vref_at_ok_s/vref_fin_s
let ref_ok_early_max_v_slow = ok_early_s
echo "vref_final_slow = $&vref_final_slow"
echo "vref_at_2v2_slow = $&vref_at_2v2_slow"
echo "vout_min_1pct_slow = $&vout_min_1pct_slow"
echo "settle_us_slow = $&settle_us_slow"
echo "ref_ok_us_slow = $&ref_ok_us_slow"
echo "vout_at_ok_slow = $&vout_at_ok_slow"
echo "vref_at_ok_pct_slow = $&vref_at_ok_pct_slow"
echo "ref_ok_early_max_v_slow = $&ref_ok_early_max_v_slow"
.endc

.end
