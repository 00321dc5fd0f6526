midpoint: capacitor stack balance after a start 0.3 V off balance
.param vpk=3.0 iload=10e-3 vstart=3.3 regen=1 tlink=2.5u vmid_offset=-0.3
.include link.inc
.include conditions.inc
.include ../spice/skodoubler.spice

xdut ac vmid vout vss en reg_en pgood skodoubler
ven en_src 0 {vdd}
ren en_src en 10k
rload vout_pin 0 {3.3/iload}

* the stack held by the test fixture until the link starts, with the midpoint off balance; the run starts
* from the operating point (no uic), so the controller is biased at time 0
vpre pre_src 0 {vstart}
spre pre_src vout_pin pre_on 0 fixture_switch
vpremid premid_src 0 {vstart/2+vmid_offset}
spremid premid_src vmid_pin pre_on 0 fixture_switch
vpre_on pre_on 0 pwl(0 1 {tlink-20n} 1 {tlink-10n} 0)
.model fixture_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

* pgood held low for the first 2 us, so the controller leaves its reset state as after a start-up
spgood pgood vss pgood_hold 0 fixture_switch
vpgood_hold pgood_hold 0 pwl(0 1 2u 1 2.01u 0)

* 20 MHz probes on both capacitor pins, as for the ripple
rprobe vout_pin vout_probe 100
cprobe vout_probe 0 80p
rprobe_mid vmid_pin vmid_probe 100
cprobe_mid vmid_probe 0 80p

.save v(vout_pin) v(vmid_pin) v(vout_probe) v(vmid_probe)
.tran 1n {tlink+30u}
.meas tran midpoint_start_mv find par('1000*(v(vmid_pin)-v(vout_pin)/2)') at={tlink+10n}
.meas tran vout_mean avg v(vout_pin) from={tlink+20u} to={tlink+30u}
.meas tran midpoint_max_mv max par('1000*(v(vmid_probe)-v(vout_probe)/2)') from={tlink+20u} to={tlink+30u}
.meas tran midpoint_min_mv min par('1000*(v(vmid_probe)-v(vout_probe)/2)') from={tlink+20u} to={tlink+30u}
.meas tran midpoint_error_pct param='0.1*max(abs(midpoint_max_mv),abs(midpoint_min_mv))/vout_mean'
.end
