regulation: output level and ripple over link amplitude and load
.param vpk=2.3 iload=5e-3 vstart=3.3 regen=1 tlink=2.5u
.include link.inc
.include conditions.inc
.include precharge.inc
.include ../spice/skodoubler.spice

xdut ac vmid vout vss en reg_en pgood skodoubler
ven en_src 0 {vdd}
ren en_src en 10k
rload vout_pin 0 {3.3/iload}

* ripple probe with the usual 20 MHz bandwidth limit, so package and esl ringing above it is not counted
rprobe vout_pin vout_probe 100
cprobe vout_probe 0 80p

.save v(vout_pin) v(vout_probe)
.tran 1n {tlink+14u}
.meas tran vout_mean avg v(vout_pin) from={tlink+6u} to={tlink+14u}
.meas tran vout_max max v(vout_probe) from={tlink+6u} to={tlink+14u}
.meas tran vout_min min v(vout_probe) from={tlink+6u} to={tlink+14u}
.meas tran ripple_pp param='(vout_max-vout_min)*1000'
.end
