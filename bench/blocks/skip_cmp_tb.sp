skip_cmp testbench

.param vup=3.305 vlo=3.295 rip=0

* bias reference
ibref 0 ibias dc 1u
xmbias ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference through bandgap-like impedance
vrefsrc vrefsrc 0 dc 1.2
rref vrefsrc vref 10k

* supply steps for the delays, then a slow triangle
vtri mean 0 pwl(0 {vup-0.03} 1u {vup-0.03} 1.02u {vup+0.01} 2u {vup+0.01} 2.02u {vlo+0.03}
+ 3u {vlo+0.03} 3.02u {vlo-0.01} 4u {vlo-0.01} 4.1u {vdd-0.05} 5u {vdd-0.05}
+ 25u {vdd+0.05} 45u {vdd-0.05} 46u {vdd-0.05})
vrip rippled mean sin(0 {rip} 6.78meg 5u)
rsup rippled vout 1

xdut vout vref skip_req ibias 0 skip_cmp
cload skip_req 0 20f

.control
save v(vout) v(mean) v(skip_req) i(vtri)

* thresholds without ripple
tran 1n 46u 0 2n
meas tran up_dc find v(vout) when v(skip_req)=1.65 rise=1 td=5u
meas tran lo_dc find v(vout) when v(skip_req)=1.65 fall=1 td=25u
let hyst_dc = up_dc - lo_dc
set up_v = "$&up_dc"
set lo_v = "$&lo_dc"
set hyst_v = "$&hyst_dc"

* delays at 10 mV overdrive, slope 2 mV/ns
alterparam vup = $up_v
alterparam vlo = $lo_v
reset
tran 0.1n 4u 0 1n
meas tran t_rise trig v(vout) val=$up_v rise=1 targ v(skip_req) val=1.65 rise=1
meas tran t_fall trig v(vout) val=$lo_v fall=1 td=2.5u targ v(skip_req) val=1.65 fall=1 td=2.5u
meas tran i_low avg i(vtri) from=0.5u to=0.95u
meas tran i_high avg i(vtri) from=1.5u to=1.95u
let idd_low = -i_low
let idd_high = -i_high
set rise_v = "$&t_rise"
set fall_v = "$&t_fall"
set idd_low_v = "$&idd_low"
set idd_high_v = "$&idd_high"

* thresholds seen by the ripple peaks, 40 mV peak to peak
alterparam rip = 0.02
reset
tran 1n 46u 0 1n
meas tran mean_up find v(mean) when v(skip_req)=1.65 rise=1 td=5u
meas tran mean_lo find v(mean) when v(skip_req)=1.65 fall=1 td=25u
let up_rip = mean_up + 0.02
let lo_rip = mean_lo - 0.02
let hyst_rip = up_rip - lo_rip
let centre_rip = (mean_up + mean_lo)/2

echo "vth_up = $up_v"
echo "vth_lo = $lo_v"
echo "hysteresis = $hyst_v"
echo "delay_rise = $rise_v"
echo "delay_fall = $fall_v"
echo "idd_skip_low = $idd_low_v"
echo "idd_skip_high = $idd_high_v"
echo "vth_up_ripple = $&up_rip"
echo "vth_lo_ripple = $&lo_rip"
echo "hysteresis_ripple = $&hyst_rip"
echo "centre_ripple = $&centre_rip"
.endc

.end
