* extracted netlist whose capacitor value is cut off
.subckt cell ac gp vss
C0 ac vss 10q
.ends
