.subckt gate_inv a y vdd vss wn=1 wp=2
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}  $ 2:1 for a mid-rail trip, overridden where a block skews it
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}  $ minimum width by default
.ends
