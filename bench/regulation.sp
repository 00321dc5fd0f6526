regulation: output level and ripple over link amplitude and load
.param vpk=2.3 iload=5e-3 vstart=3.3 regen=1 tlink=10u
.include link.inc
.include conditions.inc
.include precharge.inc
.include ../spice/skodoubler.spice

xdut ac vmid vout vss en reg_en pgood skodoubler
ven en_src 0 {vdd}
ren en_src en 10k
rload vout_pin 0 {3.3/iload}

.tran 1n 24u uic
.meas tran vout_mean avg v(vout_pin) from=16u to=24u
.meas tran vout_max max v(vout_pin) from=16u to=24u
.meas tran vout_min min v(vout_pin) from=16u to=24u
.meas tran ripple_pp param='(vout_max-vout_min)*1000'
.end
