charge_bound: conduction charge of both active diodes on a stiff output
.param vpk=3.0 tstart=0.2u tstop=1.6u

* link and receive coil
vlink lsrc vmid_pin sin(0 {vpk} 6.78meg 0 0 0)
rsrc lsrc ac_pin 5
lrx ac_pin vmid_pin 1u
crx ac_pin vmid_pin 551p
rpar ac_pin vmid_pin 1.28k

* output and midpoint held at the pins
vout_pin vout_pin 0 {vdd}
vmid_pin vmid_pin 0 {vdd/2}

* package
lpk_ac ac_pin ac_pk 1n
rpk_ac ac_pk ac 50m
lpk_vmid vmid_pin vmid_pk 1n
rpk_vmid vmid_pk vmid 50m
lpk_vout vout_pin vout_pk 1n
rpk_vout vout_pk vout 50m
lpk_vss 0 vss_pk 1n
rpk_vss vss_pk vss 50m

* one active diode a side, the switch current sensed at its ac pin
xbias vout ibias vss bias
xzcd ac vmid zc ibias vout vss zcd
vsense_p ac ac_p 0
xswp ac_p vout gp nw pgood vss switch_p
xcmpp ac vout gp nw vea_p act_p pgood lim_p zc ibias vss cmp_p
xshp ac vout nw gp vea_p act_p lim_p pgood ibias vss sh_p
vsense_n ac ac_n 0
xswn ac_n vss gn pw vout pgood switch_n
xcmpn ac vss gn pw vea_n act_n pgood lim_n zc ibias vout cmp_n
xshn ac vss pw gn vea_n act_n lim_n pgood ibias vout sh_n

* wire estimates
cwire_ac ac 0 1p
cwire_zc zc 0 100f
cwire_ibias ibias 0 300f

* controls through 10 kohm with 2 ns edges, raised once the bias has settled
vctl ctl_src 0 pwl(0 0 {tstart} 0 {tstart+2n} {vdd})
rpgood ctl_src pgood 10k
ract_p ctl_src act_p 10k
ract_n ctl_src act_n 10k

.option method=gear klu reltol=2e-3
.save i(vsense_p) i(vsense_n) v(vout) v(vss) v(gp) v(gn) v(lim_p) v(lim_n)
* the record starts after the controls rise, so passive conductions are not counted
.tran 0.1n {tstop} {tstart+0.1u}
.control
run
set wr_singlescale
set wr_vecnames
let vout_die = v(vout) - v(vss)
let gate_p = v(gp) - v(vss)
let gate_n = v(gn) - v(vss)
let lim_p = v(lim_p) - v(vss)
let lim_n = v(lim_n) - v(vss)
wrdata wave.txt i(vsense_p) i(vsense_n) vout_die gate_p gate_n lim_p lim_n
rusage everything
.endc
.end
