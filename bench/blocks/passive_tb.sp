passive start-up of the doubler switches from a discharged output

.param vpk=2.3 iload=1e-3 vstart=0 tlink=0
.include ../link.inc

xp ac vout gp nw pgood vss switch_p
xn ac vss gn pw vout pgood switch_n

* pgood held low
vpgood pgood_src 0 0
rpgood pgood_src pgood 1k

rload vout_pin 0 {3.3/iload}

.option method=gear
.tran 10n 80u uic

.control
save all @m.xp.xs.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xn.xs.msky130_fd_pr__nfet_g5v0d10v5[id]
run

meas tran passive_level avg v(vout_pin) from=76u to=80u
meas tran vout_early avg v(vout_pin) from=66u to=70u
let passive_drift = passive_level - vout_early
echo passive_drift = $&passive_drift
meas tran t_2v9 when v(vout_pin)=2.9 rise=1

* channel current split by direction
* the device current is reported as a magnitude, so its direction is taken from the terminal voltages
let id_p = @m.xp.xs.msky130_fd_pr__pfet_g5v0d10v5[id]
let id_n = @m.xn.xs.msky130_fd_pr__nfet_g5v0d10v5[id]
let irev_p_t = id_p * (v(vout) gt v(ac))
let irev_n_t = id_n * (v(ac) gt v(vss))
let ifwd_p_t = id_p * (v(ac) gt v(vout))
let ifwd_n_t = id_n * (v(vss) gt v(ac))
meas tran irev_p avg irev_p_t from=78u to=80u
meas tran irev_n avg irev_n_t from=78u to=80u
meas tran ifwd_p avg ifwd_p_t from=78u to=80u
meas tran ifwd_n avg ifwd_n_t from=78u to=80u

* gate offset from the rail, as a fraction of the replica vgs
let vgs_p_t = v(vout) - v(xp.mult)
let vgs_n_t = v(xn.mult) - v(vss)
let bias_p_t = v(vout) - v(xp.bias)
let bias_n_t = v(xn.bias) - v(vss)
let gate_ifwd_p_t = (v(vout) - v(gp)) * ifwd_p_t
let gate_ifwd_n_t = (v(gn) - v(vss)) * ifwd_n_t
meas tran vgs_rep_p avg vgs_p_t from=78u to=80u
meas tran vgs_rep_n avg vgs_n_t from=78u to=80u
meas tran bias_offset_p avg bias_p_t from=78u to=80u
meas tran bias_offset_n avg bias_n_t from=78u to=80u
meas tran gate_ifwd_p avg gate_ifwd_p_t from=78u to=80u
meas tran gate_ifwd_n avg gate_ifwd_n_t from=78u to=80u
let bias_ratio_p = bias_offset_p / vgs_rep_p
let bias_ratio_n = bias_offset_n / vgs_rep_n
let gate_ratio_on_p = gate_ifwd_p / ifwd_p / vgs_rep_p
let gate_ratio_on_n = gate_ifwd_n / ifwd_n / vgs_rep_n
echo bias_ratio_p = $&bias_ratio_p
echo bias_ratio_n = $&bias_ratio_n
echo gate_ratio_on_p = $&gate_ratio_on_p
echo gate_ratio_on_n = $&gate_ratio_on_n
.endc

.end
