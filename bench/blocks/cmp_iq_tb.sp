cmp_iq testbench

.param vpk=0.5 tstart=0.2u tstop=3u

* weak link and receive coil, so ac swings between the rails and no switch conducts
vlink lsrc vmid sin(0 {vpk} 6.78meg 0 0 0)
rsrc lsrc ac 5
lrx ac vmid 1u
crx ac vmid 551p
rpar ac vmid 1.28k

* rails, each comparator fed through its own sense source
vout vout 0 {vdd}
vmid vmid 0 {vdd/2}
vsup_p vout sup_p 0
vsup_n vout sup_n 0
vwell_p nw well_p 0
vin_p ac in_p 0
vin_n ac in_n 0

* blocks around the comparators, as in the rectifier
xbias vout ibias 0 bias
xzcd ac vmid zc ibias vout 0 zcd
xswp ac vout gp nw pgood 0 switch_p
xcmpp in_p sup_p gp well_p vea_p act_p pgood lim_p zc ibias 0 cmp_p
xshp ac vout nw gp vea_p act_p lim_p pgood ibias 0 sh_p
xswn ac 0 gn pw vout pgood switch_n
xcmpn in_n 0 gn pw vea_n act_n pgood lim_n zc ibias sup_n cmp_n
xshn ac 0 pw gn vea_n act_n lim_n pgood ibias vout sh_n

* wire estimates
cwire_zc zc 0 100f
cwire_ibias ibias 0 300f

* controls through 10 kohm with 2 ns edges, raised once the bias has settled
vctl ctl_src 0 pwl(0 0 {tstart} 0 {tstart+2n} {vdd})
rpgood ctl_src pgood 10k
ract_p ctl_src act_p 10k
ract_n ctl_src act_n 10k

.option method=gear klu reltol=2e-3
.save i(vsup_p) i(vsup_n) i(vwell_p) i(vin_p) i(vin_n) v(vea_p) v(vea_n) v(gp) v(gn) v(lim_p) v(lim_n)
.tran 0.1n {tstop}
.control
run

* averages over the last seven link cycles
meas tran sup_p avg i(vsup_p) from=1.9u to=2.93u
meas tran well_p avg i(vwell_p) from=1.9u to=2.93u
meas tran in_p avg i(vin_p) from=1.9u to=2.93u
meas tran sup_n avg i(vsup_n) from=1.9u to=2.93u
meas tran in_n avg i(vin_n) from=1.9u to=2.93u
meas tran vea_p avg v(vea_p) from=1.9u to=2.93u
meas tran vea_n avg v(vea_n) from=1.9u to=2.93u
meas tran gn_max max v(gn) from=1.9u to=2.93u
meas tran gp_min min v(gp) from=1.9u to=2.93u

* the p comparator's input branch draws from ac, the n comparator's returns into it
let iq_p_supply = 1e6*(sup_p + well_p)
let iq_p_ac = 1e6*in_p
let iq_n_supply = 1e6*sup_n
let iq_n_ac = 1e6*in_n
echo "iq_p_supply_ua = $&iq_p_supply"
echo "iq_p_from_ac_ua = $&iq_p_ac"
echo "iq_n_supply_ua = $&iq_n_supply"
echo "iq_n_from_ac_ua = $&iq_n_ac"
echo "vea_p = $&vea_p"
echo "vea_n = $&vea_n"
echo "gate_n_max = $&gn_max"
echo "gate_p_min = $&gp_min"
.endc
.end
