startup: from a discharged output to regulation
.param vpk=2.3 iload=1e-3 vstart=0 regen=1 tlink=0
.include link.inc
.include conditions.inc
.include ../spice/skodoubler.spice

xdut ac vmid vout vss en reg_en pgood skodoubler
ven en_src 0 {vdd}
ren en_src en 10k
rload vout_pin 0 {3.3/iload}

* the same 20 MHz probe as the ripple figure, so package ringing does not count as leaving the band
rprobe vout_pin vout_probe 100
cprobe vout_probe 0 80p

.save v(vout_pin) v(vout_probe) v(pgood) v(xdut.ref_ok) v(vout) v(vss)
.tran 1n 60u uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vout_probe) v(pgood) v(xdut.ref_ok)
meas tran vout_peak max v(vout_probe)
let vout_die = v(vout) - v(vss)
meas tran vout_die_peak max vout_die
rusage everything
.endc
.end
