offset_range testbench

* bias reference
ibref 0 ibias dc 1u
xmbias ibias ibias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

vsup vout 0 {vdd}
vpgood pgood_src 0 {vdd}
rpgood pgood_src pgood 10k
vact act_src 0 {vdd}
ract act_src act 10k
vzc zc_src 0 0
rzc zc_src zc 10k

* both switches held on, so each offset current is steered into its comparator input
vgp gp_src 0 0
rgp gp_src gp 1
vgn gn_src 0 {vdd}
rgn gn_src gn 1
vacp acp_src 0 {vdd}
racp acp_src acp 1
racn 0 acn 1

* offset control voltages, p side against vout and n side against vss
vveap vout veap dc 1
vvean vean 0 dc 1

xcmpp acp vout gp vout veap act pgood lim_p zc ibias 0 cmp_p
xcmpn acn 0 gn 0 vean act pgood lim_n zc ibias vout cmp_n

.control
save v(vout) v(xcmpp.ovs) v(xcmpn.ovs)

* the offset is twice the degeneration current times 15 kohm, so 3/8 of the drop across the 80 kohm
* degeneration of the same resistor kind, at every corner
dc vveap 0.3 2.1 1m
let off_p = 0.375 * (v(vout) - v(xcmpp.ovs))
meas dc vea_p_zero find v-sweep when off_p=1m
meas dc vea_p_mid find v-sweep when off_p=75m
meas dc vea_p_full find v-sweep when off_p=150m
let slope_p = 0.075 / (vea_p_full - vea_p_mid)
echo "vea_p_zero = $&vea_p_zero"
echo "vea_p_mid = $&vea_p_mid"
echo "vea_p_full = $&vea_p_full"
echo "offset_per_vea_p = $&slope_p"

dc vvean 0.2 1.9 1m
let off_n = 0.375 * v(xcmpn.ovs)
meas dc vea_n_zero find v-sweep when off_n=1m
meas dc vea_n_mid find v-sweep when off_n=75m
meas dc vea_n_full find v-sweep when off_n=150m
let slope_n = 0.075 / (vea_n_full - vea_n_mid)
echo "vea_n_zero = $&vea_n_zero"
echo "vea_n_mid = $&vea_n_mid"
echo "vea_n_full = $&vea_n_full"
echo "offset_per_vea_n = $&slope_n"
.endc

.end
