* loop enable through 10 kohm, start state and solver settings shared by the rectifier benches

vreg reg_src 0 {vdd*regen}
rreg reg_src reg_en 10k

* gate and well start off, as after a skip
.ic v(xdut.gp)={vstart} v(xdut.nw)={vstart} v(xdut.gn)=0 v(xdut.pw)=0

.option method=gear klu reltol=2e-3
