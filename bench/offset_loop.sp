offset_loop: lock of both offset loops from no offset and from the full 150 mV offset, loop held off
.param vpk=2.3 iload=10e-3 vstart=3.3 regen=0 tlink=0 pstart=0.9 nstart=3.3
.include link.inc
.include conditions.inc
.include ../spice/skodoubler.spice

xdut ac vmid vout vss en reg_en pgood skodoubler
ven en_src 0 {vdd}
ren en_src en 10k
iload vout_pin 0 {iload}

* start biased, with pgood high, so the offset loops begin where the ic puts them
.ic v(pgood)={vstart} v(xdut.xsup.pgood_n)=0 v(xdut.xsup.schmitt_out)={vstart} v(xdut.xsup.detect)=0
.ic v(xdut.vea_p)={pstart} v(xdut.vea_n)={nstart}

.save i(lpk_ac) v(vout) v(xdut.gp) v(xdut.gn) v(xdut.lim_p) v(xdut.lim_n)
.tran 1n 14.75u uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave_rest.txt i(lpk_ac) v(vout) v(xdut.gp) v(xdut.gn) v(xdut.lim_p) v(xdut.lim_n)
alterparam pstart=1.55
alterparam nstart=0.5
reset
run
wrdata wave_full.txt i(lpk_ac) v(vout) v(xdut.gp) v(xdut.gn) v(xdut.lim_p) v(xdut.lim_n)
rusage time
.endc
.end
