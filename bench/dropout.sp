dropout: return to regulation after a link drop-out at full load
.param vpk=2.3 iload=10e-3 vstart=3.3 regen=1 tlink=2.5u tdrop=8.5u tgap=5u
.include link_network.inc
.include conditions.inc
.include precharge.inc
.include ../spice/skodoubler.spice

* link gated off for tgap, with 10 ns edges as the transmitter stops and restarts
vlink_on link_on 0 pwl(0 0 {tlink} 0 {tlink+10n} 1 {tdrop} 1 {tdrop+10n} 0 {tdrop+tgap} 0 {tdrop+tgap+10n} 1)
blink lsrc vmid_pin v={vpk}*v(link_on)*sin(2*pi*6.78meg*(time-{tlink}))

xdut ac vmid vout vss en reg_en pgood skodoubler
ven en_src 0 {vdd}
ren en_src en 10k
rload vout_pin 0 {3.3/iload}

* the same 20 MHz probe as the ripple figure
rprobe vout_pin vout_probe 100
cprobe vout_probe 0 80p

.save v(vout_probe) v(link_on) v(pgood) v(xdut.ref_ok)
.tran 1n 41.5u
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vout_probe) v(link_on) v(pgood) v(xdut.ref_ok)
rusage everything
.endc
.end
