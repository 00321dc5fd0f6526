.subckt logic zc skip_req pgood ref_ok ov en reg_en act_p act_n vout vss
* d = pgood & !(!en | ov | (reg_en & ref_ok & skip_req))
xs1 reg_en ref_ok skip_req regskip_n vout vss gate_nand3
xs2 en en_n vout vss gate_inv
xs3 ov en_n run vout vss gate_nor2
xs4 pgood run regskip_n d_n vout vss gate_nand3
xs5 d_n d vout vss gate_inv
xs6 pgood clear vout vss gate_inv

* clocks
xc1 zc zc_n vout vss gate_inv
xc2 zc_n zc_b vout vss gate_inv

* act_p on the rising crossing, act_n on the falling one
xfp d zc_b zc_n clear act_p vout vss logic_dff
xfn d zc_n zc_b clear act_n vout vss logic_dff
.ends

.subckt logic_dff d ck ck_n clear q vdd vss
* master, transparent while ck is low
xt1 d ck_n ck m1 vdd vss logic_tgate
xm2 m1 clear m2 vdd vss gate_nor2
xm3 m2 m3 vdd vss gate_inv
xt2 m3 ck ck_n m1 vdd vss logic_tgate
* slave, transparent while ck is high
xt3 m2 ck ck_n s1 vdd vss logic_tgate
xs2 s1 clear q vdd vss gate_nor2
xs3 q s3 vdd vss gate_inv
xt4 s3 ck_n ck s1 vdd vss logic_tgate
.ends

.subckt logic_tgate a on on_n b vdd vss
xn a on b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum pass device, the flip-flops run at 6.78 MHz
xp a on_n b vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2:1 to match the nmos
.ends
