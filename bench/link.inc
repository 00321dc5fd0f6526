* link, coil, output capacitors and package of the test conditions

* thevenin link at the pins
vlink lsrc vmid_pin sin(0 {vpk} 6.78meg {tlink} 0 0)

.include link_network.inc
