vcr: conversion ratio with the regulation loop held off
.param vpk=2.3 iload=10e-3 vstart=3.3 regen=0 tlink=2u
.include link.inc
.include conditions.inc
.include precharge.inc
.include ../spice/skodoubler.spice

xdut ac vmid vout vss en reg_en pgood skodoubler
ven en_src 0 {vdd}
ren en_src en 10k
iload vout_pin 0 {iload}

.save v(vout_pin) v(ac_pin) v(vmid_pin)
.tran 1n 14u uic
.meas tran vout_mean avg v(vout_pin) from=10u to=14u
.meas tran vin_max max par('v(ac_pin)-v(vmid_pin)') from=10u to=14u
.meas tran vin_min min par('v(ac_pin)-v(vmid_pin)') from=10u to=14u
.meas tran vcr param='2*vout_mean/(vin_max-vin_min)'
.meas tran vcr_link param='vout_mean/vpk'
.end
