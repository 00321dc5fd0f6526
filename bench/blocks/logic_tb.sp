logic testbench

.param tper=147.5n
.csparam half={vdd/2}
.csparam tper={tper}

vsup supply 0 {vdd}
rsup supply vout 1

* zero crossings, 31 edges then held high
vzc zc_src 0 pwl(0n 0 73.25n 0 74.25n {vdd} 147n {vdd} 148n 0 220.75n 0 221.75n {vdd} 294.5n {vdd}
+ 295.5n 0 368.25n 0 369.25n {vdd} 442n {vdd} 443n 0 515.75n 0 516.75n {vdd} 589.5n {vdd} 590.5n 0
+ 663.25n 0 664.25n {vdd} 737n {vdd} 738n 0 810.75n 0 811.75n {vdd} 884.5n {vdd} 885.5n 0 958.25n 0
+ 959.25n {vdd} 1032n {vdd} 1033n 0 1105.75n 0 1106.75n {vdd} 1179.5n {vdd} 1180.5n 0 1253.25n 0
+ 1254.25n {vdd} 1327n {vdd} 1328n 0 1400.75n 0 1401.75n {vdd} 1474.5n {vdd} 1475.5n 0 1548.25n 0
+ 1549.25n {vdd} 1622n {vdd} 1623n 0 1695.75n 0 1696.75n {vdd} 1769.5n {vdd} 1770.5n 0 1843.25n 0
+ 1844.25n {vdd} 1917n {vdd} 1918n 0 1990.75n 0 1991.75n {vdd} 2064.5n {vdd} 2065.5n 0 2138.25n 0
+ 2139.25n {vdd} 2212n {vdd} 2213n 0 2285.75n 0 2286.75n {vdd})
rzc zc_src zc 1k
czc zc 0 120f

* control inputs, changed between crossings
vpgood pgood_src 0 pwl(0n 0 183.87n 0 184.88n {vdd} 1363.88n {vdd} 1364.88n 0 1437.62n 0
+ 1438.62n {vdd} 1585.12n {vdd} 1586.12n 0 1658.87n 0 1659.88n {vdd} 1865.38n {vdd} 1866.38n 0
+ 1905.94n 0 1906.94n {vdd})
ven en_src 0 pwl(0n {vdd} 626.37n {vdd} 627.38n 0 700.12n 0 701.12n {vdd})
vov ov_src 0 pwl(0n 0 773.88n 0 774.88n {vdd} 921.37n {vdd} 922.38n 0)
vreg_en reg_en_src 0 pwl(0n {vdd} 552.62n {vdd} 553.62n 0 626.37n 0 627.38n {vdd})
vref_ok ref_ok_src 0 pwl(0n {vdd} 478.87n {vdd} 479.88n 0 552.62n 0 553.62n {vdd} 2139.5n {vdd} 2140.5n 0)
vpre_skip pre_skip_src 0 pwl(0n 0 99.5n 0 100.5n {vdd} 399.5n {vdd} 400.5n 0 2139.5n 0 2140.5n {vdd}
+ 2249.5n {vdd} 2250.5n 0)
vskip_req skip_req_src 0 pwl(0n 0 331.38n 0 332.38n {vdd} 626.37n {vdd} 627.38n 0 2027.62n 0
+ 2028.62n {vdd} 2101.38n {vdd} 2102.37n 0)
vmid_lo mid_lo_src 0 pwl(0n 0 921.37n 0 922.38n {vdd} 1068.88n {vdd} 1069.88n 0 2027.62n 0
+ 2028.62n {vdd} 2175.12n {vdd} 2176.12n 0)
vmid_hi mid_hi_src 0 pwl(0n 0 1142.62n 0 1143.62n {vdd} 1290.12n {vdd} 1291.12n 0 2027.62n 0
+ 2028.62n {vdd} 2175.12n {vdd} 2176.12n 0)
rpgood pgood_src pgood 1k
ren en_src en 10k
rov ov_src ov 1k
rreg_en reg_en_src reg_en 10k
rref_ok ref_ok_src ref_ok 1k
rpre_skip pre_skip_src pre_skip 1k
rskip_req skip_req_src skip_req 1k
rmid_lo mid_lo_src mid_lo 1k
rmid_hi mid_hi_src mid_hi 1k

xdut zc skip_req pre_skip pgood ref_ok ov en reg_en mid_lo mid_hi act_p act_n drive vout 0 logic

* loads of act_p and act_n in the comparator and sample-and-hold
xlp1 act_p vout lp1 vout 0 gate_nand2
xlp2 act_p lp2 vout 0 gate_inv
xlp3 act_p vout vout lp3 vout 0 gate_nand3
cwire_p act_p 0 50f
xln1 act_n vout ln1 vout 0 gate_nand2
xln2 act_n ln2 vout 0 gate_inv
xln3 act_n vout vout ln3 vout 0 gate_nand3
cwire_n act_n 0 50f

* drive reaches two comparators and two switch blocks
xld1 drive vout ld1 vout 0 gate_nand2
xld2 drive ld2 vout 0 gate_inv
xld3 drive ld3 vout 0 gate_inv
xld4 drive ld4 vout 0 gate_inv
cwire_d drive 0 100f

.control
save v(zc) v(pgood) v(en) v(ov) v(reg_en) v(ref_ok) v(skip_req) v(pre_skip) v(mid_lo) v(mid_hi) v(act_p) v(act_n) v(drive) i(vsup)
tran 0.05n 3.3u 0 0.1n

* clocked and clear responses, supply current with the clock running and stopped
meas tran clk_to_act_p trig v(zc) val=$&half rise=2 targ v(act_p) val=$&half rise=1
meas tran clk_to_act_n trig v(zc) val=$&half fall=2 targ v(act_n) val=$&half rise=1
meas tran clear_to_act_p trig v(pgood) val=$&half fall=1 targ v(act_p) val=$&half fall=1 td=1.3u
meas tran ov_to_act_n trig v(ov) val=$&half rise=1 targ v(act_n) val=$&half fall=1 td=0.7u
meas tran i_clocked avg i(vsup) from=0.2u to=2.2u
meas tran i_quiet avg i(vsup) from=2.8u to=3.3u
let idd_clocked = -i_clocked
let idd_quiet = -i_quiet
set clk_p_v = "$&clk_to_act_p"
set clk_n_v = "$&clk_to_act_n"
set clear_v = "$&clear_to_act_p"
set ov_clear_v = "$&ov_to_act_n"
set idd_clocked_v = "$&idd_clocked"
set idd_quiet_v = "$&idd_quiet"

* reference model, checked every eighth of a period on an even time grid
* each edge at a multiple of tper/2 updates the state from the inputs 3 ns before it, pgood low or ov high clears it
linearize v(pgood) v(en) v(ov) v(reg_en) v(ref_ok) v(skip_req) v(pre_skip) v(mid_lo) v(mid_hi) v(act_p) v(act_n) v(drive)
let step = 0.05n
let errors = 0
let checks = 0
let state_p = 0
let state_n = 0
let edges = 0
let m = 0
while m < 64
  let tc = (2*m + 1)*tper/8
  let passed = floor((2*m + 1)/4)
  while edges < passed
    let ks = floor(((edges + 1)*tper/2 - 3n)/step + 0.5)
    let request = ((v(ref_ok)[ks] gt half) & (v(skip_req)[ks] gt half)) | (not (v(ref_ok)[ks] gt half) & (v(pre_skip)[ks] gt half))
    let skip = not (v(en)[ks] gt half) | (v(ov)[ks] gt half) | ((v(reg_en)[ks] gt half) & request)
    let enable = (v(pgood)[ks] gt half) & not skip
    if (edges % 2) eq 0
      let state_p = enable & not (v(mid_lo)[ks] gt half)
    else
      let state_n = enable & not (v(mid_hi)[ks] gt half)
    end
    let edges = edges + 1
  end
  let kc = floor(tc/step + 0.5)
  if (v(pgood)[kc] lt half) | (v(ov)[kc] gt half)
    let state_p = 0
    let state_n = 0
  end
  let high_p = v(act_p)[kc] gt half
  let high_n = v(act_n)[kc] gt half
  let drive_high = v(drive)[kc] gt half
  let drive_expected = (v(pgood)[kc] gt half) | (v(ov)[kc] gt half)
  let wrong = (high_p ne state_p) + (high_n ne state_n) + (drive_high ne drive_expected)
  if wrong > 0
    echo "mismatch at $&tc: act_p $&high_p act_n $&high_n drive $&drive_high, expected $&state_p $&state_n $&drive_expected"
  end
  let errors = errors + wrong
  let checks = checks + 3
  let m = m + 1
end

echo "clk_to_act_p = $clk_p_v"
echo "clk_to_act_n = $clk_n_v"
echo "clear_to_act_p = $clear_v"
echo "ov_to_act_n = $ov_clear_v"
echo "idd_clocked = $idd_clocked_v"
echo "idd_quiet = $idd_quiet_v"
echo "logic_checks = $&checks"
echo "logic_errors = $&errors"
.endc

.end
