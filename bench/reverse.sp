reverse: conductions around a 2 us skip forced by en, after a regulated run-up
.param vpk=2.3 iload=10e-3 vstart=3.3 regen=1 tlink=2.5u trunup=6u tafter=5u
.include link.inc
.include conditions.inc
.include precharge.inc
.include ../spice/skodoubler.spice

xdut ac vmid vout vss en reg_en pgood skodoubler
ven en_src 0 pwl(0 {vdd} {tlink+trunup} {vdd} {tlink+trunup+2n} 0 {tlink+trunup+2u} 0 {tlink+trunup+2u+2n} {vdd})
ren en_src en 10k
rload vout_pin 0 {3.3/iload}

.save i(lpk_ac) v(vout) v(vss) v(xdut.gp) v(xdut.gn) v(xdut.vea_p) v(xdut.vea_n) v(xdut.lim_p) v(xdut.lim_n) v(en)
.tran 1n {tlink+trunup+2u+tafter}
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt i(lpk_ac) v(vout) v(vss) v(xdut.gp) v(xdut.gn) v(xdut.vea_p) v(xdut.vea_n) v(xdut.lim_p) v(xdut.lim_n) v(en)
rusage everything
.endc
.end
