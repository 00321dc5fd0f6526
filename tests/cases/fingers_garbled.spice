* extracted finger whose length was cut off
.subckt cell ac gp vout nw
X0 ac gp vout nw sky130_fd_pr__pfet_g5v0d10v5 w=20 ad=5.8
.ends cell
