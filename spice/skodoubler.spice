.subckt skodoubler ac vmid vout vss en reg_en pgood
* bias, reference and supervision
xbias vout ibias vss bias
xref vout ibias vref ref_ok vss bandgap
xsup vout pgood ov pre_skip vss startup

* skip and balance loop
xskip vout vref skip_req ibias vss skip_cmp
xbal vout vmid mid_lo mid_hi ibias vss bal_cmp
xzcd ac vmid zc ibias vout vss zcd
xlogic zc skip_req pre_skip pgood ref_ok ov en reg_en mid_lo mid_hi act_p act_n drive vout vss logic

* p-side active diode
xswp ac vout gp nw drive vss switch_p
xcmpp ac vout gp nw vea_p act_p drive lim_p zc ibias vss cmp_p
xshp ac vout nw gp vea_p act_p lim_p pgood ibias vss sh_p

* n-side active diode
xswn ac vss gn pw vout drive switch_n
xcmpn ac vss gn pw vea_n act_n drive lim_n zc ibias vout cmp_n
xshn ac vss pw gn vea_n act_n lim_n pgood ibias vout sh_n

* damped decoupling of the die supply
xdecap vout vss decap

* wire estimates
cwire_ac ac 0 1p
cwire_zc zc 0 100f
cwire_ibias ibias 0 300f
cwire_vref vref 0 100f
cwire_drive drive 0 100f
.ends
