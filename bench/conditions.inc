* loop enable through 10 kohm, start state and solver settings shared by the rectifier benches

vreg reg_src 0 {vdd*regen}
rreg reg_src reg_en 10k

* gate and well start off, as after a skip
.ic v(xdut.gp)={vstart} v(xdut.nw)={vstart} v(xdut.gn)=0 v(xdut.pw)=0

* trtol=20 lets the time step pass over the package ringing near 1 GHz, which halves the cost of a switching
* run; the ringing itself is then damped numerically, so only bench/ringing.sp reports full-band figures
.option method=gear klu reltol=2e-3 trtol=20
