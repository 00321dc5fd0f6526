bias_start: bias and reference start-up on a supply ramp
.param tramp=10e-6
xbias vout ibias 0 bias
xref vout ibias vref ref_ok 0 bandgap
vramp vramp_src 0 pwl(0 0 {tramp} {vdd})
rramp vramp_src vout 10
cvref vref 0 100f

.save v(vout) v(vref) v(ref_ok)
.tran {tramp/2000} {tramp+20u} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vout) v(vref) v(ref_ok)
rusage everything
.endc
.end
