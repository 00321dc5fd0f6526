.subckt zcd ac vmid zc ibias vout vss
* input pair, ac against vmid
xi1 o1 ac tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ short for speed, the ac slope gives ample overdrive
xi2 o2 vmid tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xi1
xl1 o1 o1 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ l=1 mirror load
xl2 o2 o1 vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xl1
xt tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 8 uA

* output
xb1 o2 zc_n vout vss gate_inv
xb2 zc_n zc vout vss gate_inv wn=2 wp=4
.ends
