passive start from a discharged output with the comparators, sample-and-holds and startup block in place

.param vpk=2.3 iload=1e-3 vstart=0 tlink=0
.include ../link.inc

* blocks on the switch gates and ac, pgood from the startup block
xbias vout ibias vss bias
xzcd ac vmid zc ibias vout vss zcd
xsup vout pgood ov pre_skip vss startup
xswp ac vout gp nw pgood vss switch_p
xcmpp ac vout gp nw vea_p act_p pgood lim_p zc ibias vss cmp_p
xshp ac vout nw gp vea_p act_p lim_p pgood ibias vss sh_p
xswn ac vss gn pw vout pgood switch_n
xcmpn ac vss gn pw vea_n act_n pgood lim_n zc ibias vout cmp_n
xshn ac vss pw gn vea_n act_n lim_n pgood ibias vout sh_n

* wire estimates as in the top level
cwire_ac ac 0 1p
cwire_zc zc 0 100f
cwire_ibias ibias 0 300f

* act_p and act_n held low, so the run is valid only below the pgood rising level
ract_p act_p vss 10k
ract_n act_n vss 10k

rload vout_pin 0 {3.3/iload}

.ic v(gp)=0 v(nw)=0 v(gn)=0 v(pw)=0
.option method=gear klu reltol=2e-3 trtol=20
.save v(vout_pin) v(vout) v(vss) v(ac) v(gp) v(gn) v(nw) v(pw) v(pgood) v(ibias)
.tran 1n 30u uic
.control
run
meas tran vout_end avg v(vout_pin) from=28u to=30u
meas tran t_1v0 when v(vout_pin)=1.0 rise=1
meas tran t_2v0 when v(vout_pin)=2.0 rise=1
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vout_pin) v(ac) v(gp) v(gn) v(nw) v(pw) v(pgood) v(vss) v(vout)
rusage everything
.endc
.end
