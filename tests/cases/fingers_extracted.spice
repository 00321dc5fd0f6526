* extracted fingers: two of one switch (one drawn turned round), one longer, one narrower, an nmos
.subckt cell ac gp vout nw gn vss
X0 ac gp vout nw sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=2.9 pd=40.58 ps=20.29
X1 vout gp ac nw sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=2.9 as=5.8 pd=20.29 ps=40.58
X2 ac gp vout nw sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
X3 ac gp vout nw sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
X4 ac gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
Cw0 ac vss 1e-15
R0 gp gn 1m
.ends cell
