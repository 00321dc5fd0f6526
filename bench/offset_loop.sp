offset_loop: lock of both offset loops from each end of the offset range, loop held off
* starts at each end of the offset range over the three corners: zero offset (p 0.55 V below vout, n 0.35 V)
* and beyond full offset (p 1.75 V below vout, n 1.45 V)
.param vpk=2.3 iload=10e-3 vstart=3.3 regen=0 tlink=3u pstart=2.75 nstart=0.35
.include link.inc
.include conditions.inc
.include precharge.inc
.include ../spice/skodoubler.spice

xdut ac vmid vout vss en reg_en pgood skodoubler
ven en_src 0 {vdd}
ren en_src en 10k
iload vout_pin 0 {iload}

* offset voltages held at their start by the fixture until the link starts
vpstart pstart_src 0 {pstart}
spstart pstart_src xdut.vea_p pre_on 0 fixture_switch
vnstart nstart_src 0 {nstart}
snstart nstart_src xdut.vea_n pre_on 0 fixture_switch

.save v(pre_on) i(lpk_ac) v(vout) v(vss) v(xdut.gp) v(xdut.gn) v(xdut.vea_p) v(xdut.vea_n) v(xdut.lim_p) v(xdut.lim_n)
.tran 1n {tlink+10u} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave_zero.txt v(pre_on) i(lpk_ac) v(vout) v(vss) v(xdut.gp) v(xdut.gn) v(xdut.vea_p) v(xdut.vea_n) v(xdut.lim_p) v(xdut.lim_n)
alterparam pstart=1.55
alterparam nstart=1.45
reset
run
wrdata wave_full.txt v(pre_on) i(lpk_ac) v(vout) v(vss) v(xdut.gp) v(xdut.gn) v(xdut.vea_p) v(xdut.vea_n) v(xdut.lim_p) v(xdut.lim_n)
rusage everything
.endc
.end
