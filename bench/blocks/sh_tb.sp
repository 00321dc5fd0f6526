sh_p and sh_n testbench

.param dv=0 conducting=1 tstop=3.1u

* bias reference
ibref 0 ibias dc 1u
xmbias ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

vsup supply 0 {vdd}
rsup supply vout 1

* switch voltage dv during each conduction, through the 1 ohm of a switch
vacp acp_src vout dc {dv}
racp acp_src acp 1
vacn acn_src 0 dc {-dv}
racn acn_src acn 1

* gates from a driver with 2 ns edges, 25 ns conductions on alternate half-cycles of 6.78 MHz
vgp gp_src 0 pulse({vdd} {vdd*(1-conducting)} 200n 2n 2n 25n 147.5n)
rgp gp_src gp 10
vgn gn_src 0 pulse(0 {vdd*conducting} 273.75n 2n 2n 25n 147.5n)
rgn gn_src gn 10

* pgood low for the first 0.5 us, act low in a skip, lim low
vpgood pgood_src 0 pwl(0 0 0.5u 0 0.502u {vdd})
rpgood pgood_src pgood 10k
vact act_src 0 {vdd*conducting}
ract act_src act 10k
vlim lim_src 0 0
rlimp lim_src lim_p 10k
rlimn lim_src lim_n 10k

xshp acp vout vout gp vea_p act lim_p pgood ibias 0 sh_p
xshn acn 0 0 gn vea_n act lim_n pgood ibias vout sh_n

* each vea loaded by the offset device of its comparator
xovp omp vea_p ovsp ovsp sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrdp vout ovsp 0 sky130_fd_pr__res_high_po w=0.35 l=80
xomp omp omp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xovn omn vea_n ovsn ovsn sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrdn ovsn 0 0 sky130_fd_pr__res_high_po w=0.35 l=80
xomn omn omn vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.option method=gear klu reltol=1e-4
.control
save v(vout) v(vea_p) v(vea_n)

* vea over 13 updates with no switch voltage, read 10 ns before a p-side turn-on
tran 0.2n 3.1u
let hold_p = v(vout) - v(vea_p)
meas tran p_first find hold_p at=1.0625u
meas tran p_last find hold_p at=2.98u
meas tran n_first find v(vea_n) at=1.0625u
meas tran n_last find v(vea_n) at=2.98u
meas tran p_reset find hold_p at=0.49u
meas tran n_reset find v(vea_n) at=0.49u
let p_zero = (p_first - p_last) / 13
let n_zero = (n_last - n_first) / 13
set p_zero_v = "$&p_zero"
set n_zero_v = "$&n_zero"
set p_reset_v = "$&p_reset"
set n_reset_v = "$&n_reset"

* the same with 20 mV of switch voltage, for the change of vea per volt of sample
alterparam dv=0.02
reset
tran 0.2n 3.1u
let hold_p = v(vout) - v(vea_p)
meas tran p_first find hold_p at=1.0625u
meas tran p_last find hold_p at=2.98u
meas tran n_first find v(vea_n) at=1.0625u
meas tran n_last find v(vea_n) at=2.98u
let p_step = (p_first - p_last) / 13
let n_step = (n_last - n_first) / 13
let p_transfer = (p_step - $p_zero_v) / 0.02
let n_transfer = ($n_zero_v - n_step) / 0.02
let p_injection = 1000 * $p_zero_v / p_transfer
let n_injection = 1000 * $n_zero_v / n_transfer
set p_transfer_v = "$&p_transfer"
set n_transfer_v = "$&n_transfer"
set p_injection_v = "$&p_injection"
set n_injection_v = "$&n_injection"

* hold through 10 us of skip
alterparam dv=0
alterparam conducting=0
reset
tran 5n 11u
let hold_p = v(vout) - v(vea_p)
meas tran p_start find hold_p at=1u
meas tran p_end find hold_p at=11u
meas tran n_start find v(vea_n) at=1u
meas tran n_end find v(vea_n) at=11u
let p_droop = 1000 * abs(p_end - p_start)
let n_droop = 1000 * abs(n_end - n_start)

echo "vea_reset_p = $p_reset_v"
echo "vea_reset_n = $n_reset_v"
echo "transfer_p = $p_transfer_v"
echo "transfer_n = $n_transfer_v"
echo "injection_p_mv = $p_injection_v"
echo "injection_n_mv = $n_injection_v"
echo "droop_p_mv = $&p_droop"
echo "droop_n_mv = $&n_droop"
.endc

.end
