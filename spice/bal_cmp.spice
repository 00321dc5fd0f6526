.subckt bal_cmp vout vmid mid_lo mid_hi ibias vss

* threshold string, taps at vout/2 plus and minus 60 mV
* every segment's body is tied to vss, so the supply ringing reaches the taps only through the string
xrhyst_top vout top vss sky130_fd_pr__res_high_po w=0.35 l=25.3  $ 10 mV hysteresis, shorted while mid_lo is high
xrtop1 top upper vss sky130_fd_pr__res_high_po w=0.35 l=1049  $ 0.75 uA string with the others
xrtop2 upper tap_hi vss sky130_fd_pr__res_high_po w=0.35 l=1049  $ as xrtop1
xrwindow tap_hi tap_lo vss sky130_fd_pr__res_high_po w=0.35 l=154.5  $ 120 mV at 3.3 V less the comparator offset
xrbot1 tap_lo lower vss sky130_fd_pr__res_high_po w=0.35 l=1049  $ as xrtop1
xrbot2 lower bottom vss sky130_fd_pr__res_high_po w=0.35 l=1049  $ as xrtop1
xrhyst_bot bottom vss vss sky130_fd_pr__res_high_po w=0.35 l=25.3  $ 10 mV hysteresis, shorted while mid_hi is high

* vmid filter
* the die's vmid rings a few hundred mV near 1 GHz after every switch edge, so both comparators see it through about 5 ns
xrfilter vmid vmid_f vss sky130_fd_pr__res_high_po w=0.35 l=40  $ 40 kohm
xcfilter vmid_f vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF

* hysteresis switches
xswlo top lo_out_n vout vout sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ ron well under the 26 kohm segment
xswhi bottom mid_hi vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ ron well under the 26 kohm segment

* low comparator, vmid_f below tap_lo
* the cross pair is weaker than the diodes, so stage one has gain but no hysteresis of its own
xlotail lo_tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA from ibias
xloin1 lo_left tap_lo lo_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16  $ weak inversion for gm, shared drain
xloin2 lo_right vmid_f lo_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16  $ matches xloin1
xlodiode1 lo_left lo_left vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ small, for a light stage one node
xlodiode2 lo_right lo_right vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ matches xlodiode1
xlocross1 lo_left lo_right vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ half the diode, gain of about 6
xlocross2 lo_right lo_left vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ matches xlocross1

* second stage, push-pull into lo_out
xlosense1 lo_fold lo_right vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ 0.45 uA at balance
xlosense2 lo_out lo_left vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ matches xlosense1
xlofold lo_fold lo_fold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ mirror for the single output
xlopull lo_out lo_fold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ matches xlofold

* output
xloinv1p lo_out_n lo_out vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, least load on lo_out
xloinv1n lo_out_n lo_out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xloinv2p mid_lo lo_out_n vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the logic
xloinv2n mid_lo lo_out_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the pmos

* high comparator, vmid_f above tap_hi
xhitail hi_tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA from ibias
xhiin1 hi_left vmid_f hi_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16  $ as xloin1
xhiin2 hi_right tap_hi hi_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16  $ matches xhiin1
xhidiode1 hi_left hi_left vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as xlodiode1
xhidiode2 hi_right hi_right vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ matches xhidiode1
xhicross1 hi_left hi_right vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as xlocross1
xhicross2 hi_right hi_left vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ matches xhicross1

* second stage, push-pull into hi_out
xhisense1 hi_fold hi_right vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ as xlosense1
xhisense2 hi_out hi_left vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ matches xhisense1
xhifold hi_fold hi_fold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ as xlofold
xhipull hi_out hi_fold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=1 ad=0.16 as=0.16 pd=1.68 ps=1.68  $ matches xhifold

* output
xhiinv1p hi_out_n hi_out vout vout sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ as xloinv1p
xhiinv1n hi_out_n hi_out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xhiinv2p mid_hi hi_out_n vout vout sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xloinv2p
xhiinv2n mid_hi hi_out_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the pmos
.ends
