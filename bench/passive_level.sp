passive_level: passive doubler level, pgood levels and the lowest working controller supply, 2.3 V link
.param vpk=2.3 iload=10e-3 vstart=2.3 regen=0 tlink=0 hold=0 vhold=3.3 pgood_force=0 tpgood=0
.include link.inc
.include conditions.inc
.include ../spice/skodoubler.spice

xdut ac vmid vout vss en reg_en pgood skodoubler
ven en_src 0 {vhold}
ren en_src en 10k
rload vout_pin 0 {3.3/iload}

* pgood forced by the fixture through 100 ohm, which overrides the detector's output stage
vpgood pgood_src 0 pwl(0 0 {tpgood+1n} 0 {tpgood+3n} {pgood_force})
rpgood pgood_src pgood 100

* stack held at the pins for the controller runs, released for the passive runs
vhold hold_src 0 {vhold}
rhold hold_src vout_pin {hold > 0.5 ? 0.01 : 1e9}
vholdmid holdmid_src 0 {vhold/2}
rholdmid holdmid_src vmid_pin {hold > 0.5 ? 0.01 : 1e9}

* startup block alone on a slow triangle, loaded by one gate
xsup_alone vout_ramp pgood_ramp ov_ramp pre_skip_ramp 0 startup
vramp ramp_src 0 pwl(0 0 330u 3.3 660u 0)
rramp ramp_src vout_ramp 10
xload_ramp pgood_ramp pgood_ramp_load vout_ramp 0 gate_inv

.save v(vout_pin) v(vout) v(vss) v(ac) v(pgood) v(vout_ramp) v(pgood_ramp)
.save v(xdut.gp) v(xdut.gn) v(xdut.zc) v(xdut.act_p) v(xdut.act_n) v(xdut.ibias) v(xdut.mid_lo) v(xdut.mid_hi)
.save @m.xdut.xswp.xs.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xswn.xs.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
set period = 147.49e-9

* pgood levels, link off so the rectifier rests and the time step follows the ramp
alterparam vpk=0
reset
tran 0.5u 660u uic
let pgood_mid = v(pgood_ramp) - 0.5*v(vout_ramp)
meas tran t_pgood_rise when pgood_mid=0 rise=1 td=5u
meas tran t_pgood_fall when pgood_mid=0 fall=1 td=330u
meas tran pgood_rise_v find v(vout_ramp) at=t_pgood_rise
meas tran pgood_fall_v find v(vout_ramp) at=t_pgood_fall
destroy all

* passive level, pgood held low, stack started near its level
* the 10 mA level settles slowly, so its run is longer
foreach run 10ma 1ma
  if $run eq 10ma
    alterparam vpk=2.3
    alterparam iload=10e-3
    alterparam vstart=2.35
    set tstop = 30u
  else
    alterparam vpk=2.3
    alterparam iload=1e-3
    alterparam vstart=3.16
    set tstop = 14u
  end
  reset
  tran 1n $tstop uic
  let t_end = $tstop
  let t_mid = t_end - 4u
  let t_early = t_end - 8u
  meas tran passive_level_$run avg v(vout_pin) from=$&t_mid to=$&t_end
  meas tran passive_early_$run avg v(vout_pin) from=$&t_early to=$&t_mid
  let drift = passive_level_$run - passive_early_$run
  echo passive_drift_$run = $&drift
  meas tran passive_pgood_max_$run max v(pgood) from=1u to=$&t_end
  destroy all
end

* controller at a held output, pgood raised 0.5 us before the link starts
* figures end in the held output in millivolts, charges are in nC over the last 8 cycles
* a level works when every cycle of both switches carries at least 0.5 nC forward and under 2% reverse,
* and controller_min_v is the lowest level from which every step up works
set working = 1
set controller_min_v = none
foreach level 2.0 1.9 1.8 1.7 1.6
  alterparam vpk=2.3
  alterparam iload=1e-3
  alterparam hold=1
  alterparam vhold=$level
  alterparam vstart=$level
  alterparam pgood_force=$level
  alterparam tpgood=0.5u
  alterparam tlink=1u
  reset
  tran 1n 4u uic
  let millivolt = floor($level*1000 + 0.5)
  set tag = $&millivolt
  let id_p = @m.xdut.xswp.xs.msky130_fd_pr__pfet_g5v0d10v5[id]
  let id_n = @m.xdut.xswn.xs.msky130_fd_pr__nfet_g5v0d10v5[id]
  let ifwd_p = id_p * (v(ac) gt v(vout))
  let irev_p = id_p * (v(vout) gt v(ac))
  let ifwd_n = id_n * (v(vss) gt v(ac))
  let irev_n = id_n * (v(ac) gt v(vss))
  let tstart = 4u - 8*$period
  meas tran qf_p integ ifwd_p from=$&tstart to=4u
  meas tran qr_p integ irev_p from=$&tstart to=4u
  meas tran qf_n integ ifwd_n from=$&tstart to=4u
  meas tran qr_n integ irev_n from=$&tstart to=4u
  let qfwd_p = qf_p / 8 * 1e9
  let qrev_p = qr_p / 8 * 1e9
  let qfwd_n = qf_n / 8 * 1e9
  let qrev_n = qr_n / 8 * 1e9
  echo qfwd_p_nc_$tag = $&qfwd_p
  echo qrev_p_nc_$tag = $&qrev_p
  echo qfwd_n_nc_$tag = $&qfwd_n
  echo qrev_n_nc_$tag = $&qrev_n

  * any window of one period holds exactly one conduction's charge when every cycle conducts
  let qmin_p = 1
  let qmin_n = 1
  let k = 0
  while k < 8
    let t1 = tstart + k*$period
    let t2 = t1 + $period
    meas tran qcycle_p integ ifwd_p from=$&t1 to=$&t2
    meas tran qcycle_n integ ifwd_n from=$&t1 to=$&t2
    if qcycle_p < qmin_p
      let qmin_p = qcycle_p
    end
    if qcycle_n < qmin_n
      let qmin_n = qcycle_n
    end
    let k = k + 1
  end
  let qmin_p = qmin_p * 1e9
  let qmin_n = qmin_n * 1e9
  echo qfwd_p_min_nc_$tag = $&qmin_p
  echo qfwd_n_min_nc_$tag = $&qmin_n

  meas tran ibias_v_$tag avg v(xdut.ibias) from=$&tstart to=4u
  meas tran zc_min_$tag min v(xdut.zc) from=$&tstart to=4u
  meas tran zc_max_$tag max v(xdut.zc) from=$&tstart to=4u
  meas tran mid_lo_max_$tag max v(xdut.mid_lo) from=$&tstart to=4u
  meas tran mid_hi_max_$tag max v(xdut.mid_hi) from=$&tstart to=4u
  meas tran act_p_min_$tag min v(xdut.act_p) from=$&tstart to=4u
  meas tran act_n_min_$tag min v(xdut.act_n) from=$&tstart to=4u
  meas tran gp_min_$tag min v(xdut.gp) from=$&tstart to=4u
  meas tran gn_max_$tag max v(xdut.gn) from=$&tstart to=4u

  let pass = (qmin_p gt 0.5) * (qmin_n gt 0.5) * (qrev_p lt 0.02*qfwd_p) * (qrev_n lt 0.02*qfwd_n)
  if pass = 0
    set working = 0
  end
  if $working = 1
    set controller_min_v = $level
  end
  destroy all
end
echo controller_min_v = $controller_min_v
rusage everything
.endc
.end
