ringing: full-band supply at the capacitor pin and at the die during regulation
.param vpk=3.0 iload=10e-3 vstart=3.3 regen=1 tlink=2.5u
.include link.inc
.include conditions.inc
.include precharge.inc
.include ../spice/skodoubler.spice

xdut ac vmid vout vss en reg_en pgood skodoubler
ven en_src 0 {vdd}
ren en_src en 10k
rload vout_pin 0 {3.3/iload}

* the default truncation tolerance, so the time step follows the package ringing near 1 GHz
.option trtol=7

.save v(vout_pin) v(vout) v(vss)
.tran 1n {tlink+14u}
.meas tran pin_max max v(vout_pin) from={tlink+6u} to={tlink+14u}
.meas tran pin_min min v(vout_pin) from={tlink+6u} to={tlink+14u}
.meas tran ripple_full_band_pp param='(pin_max-pin_min)*1000'
.meas tran die_max max par('v(vout)-v(vss)') from={tlink+6u} to={tlink+14u}
.meas tran die_min min par('v(vout)-v(vss)') from={tlink+6u} to={tlink+14u}
.meas tran ripple_die_pp param='(die_max-die_min)*1000'
.end
