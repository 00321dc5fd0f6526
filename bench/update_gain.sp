update_gain: both offset loops from a start off lock, output and midpoint held at the pins
.param vpk=2.3 vstart=3.3 tlink=1u cycles=16 pstart=2.45 nstart=0.75
.include link.inc

* output and midpoint held through the package
vhold hold_src 0 {vstart}
rhold hold_src vout_pin 10m
vholdmid holdmid_src 0 {vstart/2}
rholdmid holdmid_src vmid_pin 10m

* bias and zero crossings
xbias vout ibias vss bias
xzcd ac vmid zc ibias vout vss zcd

* p-side active diode
xswp ac vout gp nw pgood vss switch_p
xcmpp ac vout gp nw vea_p act_p pgood lim_p zc ibias vss cmp_p
xshp ac vout nw gp vea_p act_p lim_p pgood ibias vss sh_p

* n-side active diode
xswn ac vss gn pw vout pgood switch_n
xcmpn ac vss gn pw vea_n act_n pgood lim_n zc ibias vout cmp_n
xshn ac vss pw gn vea_n act_n lim_n pgood ibias vout sh_n

* wire estimates as in the top level
cwire_ac ac 0 1p
cwire_zc zc 0 100f
cwire_ibias ibias 0 300f

* pgood and both half-cycles enabled through 10 kohm before the link starts
vpgood pgood_src 0 pwl(0 0 {tlink/2} 0 {tlink/2+2n} {vstart})
rpgood pgood_src pgood 10k
vact act_src 0 pwl(0 0 {tlink*0.6} 0 {tlink*0.6+2n} {vstart})
ract_p act_src act_p 10k
ract_n act_src act_n 10k

* offsets preset off lock by the fixture, released 50 ns before the link starts
vpre_p pre_p 0 {pstart}
spre_p pre_p vea_p pre_on 0 fixture_switch
vpre_n pre_n 0 {nstart}
spre_n pre_n vea_n pre_on 0 fixture_switch
vpre_on pre_on 0 pwl(0 1 {tlink-60n} 1 {tlink-50n} 0)
.model fixture_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15

* gate and well start off
.ic v(gp)={vstart} v(nw)={vstart} v(gn)=0 v(pw)=0

* reltol 2e-4, a tenth of the rectifier benches' setting: at 2e-3 the comparators' trip time falls on a grid of
* about 1 ns, so the held sample and every vea step move in stairs and the gain comes out of the stairs
.option method=gear klu reltol=2e-4
.save v(vout) v(vss) v(gp) v(gn) v(vea_p) v(vea_n) v(lim_p) v(lim_n) v(act_p) v(act_n)
.tran 1n {tlink+cycles/6.78meg} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vout) v(vss) v(gp) v(gn) v(vea_p) v(vea_n) v(lim_p) v(lim_n) v(act_p) v(act_n)
rusage everything
.endc
.end
