bandgap_mc_tb: reference and flag after a short settle, for mismatch runs

vramp ramp 0 pwl(0 0 2u {vdd})
rsource ramp vout 10

vbias bias_supply 0 {vdd}
ibias bias_supply ibias 1u
xbiasref ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut vout ibias vref ref_ok 0 bandgap

* vref load of 100 fF and the skip comparator input
cload vref 0 100f
xload_in load_drain vref load_tail load_tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=8.58 ps=17.16
vload load_drain 0 0.5
rload vout load_tail 500k

.save v(vout) v(vref) v(ref_ok) v(xdut.tap_b) v(xdut.emit_a)
.tran 10n 20u 0 20n
.control
run
meas tran vref_final avg v(vref) from=18u to=20u
meas tran ref_ok_end find v(ref_ok) at=20u
meas tran vout_end find v(vout) at=20u
meas tran threshold_end find v(xdut.tap_b) at=20u
meas tran sense_end find v(xdut.emit_a) at=20u
let ref_ok_fraction = ref_ok_end/vout_end
let ref_ok_threshold_mv = 1000*(threshold_end - sense_end)
echo "vref_final = $&vref_final"
echo "ref_ok_fraction = $&ref_ok_fraction"
echo "ref_ok_threshold_mv = $&ref_ok_threshold_mv"
rusage everything
.endc
.end
