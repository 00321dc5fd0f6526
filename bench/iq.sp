iq: controller supply current with the comparators enabled and no conduction
.param vpk=0.5 iload=0 vstart=3.3 regen=1 tlink=0
.include link.inc
.include conditions.inc
.include ../spice/skodoubler.spice

xdut ac vmid vout vss en reg_en pgood skodoubler
ven en_src 0 {vdd}
ren en_src en 10k
vsupply vsupply_src 0 {vdd}
rsupply vsupply_src vout_pin 10m

.save i(vsupply)
.tran 1n 22u uic
.meas tran iq_ua avg par('-1e6*i(vsupply)') from=20u to=22u
.end
