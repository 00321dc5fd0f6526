* source resistance, coil, output capacitors and package of the test conditions, behind the link source at lsrc
rsrc lsrc ac_pin 5

* receive coil, q = 30
lrx ac_pin vmid_pin 1u
crx ac_pin vmid_pin 551p
rpar ac_pin vmid_pin 1.28k

* output capacitor stack, 47 nF in series
cl1 vout_pin cl1_esl 94n
lcl1 cl1_esl cl1_esr 0.5n
rcl1 cl1_esr vmid_pin 10m
cl2 vmid_pin cl2_esl 94n
lcl2 cl2_esl cl2_esr 0.5n
rcl2 cl2_esr 0 10m

* package, with a zero-volt sense source for the input current
vac_sense ac_pin ac_sense 0
lpk_ac ac_sense ac_pk 1n
rpk_ac ac_pk ac 50m
lpk_vmid vmid_pin vmid_pk 1n
rpk_vmid vmid_pk vmid 50m
lpk_vout vout_pin vout_pk 1n
rpk_vout vout_pk vout 50m
lpk_vss 0 vss_pk 1n
rpk_vss vss_pk vss 50m

* stack charged to vstart, every other node at rest, for runs started with uic
.ic v(vout_pin)={vstart} v(vout_pk)={vstart} v(vout)={vstart}
.ic v(cl1_esl)={vstart/2} v(cl1_esr)={vstart/2} v(vmid_pin)={vstart/2} v(vmid_pk)={vstart/2} v(vmid)={vstart/2}
.ic v(lsrc)={vstart/2} v(ac_pin)={vstart/2} v(ac_pk)={vstart/2} v(ac)={vstart/2}
