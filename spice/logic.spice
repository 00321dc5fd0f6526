.subckt logic zc skip_req pre_skip pgood ref_ok ov en reg_en mid_lo mid_hi act_p act_n drive vout vss
* loop request, pre_skip until the reference has settled
xrefn ref_ok ref_n vout vss gate_inv
xselr skip_req ref_ok sel_r vout vss gate_nand2
xselp pre_skip ref_n sel_p vout vss gate_nand2
xreq sel_r sel_p req vout vss gate_nand2

* stop = !en | ov | (reg_en & req)
xrun ov reg_en req run vout vss logic_aoi21
xstop en run stop vout vss gate_nand2

* only the half-cycle that charges the lower capacitor is enabled
xdp stop mid_lo d_p vout vss gate_nor2
xdn stop mid_hi d_n vout vss gate_nor2

* ov clears both flip-flops at once, which ends a conduction in progress
xpgn pgood pgood_n vout vss gate_inv
xhold pgood_n ov armed vout vss gate_nor2
xclear armed clear vout vss gate_inv
xclock zc zc_n vout vss gate_inv wn=2 wp=4  $ fast zc_n keeps the master-slave overlap short

* act_p on the rising crossing, act_n on the falling one
xfp d_p zc zc_n armed clear act_p vout vss logic_dff
xfn d_n zc_n zc armed clear act_n vout vss logic_dff

* gate drivers enabled while pgood or ov is high, so ov also holds both switches off in passive mode
xdrv pgood ov drive_n vout vss gate_nor2
xdrvi drive_n drive vout vss gate_inv wn=4 wp=4  $ drives four block inputs, skewed low so drive stays low while vout is below a threshold
.ends

* y = !(a | b & c)
.subckt logic_aoi21 a b c y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x for the series pair
xpb y b mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xpa
xpc y c mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xpa
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, off the clock path
xnb y b n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xna
xnc n1 c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xna
.ends

* armed low forces the master to a captured 0 and clears q at once
.subckt logic_dff d ck ck_n armed clear q vdd vss
* master, open while ck is low
xt1 d ck_n ck m1 vdd vss logic_tgate
xm2 m1 armed m2 vdd vss gate_nand2
xm3 m2 m1 vdd vss logic_keeper

* slave, open while ck is high
xt2 m2 ck ck_n s1 vdd vss logic_tgate
xs2 s1 clear q vdd vss gate_nor2
xs3 q s1 vdd vss logic_keeper
.ends

.subckt logic_tgate a on on_n b vdd vss
xn a on b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum pass device, the flip-flops run at 6.78 MHz
xp a on_n b vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2:1 to match the nmos
.ends

* about a tenth of the pass gate's strength, so the pass gate overrides it on every write
.subckt logic_keeper a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak, overdriven by the pass gate
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak, overdriven by the pass gate
.ends
