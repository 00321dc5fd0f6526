reg_threshold: output level at which the skip comparator trips, bias, reference and divider together

xbias vout ibias 0 bias
xref vout ibias vref ref_ok 0 bandgap
xskip vout vref skip_req ibias 0 skip_cmp
cwire_vref vref 0 100f
cwire_ibias ibias 0 300f

* settle at 3.2 V for ref_ok, then sweep through the trip at 20 mV/us both ways
vsupply supply 0 pwl(0 0 10u 3.2 30u 3.2 41u 3.42 52u 3.2)
rsupply supply vout 1
cvout vout 0 1n

.save v(vout) v(vref) v(ref_ok) v(skip_req)
.tran 10n 52u 0 10n
.control
run
meas tran vref_settled find v(vref) at=30u
meas tran ref_ok_settled find v(ref_ok) at=30u
meas tran t_rise when v(skip_req)=1.65 rise=1 from=30u
meas tran t_fall when v(skip_req)=1.65 fall=1 from=41u
meas tran vth_rise find v(vout) at=t_rise
meas tran vth_fall find v(vout) at=t_fall
let ref_ok_fraction = ref_ok_settled/3.2
echo "vref_settled = $&vref_settled"
echo "ref_ok_fraction = $&ref_ok_fraction"
echo "vth_rise = $&vth_rise"
echo "vth_fall = $&vth_fall"
rusage everything
.endc
.end
