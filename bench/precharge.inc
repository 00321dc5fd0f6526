* the stack held at vstart by the test fixture until the link starts
* the regulated decks start from the operating point (no uic), so bias, bandgap and offset holds are at their
* held-supply state at time 0, as after 16 us of holding from 0 V (IBIAS, VREF and VEA within 3 mV, tt); the
* loop-off decks (vcr, ovpeak, offset_loop) keep uic and a 2 to 3 us hold, as their figures need no REF_OK
vpre pre_src 0 {vstart}
spre pre_src vout_pin pre_on 0 fixture_switch
vpremid premid_src 0 {vstart/2}
spremid premid_src vmid_pin pre_on 0 fixture_switch
vpre_on pre_on 0 pwl(0 1 {tlink-20n} 1 {tlink-10n} 0)
.model fixture_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

* pgood held low for the first 2 us, so the controller leaves its reset state as after a start-up
spgood pgood vss pgood_hold 0 fixture_switch
vpgood_hold pgood_hold 0 pwl(0 1 2u 1 2.01u 0)
