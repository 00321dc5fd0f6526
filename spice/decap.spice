.subckt decap vout vss
* damped decoupling
xc vout damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=112  $ 200 pF moves the package resonance from near 1 GHz to about 350 MHz
xr damp vss sky130_fd_pr__res_generic_po w=16 l=1  $ 3 ohm, near sqrt(2 nH / 200 pF), for a Q near 1
.ends
