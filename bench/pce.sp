pce: power conversion efficiency at the pins
.param vpk=2.3 iload=5e-3 vstart=3.3 regen=1 tlink=2.5u
.include link.inc
.include conditions.inc
.include precharge.inc
.include ../spice/skodoubler.spice
.include controller.inc

xdut ac vmid vout vss en reg_en pgood skodoubler
ven en_src 0 {vdd}
ren en_src en 10k
rload vout_pin 0 {3.3/iload}

.save v(vout_pin) v(ac_pin) v(vmid_pin) i(vac_sense)
.tran 1n {tlink+14u}
.meas tran p_load avg par('v(vout_pin)*v(vout_pin)*iload/3.3') from={tlink+6u} to={tlink+14u}
.meas tran p_in avg par('(v(ac_pin)-v(vmid_pin))*i(vac_sense)') from={tlink+6u} to={tlink+14u}
.meas tran pce param='100*p_load/p_in'
.end
