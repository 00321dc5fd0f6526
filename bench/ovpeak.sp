ovpeak: peak output with the regulation loop held off on the strong link
.param vpk=3.0 iload=1e-3 vstart=3.3 regen=0 tlink=2u
.include link.inc
.include conditions.inc
.include precharge.inc
.include ../spice/skodoubler.spice

xdut ac vmid vout vss en reg_en pgood skodoubler
ven en_src 0 {vdd}
ren en_src en 10k
rload vout_pin 0 {3.3/iload}

* die supply against the die's own ground
bdie vout_die 0 v=v(vout)-v(vss)

.save v(vout_pin) v(vout_die)
.tran 1n 14u uic
* read at the die
.meas tran vout_peak max v(vout_die) from=4u to=14u
.meas tran vout_pin_peak max v(vout_pin) from=4u to=14u
.meas tran vout_mean avg v(vout_pin) from=10u to=14u
.end
