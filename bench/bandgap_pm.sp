bandgap_pm: reference loop gain at the operating point

xbias vout ibias 0 bias
xref vout ibias vref ref_ok 0 bandgap
xskip vout vref skip_req ibias 0 skip_cmp
vsupply supply 0 {vdd}
rsupply supply vout 1
cvout vout 0 100n
cwire_vref vref 0 100f
cwire_ibias ibias 0 300f

* injection at the amplifier output
* the source drives amp_out through 1 F, so the closed loop keeps its own operating point and the
* source current is read once with the loop working and once with the core held at ac ground
vinject inject 0 dc 0 ac 1
cinject inject xref.amp_out 1
ccore xref.core 0 1

.control
op
alter ccore capacitance=1e-30
ac dec 40 10 1g
alter ccore capacitance=1
ac dec 40 10 1g
let loop = ac1.i(vinject)/ac2.i(vinject) - 1
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=10
meas ac unity_gain when loop_db=0 fall=1
meas ac phase_at_unity find loop_deg at=unity_gain
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_mhz = unity_gain/1e6
echo "loop_dc_db = $&loop_dc_db"
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
rusage everything
.endc
.end
