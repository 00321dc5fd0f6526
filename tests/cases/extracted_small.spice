* extracted netlist with known wiring capacitance (ac 12.5 fF, gp 3.5 fF, vss 11 fF)
.subckt cell ac gp vss
X0 ac gp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
C0 ac vss 10f
C1 ac gp
+ 2.5e-15
c2 gp vss 1f
C3 vss vss 4f
C4 ac ac 7f
.ends
