proc on_grid {value} {
    format %.3fum [expr {round($value * 200.0) / 200.0}]
}

proc mark {x1 y1 x2 y2} {
    box [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
}

proc rect {layer x1 y1 x2 y2} {
    mark $x1 $y1 $x2 $y2
    paint $layer
}

proc square {x y half} {
    list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via cut with wider metal around it, on both metals unless listed
proc via {level x1 y1 x2 y2 {metals {}} {dx {}} {dy {}}} {
    if {$metals eq ""} {
        set metals [list metal$level metal[expr {$level + 1}]]
    }
    if {$dx eq ""} {
        set dx [expr {$level == 1 ? 0.03 : 0.05}]
    }
    if {$dy eq ""} {
        set dy $dx
    }
    foreach layer $metals {
        rect $layer [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }
    rect via$level $x1 $y1 $x2 $y2
}

proc port_label {net index layer x1 y1 x2 y2} {
    mark $x1 $y1 $x2 $y2
    label $net c $layer
    port make $index
}

# generated device with its origin at (x, y)
# the generator places its outline corner at the box, so the instance is put back by its origin
proc place {device name x y params} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    set cell [instance list celldef $name]
    select cell $name
    delete
    mark $x $y $x $y
    getcell $cell child 0 0
    identify $name
}

# four-sided ring, each layer inset from the sides and further along them
proc ring {kind x1 y1 x2 y2 width layers} {
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach {layer inset along} $layers {
        set layer [string map [list tap mv${kind}subdiff contact mv${kind}subdiffc] $layer]
        foreach side $sides {
            lassign $side a b c d
            set dx [expr {$c - $a > $d - $b ? $along : 0}]
            set dy [expr {$c - $a > $d - $b ? 0 : $along}]
            rect $layer [expr {$a + $inset + $dx}] [expr {$b + $inset + $dy}] \
                [expr {$c - $inset - $dx}] [expr {$d - $inset - $dy}]
        }
    }
}

# strip nets repeating a pattern
proc strips {count args} {
    set strips {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend strips [lindex $args [expr {$k % [llength $args]}]]
    }
    return $strips
}

# terminal to be joined to its track in the channel above
proc stub {net x y width} {
    global band stubs
    lappend stubs [list $band $net $x $y $width]
}

# source and drain straps, "-" leaves a strip open
proc straps {strips x pitch y1 y2 width {stub_width {}}} {
    if {$stub_width eq ""} {
        set stub_width $width
    }
    foreach net $strips {
        if {$net ne "-"} {
            rect metal1 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
            rect via1 [expr {$x - $width / 2.0}] [expr {$y1 + 0.03}] [expr {$x + $width / 2.0}] [expr {$y2 - 0.03}]
            stub $net $x $y1 $stub_width
        }
        set x [expr {$x + $pitch}]
    }
}

# via1 pad on a metal1 strap or tap, with its stub
proc pad {net x y} {
    via 1 {*}[square $x $y 0.13] metal1 0 0.05
    stub $net $x [expr {$y - 0.16}] 0.3
}

# 5 V transistor by the top left of its guard ring, with its risers
proc mos {type name w l nf xleft ytop drain gate source bulk} {
    set pitch [expr {$l + 0.29}]
    set halfwidth [expr {$nf * $pitch / 2.0 + 0.67}]
    if {$type eq "pfet"} {
        lassign [list [expr {$w / 2.0 + 0.835}] 1.015 0.205] halfheight diffedge gatelow
    } else {
        lassign [list [expr {$w / 2.0 + 0.81}] 0.965 0.16] halfheight diffedge gatelow
    }
    set xc [expr {$xleft + $halfwidth}]
    place ${type}_g5v0d10v5 $name $xc [expr {$ytop - $halfheight}] [list w $w l $l nf $nf botc 0 viagt 100]

    set top [expr {$ytop - $diffedge}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$xc + ($i - $nf / 2.0) * $pitch}]
        via 1 [expr {$x - 0.13}] [expr {$top - 0.3}] [expr {$x + 0.13}] [expr {$top - 0.04}]
        riser $x [expr {$top - 0.3}] [expr {$i % 2 == 0 ? $drain : $source}]
    }
    set glow [expr {$top + $gatelow}]
    rect metal1 [expr {$xc - $nf / 2.0 * $pitch + 0.145}] $glow [expr {$x + 0.71}] [expr {$glow + 0.26}]
    via 1 [expr {$x + 0.42}] $glow [expr {$x + 0.68}] [expr {$glow + 0.26}]
    riser [expr {$x + 0.55}] $glow $gate
    if {$bulk ne ""} {
        set x [expr {$xleft + 0.15}]
        via 1 {*}[square $x $ytop 0.13]
        riser $x [expr {$ytop - 0.13}] $bulk
    }
    return [expr {$xleft + 2 * $halfwidth}]
}

# transistors side by side, the first ring tied to bulk
proc mos_row {type x ytop bulk devices {gap 0.8}} {
    foreach {name w l nf drain gate source} $devices {
        set x [expr {[mos $type $name $w $l $nf $x $ytop $drain $gate $source $bulk] + $gap}]
        set bulk {}
    }
    return $x
}

# channel tracks at a 1.1 um pitch
proc switch_tracks {nets y} {
    global tracks
    set tracks {}
    set k 0
    foreach net $nets {
        dict set tracks $net [expr {$y + 1.1 * $k}]
        incr k
    }
    return [expr {$y + 1.1 * $k}]
}

# m2 riser from (x, y) up to a channel track, with its via2
proc riser {x y net} {
    global tracks
    set ytrack [dict get $tracks $net]
    rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$ytrack + 0.25}]
    rect via2 {*}[square $x $ytrack 0.14]
}

# high-po snake with both heads at the bottom, risers over the body
proc snake {name l nx xleft ytop a b} {
    set halfwidth [expr {($nx - 1) * 0.83 / 2.0 + 0.74}]
    set halfheight [expr {$l / 2.0 + 0.565}]
    place res_high_po_0p35 $name [expr {$xleft + $halfwidth}] [expr {$ytop - $halfheight}] \
        [list l $l nx $nx snake 1 viagt 100]
    set yhead [expr {$ytop - $halfheight - $l / 2.0 + 1.08}]
    foreach x [list [expr {$xleft + 0.74}] [expr {$xleft + 2 * $halfwidth - 0.74}]] net [list $a $b] {
        rect mcon [expr {$x - 0.085}] [expr {$yhead - 0.8}] [expr {$x + 0.085}] [expr {$yhead + 0.8}]
        rect metal1 [expr {$x - 0.145}] [expr {$yhead - 0.86}] [expr {$x + 0.145}] [expr {$yhead + 0.86}]
        via 1 {*}[square $x $yhead 0.13]
        riser $x [expr {$yhead - 0.13}] $net
    }
    set x [expr {$xleft + 0.23}]
    via 1 {*}[square $x $ytop 0.13]
    riser $x [expr {$ytop - 0.13}] vss
    return [expr {$xleft + 2 * $halfwidth}]
}

# mim array, plates joined except xcr on metal4
proc cap_array {x y rows cols corner} {
    set pitchx 33.06
    set pitchy 31.6
    set centres {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            set name [expr {"$row $col" eq $corner ? "xcr" : "xcb_$row$col"}]
            set cx [expr {$x + $col * $pitchx + 15.93}]
            set cy [expr {$y + $row * $pitchy + 15.2}]
            place cap_mim_m3_1 $name $cx $cy {w 30 l 30}
            dict set centres $name [list $cx $cy]
            if {$col < $cols - 1} {
                rect metal3 [expr {$cx + 15.0}] [expr {$cy - 10.0}] [expr {$cx + $pitchx - 15.0}] [expr {$cy + 10.0}]
            }
            if {$row < $rows - 1} {
                rect metal3 [expr {$cx - 10.0}] [expr {$cy + 14.5}] [expr {$cx + 10.0}] [expr {$cy + $pitchy - 14.5}]
                if {"$row $col" ne $corner && "[expr {$row + 1}] $col" ne $corner} {
                    rect metal4 [expr {$cx - 6.0}] [expr {$cy + 14.0}] [expr {$cx + 2.0}] [expr {$cy + $pitchy - 14.0}]
                }
            }
        }
    }
    return $centres
}

# power switch rows of 50 fingers
proc switch_rows {type rows xring ybase above below gatebus} {
    if {$type eq "pfet"} {
        lassign {11.01 9.9 1.01 0.205} halfheight strap diffedge gatelow
    } else {
        lassign {10.965 9.85 0.965 0.16} halfheight strap diffedge gatelow
    }
    set nf 50
    set pitch 0.79
    set halfwidth [expr {$nf * $pitch / 2.0 + 0.67}]
    set xc [expr {$xring + $halfwidth}]
    set centers {}
    for {set row 0} {$row < $rows} {incr row} {
        set yc [expr {$ybase + $halfheight + 2 * $halfheight * $row}]
        lappend centers $yc
        place ${type}_g5v0d10v5 xs_$row $xc $yc [list w 20 l 0.5 nf $nf viagr 100]
    }
    set xfirst [expr {$xc - $nf * $pitch / 2.0}]
    set xlast [expr {$xc + $nf * $pitch / 2.0}]

    # source and drain straps on both sides of each row centre
    lassign $above abovenet abovebus
    lassign $below belownet belowbus
    set straps {}
    foreach yc $centers {
        foreach {net bus y1 y2 vialow} [list $abovenet $abovebus [expr {$yc + 0.3}] [expr {$yc + $strap}] 0 \
                                            $belownet $belowbus [expr {$yc - $strap}] [expr {$yc - 0.3}] 1] {
            rect metal2 0.3 $y1 [expr {$xlast + 0.3}] $y2
            rect metal3 0.3 $y1 [expr {$xlast + 0.3}] $y2
            for {set i 0} {$i <= $nf} {incr i} {
                set x [expr {$xfirst + $i * $pitch}]
                if {$i % 2 == $vialow} {
                    via 1 [expr {$x - 0.13}] [expr {$y1 + 0.2}] [expr {$x + 0.13}] [expr {$y2 - 0.2}]
                } else {
                    via 2 [expr {$x - 0.16}] [expr {$y1 + 0.2}] [expr {$x + 0.16}] [expr {$y2 - 0.2}]
                }
            }
            lappend straps $net $y1 $y2
            via 3 [expr {[lindex $bus 0] + 0.5}] [expr {$y1 + 0.2}] [expr {[lindex $bus 1] - 0.5}] [expr {$y2 - 0.2}]
        }
    }

    # gate bands between the rows
    set bands {}
    lappend bands [list [expr {$ybase + $diffedge - 1.1}] [expr {$ybase + $diffedge - $gatelow}]]
    foreach yc [lrange $centers 0 end-1] {
        lappend bands [list [expr {$yc + 10 + $gatelow}] [expr {$yc + 2 * $halfheight - 10 - $gatelow}]]
    }
    set yc [lindex $centers end]
    lappend bands [list [expr {$yc + 10 + $gatelow}] [expr {$yc + 11.1}]]
    lassign $gatebus g1 g2
    foreach gate $bands {
        lassign $gate y1 y2
        rect metal1 [expr {$xfirst - 0.1}] $y1 [expr {$xlast - 0.15}] $y2
        rect metal2 $g1 $y1 [expr {$xlast - 0.15}] $y2
        via 1 [expr {$xfirst + 0.3}] [expr {$y1 + 0.06}] [expr {$xlast - 0.5}] [expr {$y2 - 0.06}]
        rect metal3 [expr {$g1 + 0.2}] [expr {$y1 + 0.1}] [expr {$g2 - 0.2}] [expr {$y2 - 0.1}]
        via 2 [expr {$g1 + 2.6}] [expr {$y1 + 0.15}] [expr {$g2 - 0.3}] [expr {$y2 - 0.15}]
        via 3 [expr {$g1 + 0.3}] [expr {$y1 + 0.15}] [expr {$g1 + 2.2}] [expr {$y2 - 0.15}]
    }
    return [dict create xwell [expr {$xc + $halfwidth}] ytop [expr {$ybase + 2 * $halfheight * $rows}] straps $straps]
}

# channel tracks, bus taps and ports
proc switch_buses {nets xend ychannel straps buses ports} {
    global tracks
    foreach net $nets {
        set y [dict get $tracks $net]
        rect metal3 0.3 [expr {$y - 0.25}] $xend [expr {$y + 0.25}]
    }
    dict for {net bus} $buses {
        lassign $bus x1 x2
        set y [dict get $tracks $net]
        rect metal4 $x1 0.0 $x2 $ychannel
        rect metal5 $x1 0.0 $x2 $ychannel
        foreach {other y1 y2} $straps {
            if {$other ne $net} {
                rect via4 [expr {$x1 + 0.6}] [expr {$y1 + 0.5}] [expr {$x2 - 0.6}] [expr {$y2 - 0.5}]
            }
        }
        via 3 [expr {$x1 + 0.5}] [expr {$y - 0.16}] [expr {$x2 - 0.5}] [expr {$y + 0.16}]
    }
    set index 1
    foreach net $ports {
        if {[dict exists $buses $net]} {
            lassign [dict get $buses $net] x1 x2
            set area [list $x1 0.0 $x2 $ychannel]
            set layer metal5
        } else {
            set y [dict get $tracks $net]
            set area [list 0.3 [expr {$y - 0.25}] 1.3 [expr {$y + 0.25}]]
            set layer metal3
        }
        rect $layer {*}$area
        port_label $net $index $layer {*}$area
        incr index
    }
}

# deep n-well with its n-well ring and n-tap, metal on the top side only
proc isolation {x1 y1 x2 y2} {
    rect dnwell $x1 $y1 $x2 $y2
    ring n [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}] 1.43 {nwell 0 0}
    ring n [expr {$x1 + 0.065}] [expr {$y1 + 0.065}] [expr {$x2 - 0.065}] [expr {$y2 - 0.065}] 0.5 \
        {tap 0 0 locali 0.085 0 contact 0.165 0}
    set tx1 [expr {$x1 + 0.315}]
    set tx2 [expr {$x2 - 0.315}]
    set ty2 [expr {$y2 - 0.315}]
    rect metal1 [expr {$tx1 + 0.5}] [expr {$ty2 - 0.175}] [expr {$tx2 - 0.5}] [expr {$ty2 + 0.175}]
    rect mcon [expr {$tx1 + 0.6}] [expr {$ty2 - 0.085}] [expr {$tx2 - 0.6}] [expr {$ty2 + 0.085}]
    return $ty2
}

proc draw_switch_p {} {
    global tracks

    # power device, six rows of 50 fingers with shared rings
    set acbus {0.0 12.0}
    set voutbus {14.0 26.0}
    set gpbus {28.0 34.0}
    set ybase 1.0
    set power [switch_rows pfet 6 36.0 $ybase [list ac $acbus] [list vout $voutbus] $gpbus]
    set ytopring [dict get $power ytop]

    # small devices, tops aligned under the routing channel
    set ytop [expr {$ytopring + 26.0}]
    set nets {vss nw vout ac gp pgood en acb cmid acg bias ref mult bot}
    set ychannel [switch_tracks $nets [expr {$ytop + 1.6}]]

    # well tie of the power device
    set xnw [dict get $power xwell]
    rect metal1 [expr {$xnw - 0.115}] [expr {$ybase + 0.5}] [expr {$xnw + 0.115}] [expr {$ytopring - 0.5}]
    via 1 [expr {$xnw - 0.13}] [expr {$ytopring - 0.8}] [expr {$xnw + 0.13}] [expr {$ytopring - 0.54}]
    riser $xnw [expr {$ytopring - 0.8}] nw

    # bias replica beside the switch rows
    set x [mos_row pfet [expr {$xnw + 3.0}] $ytop vout {xrep 20 0.5 10 ref mult vout} 3.0]

    # well selection and gate ties, n-well at nw
    set x [mos_row pfet $x $ytop nw {
        xwa 20 0.5 1 nw vout ac
        xwb 20 0.5 1 nw ac vout
        xta 20 0.5 2 gp ac vout
        xtb 20 0.5 3 bias acb gp
        xcup 8 0.5 1 acb ac nw
        xenp 1 8 1 en pgood nw
        xcoff 1 2 1 acb en nw
        xpass 1 2 1 acg acb ac
    }]

    # follower in its own well
    set x [mos_row pfet [expr {$x + 3.0}] $ytop bias {xfol 20 0.5 25 vss ref bias} 3.0]

    # nmos on the substrate
    set x [mos_row nfet $x $ytop vss {
        xtbn 20 0.5 1 gp acg bias
        xtc 10 0.5 1 bias ac vout
        xenn 2 0.5 1 en pgood vss
        xcdn 2 2 1 acb ac cmid
        xcen 2 2 1 cmid en vss
        xpdn 1 0.5 1 acg acb vss
        xbot 1 0.5 1 bot en vss
    }]
    set x [expr {$x + 3.0}]

    # bias divider and pull-up resistors
    foreach {name l nx a b} {
        xr1 41.72 24 vout mult
        xr2 41.89 12 mult ref
        xrs 25.94 4 ref bot
        xrup 40.76 16 vout bias
    } {
        set x [expr {[snake $name $l $nx $x $ytop $a $b] + 1.5}]
    }
    set xend $x

    # capacitor array, xcb in eleven units and xcr in the corner
    set caps [cap_array [expr {$xnw + 4.0}] 4.0 3 4 {0 3}]
    foreach col {0 1 2 3} {
        lassign [dict get $caps xcb_2$col] cx cy
        set y [dict get $tracks bias]
        rect metal4 [expr {$cx - 6.0}] [expr {$cy + 14.0}] [expr {$cx - 4.0}] $y
        via 3 {*}[square [expr {$cx - 5.0}] $y 0.16]
        set y [dict get $tracks vout]
        rect metal4 [expr {$cx + 15.43}] [expr {$cy + 14.0}] [expr {$cx + 16.43}] $y
        via 3 {*}[square [expr {$cx + 15.93}] $y 0.16]
    }
    lassign [dict get $caps xcr] cx cy
    set xref [expr {$cx + 18.0}]
    set y [dict get $tracks ref]
    rect metal4 [expr {$cx - 2.0}] 1.0 [expr {$cx + 2.0}] [expr {$cy - 14.0}]
    rect metal4 [expr {$cx - 2.0}] 1.0 [expr {$xref + 1.0}] 2.0
    rect metal4 $xref 1.0 [expr {$xref + 1.0}] $y
    via 3 {*}[square [expr {$xref + 0.5}] $y 0.16]
    set xend [expr {max($xend, $xref + 2.0)}]

    switch_buses $nets $xend $ychannel [dict get $power straps] \
        [list ac $acbus vout $voutbus gp $gpbus] {ac vout gp nw pgood vss}
}

proc draw_switch_n {} {
    global tracks

    # power device, two rows of 50 fingers in the isolated p-well
    set acbus {0.0 12.0}
    set vssbus {14.0 26.0}
    set gnbus {28.0 34.0}
    set xring 39.5
    set ybase 3.8
    set power [switch_rows nfet 2 $xring $ybase [list ac $acbus] [list vss $vssbus] $gnbus]
    set ytopring [dict get $power ytop]

    # routing channel over the small devices
    set ytop $ytopring
    set nets {vss pw vout ac gn pgood pgb dis cmid acb acg bias feed ref mult}
    set ychannel [switch_tracks $nets [expr {$ytop + 4.6}]]

    # isolated p-well of the switch and its well selection
    set xpw [dict get $power xwell]
    rect metal1 [expr {$xpw - 0.115}] [expr {$ybase + 0.5}] [expr {$xpw + 0.115}] [expr {$ytopring - 0.5}]
    via 1 [expr {$xpw - 0.13}] [expr {$ytopring - 0.8}] [expr {$xpw + 0.13}] [expr {$ytopring - 0.54}]
    riser $xpw [expr {$ytopring - 0.8}] pw
    set x [mos_row nfet [expr {$xpw + 1.5}] $ytop pw {
        xwa 10 0.5 1 pw vss ac
        xwb 10 0.5 1 pw ac vss
        xta 20 0.5 1 gn ac vss
        xtb 20 0.5 1 bias acb gn
        xcdn 4 0.5 1 acb ac pw
        xcoff 1 0.5 1 acb dis pw
        xdn 1 4 1 dis pgb pw
        xpass 1 2 1 acg pgb ac
    }]
    set xdeep2 [expr {$x + 2.2}]
    set ytie [isolation [expr {$xring - 3.0}] [expr {$ybase - 2.8}] $xdeep2 [expr {$ytop + 2.6}]]
    set x [expr {$xring - 1.5}]
    via 1 {*}[square $x $ytie 0.13]
    riser $x [expr {$ytie - 0.13}] vout

    # bias replica on the substrate, beside the switch rows
    set x [mos_row nfet [expr {$xdeep2 + 5.5}] $ytop vss {xrep 20 0.5 3 ref mult vss}]
    set x [mos_row nfet $x $ytop {} {xpgn 1 0.5 1 pgb pgood vss} 3.0]

    # pmos with the n-well at vout
    set x [mos_row pfet $x $ytop vout {
        xpgp 1 0.5 1 pgb pgood vout
        xdp 2 0.5 1 dis pgb vout
        xen 1 0.5 1 feed pgood vout
        xcup1 2 1 1 cmid dis vout
        xcup2 2 1 1 acb ac cmid
        xpup 1 0.5 1 acg pgb vout
        xtbp 10 0.5 1 gn acg bias
        xtc 10 0.5 1 bias ac vss
    }]

    # follower in its own isolated p-well
    set xdeep [expr {$x + 5.0}]
    set xdeep2 [mos_row nfet [expr {$xdeep + 3.0}] $ytop bias {xfol 20 0.5 25 vout ref bias} 3.0]
    set ytie [isolation $xdeep [expr {$ytop - 24.6}] $xdeep2 [expr {$ytop + 2.6}]]
    set x [expr {$xdeep + 1.5}]
    via 1 {*}[square $x $ytie 0.13]
    riser $x [expr {$ytie - 0.13}] vout
    set x [expr {$xdeep2 + 5.0}]

    # bias resistors
    foreach {name l nx a b} {
        xrf 41.72 24 feed ref
        xr1 40.76 16 ref mult
        xr2 41.72 24 mult vss
        xrdn 25.41 8 bias vss
    } {
        set x [expr {[snake $name $l $nx $x $ytop $a $b] + 1.5}]
    }
    set xend $x

    # capacitor array over the channel, xcb in eleven units and xcr in the corner
    set xcap [expr {$xring - 2.5}]
    set caps [cap_array $xcap [expr {$ychannel + 2.0}] 2 6 {1 0}]
    foreach col {0 1 2 3 4 5} {
        lassign [dict get $caps xcb_0$col] cx cy
        set y [dict get $tracks bias]
        rect metal4 [expr {$cx - 6.0}] $y [expr {$cx - 4.0}] [expr {$cy - 14.0}]
        via 3 {*}[square [expr {$cx - 5.0}] $y 0.16]
        set y [dict get $tracks vss]
        rect metal4 [expr {$cx + 15.43}] $y [expr {$cx + 16.43}] [expr {$cy - 14.0}]
        via 3 {*}[square [expr {$cx + 15.93}] $y 0.16]
    }
    lassign [dict get $caps xcr] cx cy
    set xref [expr {$xcap - 2.0}]
    set ytop2 [expr {$cy + 18.2}]
    set y [dict get $tracks ref]
    rect metal4 [expr {$cx - 2.0}] [expr {$cy + 14.0}] [expr {$cx + 2.0}] $ytop2
    rect metal4 $xref [expr {$ytop2 - 1.0}] [expr {$cx + 2.0}] $ytop2
    rect metal4 $xref $y [expr {$xref + 1.0}] $ytop2
    via 3 {*}[square [expr {$xref + 0.5}] $y 0.16]

    switch_buses $nets $xend $ychannel [dict get $power straps] \
        [list ac $acbus vss $vssbus gn $gnbus] {ac vss gn pw vout pgood}
}

# transistor by its left strip and diffusion top, gate contact on the right
proc fet_top {name type w l nf gate strips xl ytop} {
    set pitch [expr {$l + 0.29}]
    place ${type}_g5v0d10v5 $name [expr {$xl + $nf * $pitch / 2.0}] [expr {$ytop - $w / 2.0}] \
        [list w $w l $l nf $nf guard 0]

    # driver fingers get wider stubs
    straps $strips $xl $pitch [expr {$ytop - $w}] $ytop 0.26 [expr {$w >= 10 ? 0.5 : 0.3}]
    set xg [expr {$xl + $nf * $pitch + 0.6}]
    rect metal1 [expr {$xl + 0.3}] [expr {$ytop + 0.16}] [expr {$xg + 0.2}] [expr {$ytop + 0.5}]
    pad $gate $xg [expr {$ytop + 0.33}]
    return [expr {$xg + 0.8}]
}

# one pmos in an n-well of its own, ringed to the height ring_top and tied to the net tie;
# returns the right edge of the ring
proc fet_own_well {name w l gate strips x ytop depth ring_top tie tap} {
    set x_end [fet_top $name pfet $w $l 1 $gate $strips $x $ytop]
    rect nwell [expr {$x - 2.8}] [expr {$ytop - $depth - 0.5}] [expr {$x_end + 1.3}] [expr {$ring_top + 0.5}]
    ring n [expr {$x - 2.3}] [expr {$ytop - $depth}] [expr {$x_end + 0.8}] $ring_top 0.6 $tap
    pad $tie [expr {$x - 2.0}] [expr {$ring_top - 0.3}]
    return [expr {$x_end + 0.8}]
}

# band of transistors, tops aligned
proc fet_row {type x ytop devices} {
    foreach device $devices {
        lassign $device name w l nf gate strips
        set x [expr {[fet_top $name $type $w $l $nf $gate $strips $x $ytop] + 0.6}]
    }
    return $x
}

# high-po segment, terminals at y = cy +- (l/2 + 1)
proc segment_end {cy l side} {
    return [expr {$cy + $side * ($l / 2.0 + 1.0)}]
}

# series segments at a 1.5 um pitch, both terminals on top (even count)
proc segment_chain {name l count x0 cy netfirst netlast} {
    for {set k 0} {$k < $count} {incr k} {
        place res_high_po_0p35 ${name}_$k [expr {$x0 + 1.5 * $k}] $cy [list l $l guard 0]
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        set y [segment_end $cy $l [expr {($k % 2) ? 1 : -1}]]
        rect metal1 [expr {$x0 + 1.5 * $k - 0.125}] [expr {$y - 0.2}] [expr {$x0 + 1.5 * ($k + 1) + 0.125}] [expr {$y + 0.2}]
    }
    set ytop [segment_end $cy $l 1]
    foreach {x net} [list $x0 $netfirst [expr {$x0 + 1.5 * ($count - 1)}] $netlast] {
        pad $net $x $ytop
    }
}

# metal3 tracks above the current band, in rows from the bottom up
# nets that share a row must not overlap along x
proc band_channel {ybase rows} {
    global band band_track
    set y $ybase
    foreach row $rows {
        set height 0.4
        foreach item $row {
            lassign [split $item :] net width
            if {$width ne "" && $width > $height} {
                set height $width
            }
        }
        foreach item $row {
            lassign [split $item :] net width
            if {$width eq ""} {
                set width 0.4
            }
            set band_track($band,$net) [list [expr {$y + $height / 2.0}] $width]
        }
        set y [expr {$y + $height + 0.5}]
    }
    return $y
}

# stubs, metal4 columns and band tracks
proc band_wiring {columns edges xleft xright} {
    global stubs band_track

    foreach pin $stubs {
        lassign $pin band net x ybot width
        if {![info exists band_track($band,$net)]} {
            error "no track for $net in band $band"
        }
        lassign $band_track($band,$net) ty
        lappend span($band,$net) $x
        if {$ybot eq ""} {
            continue
        }
        rect metal2 [expr {$x - $width / 2.0}] $ybot [expr {$x + $width / 2.0}] [expr {$ty + 0.2}]
        rect via2 [expr {$x - $width / 2.0}] [expr {$ty - 0.15}] [expr {$x + $width / 2.0}] [expr {$ty + 0.15}]
    }

    foreach entry $columns {
        lassign $entry net x width
        set ys {}
        foreach key [array names band_track "*,$net"] {
            lassign $band_track($key) ty tw
            lappend span($key) [expr {$x - $width / 2.0 + 0.2}] [expr {$x + $width / 2.0 - 0.2}]
            lappend ys [expr {$ty - $tw / 2.0}] [expr {$ty + $tw / 2.0}]
            for {set dx [expr {-$width / 2.0 + 0.2}]} {$dx <= $width / 2.0 - 0.2 + 1e-6} {set dx [expr {$dx + 0.5}]} {
                for {set dy [expr {-$tw / 2.0 + 0.2}]} {$dy <= $tw / 2.0 - 0.2 + 1e-6} {set dy [expr {$dy + 0.5}]} {
                    rect via3 {*}[square [expr {$x + $dx}] [expr {$ty + $dy}] 0.16]
                }
            }
        }
        set ys [lsort -real $ys]
        rect metal4 [expr {$x - $width / 2.0}] [lindex $ys 0] [expr {$x + $width / 2.0}] [lindex $ys end]
    }

    foreach entry $edges {
        lassign $entry band net side
        lappend span($band,$net) [expr {$side eq "left" ? $xleft : $xright}]
    }

    foreach key [array names span] {
        set xs [lsort -real $span($key)]
        lassign $band_track($key) ty tw
        rect metal3 [expr {[lindex $xs 0] - 0.35}] [expr {$ty - $tw / 2.0}] [expr {[lindex $xs end] + 0.35}] [expr {$ty + $tw / 2.0}]
    }
}

proc draw_cmp_p {} {
    global band band_track
    set x0 2.0
    set tap {tap 0 0 locali 0 0 metal1 0 0 contact 0.15 0 viali 0.15 0}

    # vout well: pull-ups, latch and integrator capacitor
    set ring_b_bottom 0.5
    set ytop_b [expr {$ring_b_bottom + 12.5}]
    set band b
    set x [fet_row pfet $x0 $ytop_b [list \
        [list xdn2p 10 0.5 4 dnb {vout dn vout dn vout}] \
        [list xdn1p 8 0.5 2 q {vout dnb vout}] \
        [list xg1p 1 0.5 1 gp {gon vout}] \
        [list xg2p 0.5 0.5 1 gon {offen_n vout}] \
        [list xg3p 2 0.5 1 offen_n {offen vout}] \
        [list xrz1 4 0.5 1 offen_n {vout rz}] \
        [list xrz2 4 0.5 1 req {rz qb}] \
        [list xre 2 0.5 1 en {qb vout}] \
        [list xqp 6 0.5 1 qb {q vout}] \
        [list xqk 0.42 2 1 q {qb vout}] \
        [list xdz 1 0.5 1 zc {done_n vout}] \
        [list xdip 2 0.5 1 done_n {done vout}] \
        [list xdk 0.42 2 1 done {done_n vout}] \
        [list xen2p 2 0.5 1 en_nw {en vout}] \
        [list xr2p 2 0.5 1 req_n {req vout}] \
        [list xrt 4 0.5 1 trip_n {qb vout}] \
        [list xthp 4 0.5 1 qi {trip_n vout}] \
        [list xtk 0.42 1 1 trip_n {qi vout}] \
        [list xlimp 2 0.5 1 trip_n {lim vout}] \
        [list xci 3.75 2.5 8 qc [strips 8 vout]]]]
    set ring_b_top [expr {$ytop_b + 2.3}]
    set ring_b_right [expr {$x + 0.6}]
    rect nwell 0.0 [expr {$ring_b_bottom - 0.5}] [expr {$ring_b_right + 0.5}] [expr {$ring_b_top + 0.5}]
    ring n 0.5 $ring_b_bottom $ring_b_right $ring_b_top 0.6 $tap
    pad vout 0.8 [expr {$ring_b_top - 0.3}]
    pad vout [expr {$ring_b_right - 0.3}] [expr {$ring_b_top - 0.3}]

    # logic nmos beside the vout well
    set x_n [expr {$ring_b_right + 4.5}]
    set x [fet_row nfet $x_n $ytop_b [list \
        [list xthn 2 0.5 1 qi {trip_n vss}] \
        [list xclr 1 0.5 1 done_n {qi vss}] \
        [list xlimn 1 0.5 1 trip_n {lim vss}] \
        [list xw1nb 2 0.5 1 trip_n {vss m_w}] \
        [list xw1na 2 0.5 1 en {m_w wt_nw}] \
        [list xqn 3 0.5 1 qb {q vss}] \
        [list xqkn 0.42 2 1 q {qb vss}] \
        [list xdq 1 0.5 1 q {done_n vss}] \
        [list xr2n 1 0.5 1 req_n {req vss}] \
        [list xsa 2 0.5 1 req {qb sa}] \
        [list xsb 2 0.5 1 en {sa sb}] \
        [list xsc 2 0.5 1 done_n {sb vss}] \
        [list xdin 1 0.5 1 done_n {done vss}] \
        [list xdkn 0.42 2 1 done {done_n vss}] \
        [list xen2n 1 0.5 1 en_nw {en vss}] \
        [list xen1na 2 0.5 1 act {en_nw m_en}] \
        [list xen1nb 2 0.5 1 pgood {m_en vss}]]]
    set ring_n_right [expr {$x + 0.6}]
    ring p [expr {$x_n - 1.5}] [expr {$ytop_b - 4.5}] $ring_n_right $ring_b_top 0.6 $tap
    pad vss [expr {$x_n - 1.2}] [expr {$ring_b_top - 0.3}]
    pad vss [expr {$ring_n_right - 0.3}] [expr {$ring_b_top - 0.3}]
    set x_b_end $ring_n_right

    set chan_b [expr {$ring_b_top + 1.0}]
    set chan_b_top [band_channel $chan_b {
        {vout:2.0 vss:1.0} {dn offen done m_en} {dnb rz zc} {gp offen_n req_n} {gon qb}
        {req sb} {q} {qi} {en} {trip_n} {done_n} {wt_nw} {pgood} {en_nw} {act} {lim} {qc} {sa} {m_w}}]

    # driver and analog nmos, substrate tied to vss
    set band c
    set ring_c_bottom [expr {$chan_b_top + 1.5}]
    set ytop_c [expr {$ring_c_bottom + 22.5}]
    set x [fet_row nfet $x0 $ytop_c [list \
        [list xdrn 20 0.5 10 dn [strips 10 vss gp]] \
        [list xup4 20 0.5 2 pgood {vss upm vss}] \
        [list xup3 20 0.5 2 dnb {upm up_n upm}] \
        [list xdn2n 10 0.5 2 dnb {vss dn vss}] \
        [list xdn1n 8 0.5 1 q {dnb vss}] \
        [list xg1n 2 0.5 1 gp {gon vss}] \
        [list xg2n 0.5 0.5 1 gon {offen_n vss}] \
        [list xg3n 1 0.5 1 offen_n {offen vss}] \
        [list xo3 1 0.5 1 offen_n {vout o1}] \
        [list xo2 1 0.5 1 offen {s1 o1}] \
        [list xo1 2 2 2 om {vss o1 vss}] \
        [list xom 2 2 1 om {om vss}] \
        [list xhb 2 2 1 ibias {hr vss}] \
        [list xhm 2 2 1 hm {hm vss}] \
        [list xhn 2 2 1 hm {hg vss}]]]

    # source resistors, interleaved as xrs1 xrs2 xrs2 xrs1
    set l_rs 7.5
    set cy [expr {$ytop_c - $l_rs / 2.0 - 2.1}]
    foreach {k name} {0 xrs1_0 1 xrs2_0 2 xrs2_1 3 xrs1_1} {
        place res_high_po_0p35 $name [expr {$x + 1.5 * $k}] $cy [list l $l_rs guard 0]
    }
    set ytop_r [segment_end $cy $l_rs 1]
    set ybot_r [segment_end $cy $l_rs -1]
    foreach {k net} {0 s0 1 vout 2 s2 3 s1} {
        pad $net [expr {$x + 1.5 * $k}] $ytop_r
    }
    rect metal1 [expr {$x + 1.5 - 0.125}] [expr {$ybot_r - 0.2}] [expr {$x + 3.0 + 0.125}] [expr {$ybot_r + 0.2}]
    set ylink [expr {$ybot_r - 0.6}]
    foreach k {0 3} {
        set xk [expr {$x + 1.5 * $k}]
        rect metal1 [expr {$xk - 0.125}] [expr {$ylink - 0.2}] [expr {$xk + 0.125}] $ybot_r
        via 1 {*}[square $xk $ylink 0.13] metal1 0 0.05
    }
    rect metal2 [expr {$x - 0.2}] [expr {$ylink - 0.15}] [expr {$x + 4.7}] [expr {$ylink + 0.15}]
    set x [expr {$x + 4.5 + 2.0}]

    # request inverter pull-down
    set x [fet_top xr1n nfet 0.5 0.5 1 d1 {req_n vss} $x $ytop_c]

    # load pair, two rows of interleaved fingers, the lower row shifted by half a pitch
    set x_l [expr {$x + 0.6}]
    fet_top xl_0 nfet 2 2 10 ibias {vss d1 vss cg vss d1 vss cg vss d1 vss} $x_l $ytop_c
    set x [fet_top xl_1 nfet 2 2 10 ibias {vss cg vss d1 vss cg vss d1 vss cg vss} [expr {$x_l + 1.145}] [expr {$ytop_c - 4.0}]]
    set x [expr {$x + 1.5}]

    # offset and integrator resistors, series segments
    set l_rd 10.0
    segment_chain xrd $l_rd 8 $x [expr {$ytop_c - $l_rd / 2.0 - 2.1}] vout ovs
    set x [expr {$x + 1.5 * 8 + 0.5}]
    set l_rq 8.0
    segment_chain xrq $l_rq 2 $x [expr {$ytop_c - $l_rq / 2.0 - 2.1}] qi qc
    set x [expr {$x + 1.5}]

    # blanking capacitor
    set cap_x [expr {$x + 6.0}]
    set cap_y [expr {$ytop_c - 5.5}]
    place cap_mim_m3_1 xcd $cap_x $cap_y {w 8 l 8}
    set ring_c_right [expr {$cap_x + 7.0}]

    set ring_c_top [expr {$ytop_c + 2.3}]
    ring p 0.5 $ring_c_bottom $ring_c_right $ring_c_top 0.6 $tap
    pad vss 0.8 [expr {$ring_c_top - 0.3}]
    pad vss [expr {$ring_c_right - 0.3}] [expr {$ring_c_top - 0.3}]

    # offset current source, own well
    set x [expr {$ring_c_right + 4.5}]
    set x_c_end [fet_own_well xov 8 1 vea {om ovs} $x $ytop_c 10.0 $ring_c_top ovs $tap]

    set chan_c [expr {$ring_c_top + 1.0}]
    set chan_c_top [band_channel $chan_c {
        {gp:2.0 hr d1 ovs} {dn offen s0 cg qc vea} {upm q s1} {dnb o1 hm qi} {gon s2}
        {pgood hg} {up_n offen_n} {om} {req_n} {vout:1.0} {ibias} {vss:2.0}}]

    # nw well: replica, gate driver, well tie, holding loop and input pair
    set band a
    set ring_a_bottom [expr {$chan_c_top + 2.0}]
    set ytop_a [expr {$ring_a_bottom + 22.5}]
    set x [fet_row pfet $x0 $ytop_a [list \
        [list xrep 5 0.5 4 gp {ac - - - rd}] \
        [list xdrp 20 0.5 20 up_n [strips 20 nw gp]] \
        [list xwtie 20 0.5 20 wt_nw [strips 20 vout nw]] \
        [list xup1 20 0.5 2 dnb {nw up_n nw}] \
        [list xup2 20 0.5 2 pgood {nw up_n nw}] \
        [list xin 10 0.5 1 en_nw {ac s0}] \
        [list xtie 4 0.5 1 en {s0 vout}] \
        [list xen1pa 2 0.5 1 act {en_nw nw}] \
        [list xen1pb 2 0.5 1 pgood {en_nw nw}] \
        [list xw1pa 2 0.5 1 en {wt_nw nw}] \
        [list xw1pb 2 0.5 1 trip_n {wt_nw nw}] \
        [list xhd 4 1 1 hr {hr vout}] \
        [list xha 4 1 1 hr {hm rd}] \
        [list xhp 4 1 1 hr {hg vout}] \
        [list xhs 1 0.5 1 done {hg hr}] \
        [list xhr 2 0.5 1 done {rd vout}] \
        [list xhc 4 0.5 1 hg {qi rd}] \
        [list xmd1 4 0.5 1 nw {nw nw}] \
        [list xm1_0 4 0.5 1 cg {d1 s1}] \
        [list xm2_0 4 0.5 1 cg {cg s2}] \
        [list xm2_1 4 0.5 1 cg {s2 cg}] \
        [list xm1_1 4 0.5 1 cg {s1 d1}] \
        [list xmd2 4 0.5 1 nw {nw nw}]]]
    set ring_a_top [expr {$ytop_a + 2.3}]
    set ring_a_right [expr {$x + 0.6}]
    rect nwell 0.0 [expr {$ring_a_bottom - 0.5}] [expr {$ring_a_right + 0.5}] [expr {$ring_a_top + 0.5}]
    ring n 0.5 $ring_a_bottom $ring_a_right $ring_a_top 0.6 $tap
    pad nw 0.8 [expr {$ring_a_top - 0.3}]
    pad nw [expr {$ring_a_right - 0.3}] [expr {$ring_a_top - 0.3}]

    # request inverter pull-up next to the input pair, in a vout well of its own
    set x [expr {$ring_a_right + 6.0}]
    set x_a_end [fet_own_well xr1p 4 0.5 d1 {req_n vout} $x $ytop_a 6.5 $ring_a_top vout $tap]

    set chan_a [expr {$ring_a_top + 1.0}]
    set chan_a_top [band_channel $chan_a {
        {gp:2.0 wt_nw hr d1} {dnb en done cg} {up_n en_nw trip_n hg} {ac:1.0 act hm s1 req_n}
        {pgood qi s2} {s0} {rd} {nw:2.0} {vout:2.0}}]

    # wiring
    set x_right [expr {max($x_c_end, $x_b_end, $x_a_end) + 1.0}]
    set columns {}
    foreach {net x width} {
        gp 2.5 3.0 vout 6.5 3.0 dn 10.0 0.4 dnb 12.5 0.4 gon 15.0 0.4 up_n 20.0 0.4 q 22.5 0.4
        offen_n 27.0 0.4 offen 30.0 0.4 wt_nw 42.0 0.4 pgood 47.0 0.4 en_nw 52.0 0.4 s0 55.0 0.4
        act 57.5 0.4 en 60.0 0.4 trip_n 63.0 0.4 hr 67.0 0.4 hm 70.0 0.4 hg 73.0 0.4 done 78.0 0.4
        qi 81.0 0.4 s1 84.0 0.4 s2 87.0 0.4 d1 91.0 0.4 cg 95.0 0.4 req_n 104.0 0.4 qc 110.0 0.4
        vss 131.0 2.0} {
        lappend columns [list $net $x $width]
    }

    # capacitor plates up to the nmos channel on metal4
    set band c
    foreach {net dx width} {offen_n -0.7 2.0 vss 4.67 0.46} {
        set xd [expr {$cap_x + $dx}]
        lassign $band_track(c,$net) ty
        rect metal4 [expr {$xd - $width / 2.0}] [expr {$cap_y + 3.0}] [expr {$xd + $width / 2.0}] [expr {$ty + 0.3}]
        rect via3 {*}[square $xd $ty 0.16]
        stub $net $xd {} {}
    }

    band_wiring $columns {
        {a ac left} {a gp left} {a nw left} {a vout left} {c vss left}
        {c vea right} {b act right} {b pgood right} {b lim right} {b zc right} {c ibias right}
    } 0.35 $x_right

    # ports
    set index 1
    foreach {band net side} {
        a ac left a vout left a gp left a nw left c vea right b act right b pgood right
        b lim right b zc right c ibias right c vss left} {
        lassign $band_track($band,$net) ty
        set xp [expr {$side eq "left" ? 0.3 : $x_right - 0.3}]
        port_label $net $index metal3 {*}[square $xp $ty 0.1]
        incr index
    }
}

# tap via with its stub
proc tap_stub {net x y} {
    set x [expr {$x + 0.6}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.38}] [expr {$x + 0.13}] [expr {$y - 0.12}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.41}] [expr {$x + 0.13}] [expr {$y - 0.12}]
    stub $net $x [expr {$y - 0.41}] 0.26
}

# tap line across a well, joined to its ring at both ends
proc tap_line {kind x1 x2 y} {
    rect mv${kind}subdiff $x1 $y $x2 [expr {$y + 0.5}]
    set a [expr {$x1 + 0.245}]
    set c [expr {$x2 - 0.245}]
    set b [expr {$y + 0.165}]
    set d [expr {$y + 0.335}]
    rect locali [expr {$a - 0.08}] $b [expr {$c + 0.08}] $d
    rect mv${kind}subdiffc $a $b $c $d
    rect viali $a $b $c $d
    rect metal1 [expr {$a - 0.06}] [expr {$b - 0.06}] [expr {$c + 0.06}] [expr {$d + 0.06}]
}

proc raise_row_top {y} {
    global row_top
    if {$y > $row_top} {
        set row_top $y
    }
}

# transistor by its left edge and diffusion bottom, gate contact on the left
proc fet_bottom {name type w l nf gate strips x ybot {width 0.26}} {
    if {$type eq "pfet"} {
        lassign {0.18 0.32} below lift
    } else {
        lassign {0.155 0.275} below lift
    }
    set pitch [expr {$l + 0.29}]
    set span [expr {$nf * $pitch + 0.29}]
    place ${type}_g5v0d10v5 $name [expr {$x + $span / 2.0}] [expr {$ybot + $w / 2.0 + $below}] \
        [list w $w l $l nf $nf guard 0 topc 1 botc 0]

    set ytop [expr {$ybot + $w}]
    straps $strips [expr {$x + 0.145}] $pitch $ybot $ytop $width
    set ygate [expr {$ytop + $lift}]
    set xgate [expr {$x - 0.35}]
    set xlast [expr {$x + 0.145 + ($nf - 0.5) * $pitch + 0.2}]
    rect metal1 [expr {$xgate - 0.16}] [expr {$ygate - 0.13}] $xlast [expr {$ygate + 0.13}]
    rect via1 {*}[square $xgate $ygate 0.13]
    stub $gate $xgate [expr {$ygate - 0.16}] 0.26
    raise_row_top [expr {$ygate + 0.13}]
    return [expr {$x + $span}]
}

# row of transistors, bottoms aligned, 1 um apart; the first at x
proc fet_bottom_row {type x ybot devices} {
    set gap 0.0
    foreach device $devices {
        lassign $device name w l nf gate strips
        set x [fet_bottom $name $type $w $l $nf $gate $strips [expr {$x + $gap}] $ybot]
        set gap 1.0
    }
    return $x
}

# one vertical high-po segment, the lower head reached from the right
proc segment {name length top bottom x ybot} {
    set height [expr {$length + 4.16}]
    set xc [expr {$x + 0.175}]
    place res_high_po_0p35 $name $xc [expr {$ybot + $height / 2.0}] [list l $length guard 0]
    set yt [expr {$ybot + $height - 1.08}]
    set yb [expr {$ybot + 1.08}]
    rect via1 [expr {$xc - 0.13}] [expr {$yt - 0.5}] [expr {$xc + 0.13}] [expr {$yt + 0.5}]
    stub $top $xc [expr {$yt - 0.53}] 0.26
    rect metal1 [expr {$xc - 0.125}] [expr {$yb - 0.33}] [expr {$xc + 0.8}] [expr {$yb + 0.33}]
    rect via1 [expr {$xc + 0.54}] [expr {$yb - 0.3}] [expr {$xc + 0.8}] [expr {$yb + 0.3}]
    stub $bottom [expr {$xc + 0.67}] [expr {$yb - 0.33}] 0.26
    raise_row_top [expr {$ybot + $height}]
    return [expr {$x + 0.35}]
}

# metal2 stubs up to metal3 tracks, listed bottom up, net:height for a wide track
proc channel {y0 tracks {left_ports {}}} {
    global stubs channel_tracks channel_nets spines ports
    set channel [llength $channel_nets]
    set nets {}
    foreach stub $stubs {
        lassign $stub - net x ys width
        set half [expr {$width < 0.28 ? 0.14 : $width / 2.0}]
        if {![dict exists $nets $net]} {dict set nets $net [list [expr {$x - $half}] [expr {$x + $half}]]}
        lassign [dict get $nets $net] x1 x2
        dict set nets $net [list [expr {min($x1, $x - $half)}] [expr {max($x2, $x + $half)}]]
    }
    dict for {net span} $nets {
        lassign $span x1 x2
        if {[dict exists $spines $net]} {
            lassign [dict get $spines $net] xc width
            set x1 [expr {min($x1, $xc - $width / 2.0)}]
            set x2 [expr {max($x2, $xc + $width / 2.0)}]
        }
        if {[lsearch -exact $left_ports $net] >= 0} {set x1 0.1}
        set x1 [expr {$x1 - 0.1}]
        set x2 [expr {max($x2 + 0.1, $x1 + 0.8)}]
        dict set nets $net [list $x1 $x2]
    }

    set y [expr {$y0 + 0.5}]
    set listed {}
    foreach track $tracks {
        set height 0.38
        set items {}
        foreach entry $track {
            lassign [split $entry :] net wide
            if {$wide ne ""} {set height $wide}
            if {![dict exists $nets $net]} {error "$net has no stub in channel $channel"}
            lappend items [list $net {*}[dict get $nets $net]]
            lappend listed $net
        }
        set end -1e9
        foreach item [lsort -real -index 1 $items] {
            lassign $item net x1 x2
            if {$end + 0.35 > $x1} {error "$net too close to its neighbour in channel $channel"}
            set end $x2
        }
        foreach item $items {
            lassign $item net x1 x2
            rect metal3 $x1 $y $x2 [expr {$y + $height}]
            if {$x1 == 0.0} {
                port_label $net [expr {[lsearch -exact $ports $net] + 1}] metal3 $x1 $y [expr {$x1 + 0.6}] [expr {$y + $height}]
            }
            dict set channel_tracks $net $channel [list $y [expr {$y + $height}]]
        }
        foreach stub $stubs {
            lassign $stub - net x ys width
            if {[lsearch -exact -index 0 $items $net] < 0} continue
            set half [expr {$width < 0.28 ? 0.14 : $width / 2.0}]
            rect metal2 [expr {$x - $width / 2.0}] $ys [expr {$x + $width / 2.0}] [expr {$y + $height}]
            rect via2 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $height}]
        }
        set y [expr {$y + $height + 0.3}]
    }
    if {[lsort $listed] ne [lsort [dict keys $nets]]} {error "channel $channel tracks do not match its stubs"}
    lappend channel_nets [dict keys $nets]
    set stubs {}
    return $y
}

# metal4 spines join the tracks of a net
proc spine_wiring {bottom top} {
    global channel_tracks spines bottom_ports top_ports ports
    dict for {net channels} $channel_tracks {
        if {[dict size $channels] > 1 && ![dict exists $spines $net]} {
            error "$net has no spine"
        }
    }
    dict for {net spine} $spines {
        lassign $spine xc width
        set x1 [expr {$xc - $width / 2.0}]
        set x2 [expr {$xc + $width / 2.0}]
        set ys {}
        set index [expr {[lsearch -exact $ports $net] + 1}]
        dict for {channel track} [dict get $channel_tracks $net] {
            lassign $track y1 y2
            lappend ys $y1 $y2
            rect via3 $x1 $y1 $x2 $y2
        }
        if {[lsearch -exact $bottom_ports $net] >= 0} {
            lappend ys $bottom
            port_label $net $index metal4 $x1 $bottom $x2 [expr {$bottom + 0.6}]
        }
        if {[lsearch -exact $top_ports $net] >= 0} {
            lappend ys $top
            port_label $net $index metal4 $x1 [expr {$top - 0.6}] $x2 $top
        }
        set ymin [tcl::mathfunc::min {*}$ys]
        set ymax [tcl::mathfunc::max {*}$ys]
        rect metal4 $x1 $ymin $x2 $ymax
        dict set spines $net [list $xc $width $ymax]
    }
}

proc draw_cmp_n {} {
    global row_top channel_tracks channel_nets spines bottom_ports top_ports ports
    set channel_tracks [dict create]
    set channel_nets {}
    set ports {ac vss gn pw vea act pgood lim zc ibias vout}
    set bottom_ports {act pgood lim zc ibias}
    set top_ports {vea}
    set wide {gn pw vss vout dn up_n}
    set tap {tap 0 0 locali 0.165 0 contact 0.165 0.08 viali 0.165 0 metal1 0.105 0}

    # spine columns, left to right, quiet nodes apart from the switching ones
    set spines [dict create]
    set x 3.0
    foreach net {s1 vss d1 cg vout s2 pb ibias qi hm rd hr hg pgood s0 act pw gn up_n dn trip_n req pgood_n \
            lim qb offen_n q en gon_n offen wt_pw en_n done en_pw done_n om ovs zc vea} {
        set width [expr {[lsearch -exact $wide $net] >= 0 ? 2.0 : 0.34}]
        set gap [expr {[lsearch -exact {s1 d1 cg s2} $net] >= 0 ? 1.5 : 0.3}]
        if {$gap > 0.3} {set x [expr {$x + $gap - 0.3}]}
        dict set spines $net [list [expr {$x + $width / 2.0}] $width]
        set x [expr {$x + $width + $gap}]
    }
    set spine_end $x

    set left 5.0
    set ends {}

    # logic on the substrate
    set row_top 0
    set y 2.0
    set x $left
    # the gap keeps these gates under their spines, with the latch inverter moved right
    set x [fet_bottom_row nfet [expr {$x + 7.3}] $y [list \
        [list xpg_n 1 0.5 1 pgood {pgood_n vss}] \
        [list xen1_na 2 0.5 1 act {en_n en1_mid}] \
        [list xen1_nb 2 0.5 1 pgood {en1_mid vss}] \
        [list xen2_n 1 0.5 1 en_n {vss en}] \
        [list xg1_n 1 0.5 1 gn {vss gon_n}] \
        [list xg2_n 0.5 0.5 1 gon_n {offen vss}] \
        [list xg3_n 1 0.5 1 offen {vss offen_n}] \
        [list xth_n 2 0.5 1 qi {lim vss}]]]
    set x [fet_bottom xtk nfet 0.42 2 1 lim {vss qi} [expr {$x + 1.5}] $y]
    set x [fet_bottom_row nfet [expr {$x + 1.5}] $y [list \
        [list xtn_n 3 0.5 1 lim {trip_n vss}] \
        [list xsa 2 0.5 1 req {qb sa}] \
        [list xsb 2 0.5 1 en {sa sb}] \
        [list xsc 2 0.5 1 done_n {sb vss}] \
        [list xq_n 4 0.5 2 qb {q vss q}]]]
    set x [fet_bottom xqkn nfet 0.42 2 1 q {vss qb} [expr {$x + 1.5}] $y]
    set x [fet_bottom xup_n nfet 5 0.5 4 q {up_n vss up_n vss up_n} [expr {$x + 1.5}] $y 0.4]
    set x [fet_bottom xdz nfet 1 0.5 1 zc {done vss} [expr {$x + 1.5}] $y]
    set x [fet_bottom xdi_n nfet 1 0.5 1 done {vss done_n} [expr {$x + 1.0}] $y]
    set x [fet_bottom xdkn nfet 0.42 2 1 done_n {done vss} [expr {$x + 1.5}] $y]
    lappend ends $x
    set y [channel $row_top {
        up_n:1.2 vss:1.2 {q pgood} {qb act} {lim zc} {pgood_n sb} {trip_n done_n} en_n
        {en1_mid en} {gn req done} gon_n {qi sa} offen offen_n
    }]

    # source resistors, interleaved, and the request inverter
    set row_top 0
    set y [expr {$y + 1.0}]
    set x [segment xrs1_a 7.5 s1 rs1_mid $left $y]
    set x [segment xrs2_a 7.5 s2 rs2_mid [expr {$x + 1.15}] $y]
    set x [segment xrs2_b 7.5 rs2_mid vss [expr {$x + 1.15}] $y]
    set x [segment xrs1_b 7.5 rs1_mid s0 [expr {$x + 1.15}] $y]
    set x [fet_bottom xr1_n nfet 4 0.5 1 d1 {req vss} [expr {$x + 2.0}] $y]

    # bias and integrator
    set x [segment xrq 10 qc qi [expr {$x + 1.5}] $y]
    set x [fet_bottom xpb nfet 2 2 5 ibias {vss pb vss pb vss pb} [expr {$x + 2.0}] $y]
    set x [fet_bottom xci nfet 8.25 2.5 4 qc {vss vss vss vss vss} [expr {$x + 1.0}] $y]

    # offset degeneration, eight segments in series
    set x [expr {$x + 0.35}]
    set top ovs
    for {set i 1} {$i <= 8} {incr i} {
        set bottom [expr {$i == 8 ? "vss" : "rd_$i"}]
        set x [segment xrd_$i 10 $top $bottom [expr {$x + 1.15}] $y]
        set top $bottom
    }
    lappend ends $x
    set substrate_top [expr {$row_top + 1.0}]
    set substrate_bottom 0.5
    tap_stub vss 0.75 $substrate_top
    set y [channel [expr {$substrate_top + 0.3}] {
        vss {s1 s2 pb ovs rd_4 rd_6} {rs1_mid req rd_1 rd_3 rd_5 rd_7} {rs2_mid d1 qc rd_2} s0 qi ibias
    }]

    # pmos well below the deep n-well
    set nwell_bottom [expr {$y + 0.5}]
    set pmos_ring_bottom [expr {$nwell_bottom + 0.5}]
    set row_top 0
    set y [expr {$pmos_ring_bottom + 2.0}]
    set x $left

    # done flag, well release and hold loop mirror, then the latch under its spines
    set x [fet_bottom_row pfet $x $y [list \
        [list xdq 2 0.5 1 up_n {done vout}] \
        [list xdi_p 2 0.5 1 done {vout done_n}] \
        [list xdk 0.42 2 1 done_n {done vout}] \
        [list xpg_p 2 0.5 1 pgood {pgood_n vout}] \
        [list xw1_pa 4 0.5 1 en_n {vout w1_mid}] \
        [list xw1_pb 4 0.5 1 lim {w1_mid wt_pw}] \
        [list xhb 2 5 1 pb {vout hr}] \
        [list xhm 2 1 1 hm {hm vout}] \
        [list xhn 4 1 1 hm {vout hg}] \
        [list xclr 1 0.5 1 done {vout qi}] \
        [list xth_p 4 0.5 1 qi {lim vout}] \
        [list xtn_p 3 0.5 2 lim {vout trip_n vout}] \
        [list xre 2 0.5 1 en {qb vout}] \
        [list xrt 3 0.5 2 trip_n {qb vout qb}] \
        [list xrz2 4 0.5 1 req {qb rz}] \
        [list xrz1 4 0.5 1 offen_n {rz vout}] \
        [list xqk 0.42 2 1 q {vout qb}] \
        [list xq_p 4 0.5 4 qb {q vout q vout q}]]]
    lappend ends $x
    set ntap_line [expr {$row_top + 0.6}]
    set y [channel [expr {$row_top + 1.1}] {
        done vout {w1_mid qi} lim {pb trip_n} {hm en} {up_n qb} {pgood req} q {hr rz} {hg offen_n}
        en_n done_n pgood_n wt_pw
    }]

    # loads, matched side by side, then front-end gates and the offset mirror
    set row_top 0
    set y [expr {$y + 1.0}]
    set x $left
    set x [fet_bottom_row pfet $x $y [list \
        [list xl1_a 4 2 1 pb {vout d1}] \
        [list xl2_a 4 2 1 pb {vout cg}] \
        [list xl2_b 4 2 1 pb {cg vout}] \
        [list xl1_b 4 2 1 pb {d1 vout}] \
        [list xpd 4 2 1 pb {pb vout}] \
        [list xr1_p 1 0.5 1 d1 {req vout}] \
        [list xo2 2 0.5 1 offen_n {o1 s1}] \
        [list xo3 2 0.5 1 offen {vss o1}] \
        [list xg1_p 4 0.5 1 gn {vout gon_n}] \
        [list xg2_p 0.5 0.5 1 gon_n {offen vout}] \
        [list xg3_p 2 0.5 1 offen {vout offen_n}] \
        [list xen1_pa 2 0.5 1 act {vout en_n}] \
        [list xen1_pb 2 0.5 1 pgood {en_n vout}] \
        [list xen2_p 2 0.5 1 en_n {vout en}] \
        [list xen3_p 2 0.5 1 en_n {en_pw vout}] \
        [list xom 4 2 1 om {vout om}] \
        [list xo1 4 2 2 om {o1 vout o1}]]]
    lappend ends $x
    set pmos_ring_top [expr {$row_top + 1.5}]
    tap_stub vout 1.25 $pmos_ring_top
    set y [channel [expr {$pmos_ring_top + 0.3}] {
        vout {s1 gn en_n} {pb req en en_pw} {vss gon_n om} {d1 offen_n} {cg pgood} o1 act offen
    }]

    # isolated p-well, deep n-well under it
    set dnwell_bottom [expr {$y + 1.0}]
    set pw_ring_bottom [expr {$dnwell_bottom + 2.1}]
    set row_top 0
    set y [expr {$pw_ring_bottom + 1.6}]
    set x $left

    # input pair, common centroid with dummies
    set x [fet_bottom_row nfet $x $y [list \
        [list xm_dl 2 0.5 1 pw {pw pw}] \
        [list xm1_a 2 0.5 1 cg {s1 d1}] \
        [list xm2_a 2 0.5 1 cg {s2 cg}] \
        [list xm2_b 2 0.5 1 cg {cg s2}] \
        [list xm1_b 2 0.5 1 cg {d1 s1}] \
        [list xm_dr 2 0.5 1 pw {pw pw}]]]

    # holding loop
    set x [fet_bottom_row nfet [expr {$x + 1.0}] $y [list \
        [list xhd 4 1 1 hr {hr vss}] \
        [list xha 4 1 1 hr {rd hm}] \
        [list xhp 8 1 1 hr {vss hg}] \
        [list xhs 1 0.5 1 done_n {hg hr}] \
        [list xhr 1 0.5 1 done_n {vss rd}] \
        [list xhc 2 0.5 1 hg {qi rd}] \
        [list xw1_na 1 0.5 1 en_n {pw wt_pw}] \
        [list xw1_nb 1 0.5 1 lim {wt_pw pw}] \
        [list xtie 2 0.5 1 en_n {s0 vss}] \
        [list xen3_n 1 0.5 1 en_n {pw en_pw}]]]

    # pull-down of the driver's pull-down gate
    set x [fet_bottom xdn3 nfet 10 0.5 2 q {pw dn pw} [expr {$x + 1.0}] $y 0.4]
    set x [fet_bottom xdn4 nfet 10 0.5 2 pgood_n {pw dn pw} [expr {$x + 1.0}] $y 0.4]
    lappend ends $x
    set pw_right $x

    # offset transistor in its own p-well
    set pw_ring_right [expr {$pw_right + 1.5}]
    set ovs_ring_left [expr {$pw_ring_right + 3.6}]
    set x [fet_bottom xov nfet 8 1 1 vea {om ovs} [expr {$ovs_ring_left + 2.0}] $y]
    set ovs_ring_right [expr {$x + 1.5}]
    set ptap_line [expr {$row_top + 0.6}]
    set y [channel [expr {$row_top + 1.1}] {
        dn:1.2 {s1 hr en_n om} done_n {pw ovs} {hg q} {vss en_pw vea} {d1 qi lim} {s2 hm s0 pgood_n}
        {cg rd wt_pw}
    }]

    # current-limit replica, three fingers in series, then the driver pull-down
    set row_top 0
    set y [expr {$y + 1.0}]
    set x $left
    set x [fet_bottom xrep nfet 1.25 0.5 3 gn {rd - - ac} $x $y]
    set x [fet_bottom xdrn nfet 10 0.5 10 dn [strips 10 pw gn] [expr {$x + 1.0}] $y 0.4]
    set x [fet_bottom xwtie nfet 10 0.5 20 wt_pw [strips 20 vss pw] [expr {$x + 1.0}] $y 0.4]
    set x [fet_bottom xin nfet 5 0.5 1 en_pw {ac s0} [expr {$x + 1.0}] $y]
    lappend ends $x
    if {$x > $pw_right} {error "replica row wider than the input pair row"}
    set pw_ring_top [expr {$row_top + 1.0}]
    set dnwell_top [expr {$pw_ring_top + 2.1}]
    set cell_right [expr {max($ovs_ring_right + 2.6, $spine_end + 11.0)}]
    foreach end $ends {
        if {$end + 3.5 > $cell_right} {set cell_right [expr {$end + 3.5}]}
    }
    set dnwell_right [expr {$cell_right - 1.0}]
    set ovs_ring_right [expr {$dnwell_right - 2.1}]
    tap_stub vout 1.25 [expr {$dnwell_top - 0.5}]
    tap_stub pw 3.35 $pw_ring_top
    tap_stub ovs [expr {$ovs_ring_left + 0.25}] $pw_ring_top

    # blanking capacitor over the free end of the offset p-well
    set xcap [expr {max(($ovs_ring_left + $ovs_ring_right) / 2.0, $spine_end + 5.4)}]
    set ycap [expr {$y + 5.0}]
    place cap_mim_m3_1 xcd $xcap $ycap {w 8 l 8}
    rect metal3 [expr {$xcap - 4.93}] [expr {$ycap + 4.0}] [expr {$xcap - 4.27}] [expr {$ycap + 5.4}]
    rect via2 [expr {$xcap - 4.74}] [expr {$ycap + 4.9}] [expr {$xcap - 4.46}] [expr {$ycap + 5.3}]
    stub vss [expr {$xcap - 4.6}] [expr {$ycap + 4.85}] 0.26
    rect metal4 [expr {$xcap - 1.0}] [expr {$ycap + 3.7}] [expr {$xcap - 0.6}] [expr {$ycap + 6.6}]
    rect metal3 [expr {$xcap - 1.1}] [expr {$ycap + 5.5}] [expr {$xcap - 0.5}] [expr {$ycap + 6.9}]
    rect via3 [expr {$xcap - 1.0}] [expr {$ycap + 5.6}] [expr {$xcap - 0.6}] [expr {$ycap + 6.0}]
    rect via2 [expr {$xcap - 0.94}] [expr {$ycap + 6.3}] [expr {$xcap - 0.66}] [expr {$ycap + 6.7}]
    stub offen [expr {$xcap - 0.8}] [expr {$ycap + 6.25}] 0.26
    set y [channel [expr {$dnwell_top + 0.8}] {
        gn:1.6 pw:1.6 dn:1.6 vss:1.6 {ac offen} {vout wt_pw ovs} {rd en_pw} s0
    } {ac gn pw vss}]

    # pmos well above the deep n-well, driver pull-up and its nor
    set driver_ring_bottom [expr {$y + 0.5}]
    set row_top 0
    set y [expr {$driver_ring_bottom + 2.0}]
    set x $left
    set x [fet_bottom xdrp pfet 12.5 0.5 32 up_n [strips 32 vout gn] $x $y 0.4]
    set x [fet_bottom xdn2 pfet 10 0.5 8 pgood_n [strips 8 dn dm] [expr {$x + 1.0}] $y 0.4]
    set x [fet_bottom xdn1 pfet 10 0.5 8 q [strips 8 vout dm] [expr {$x + 1.0}] $y 0.4]
    set x [fet_bottom xup_p pfet 10 0.5 4 q [strips 4 up_n vout] [expr {$x + 1.0}] $y 0.4]
    lappend ends $x
    set driver_ring_top [expr {$row_top + 1.5}]
    tap_stub vout 1.25 $driver_ring_top
    set y [channel [expr {$driver_ring_top + 0.3}] {
        vout:1.6 gn:1.6 up_n:1.6 dn:1.6 {pgood_n q} dm
    } {vout}]
    foreach end $ends {
        if {$end + 3.5 > $cell_right} {error "row wider than the deep n-well"}
    }

    # wells and tap rings
    ring p 0.5 $substrate_bottom [expr {$cell_right - 0.5}] $substrate_top 0.5 $tap
    rect nwell 0.5 $nwell_bottom [expr {$cell_right - 0.5}] $dnwell_bottom
    ring n 1.0 $pmos_ring_bottom [expr {$cell_right - 1.0}] $pmos_ring_top 0.5 $tap
    tap_line n 1.0 [expr {$cell_right - 1.0}] $ntap_line
    rect dnwell 1.0 $dnwell_bottom $dnwell_right $dnwell_top
    rect nwell 0.5 [expr {$dnwell_bottom - 0.5}] [expr {$dnwell_right + 0.5}] [expr {$dnwell_top + 0.5}]
    rect pwell 2.5 [expr {$dnwell_bottom + 1.5}] [expr {$pw_ring_right + 0.6}] [expr {$dnwell_top - 1.5}]
    rect pwell [expr {$ovs_ring_left - 0.6}] [expr {$dnwell_bottom + 1.5}] [expr {$dnwell_right - 1.5}] [expr {$dnwell_top - 1.5}]
    ring n 1.0 [expr {$dnwell_bottom + 0.5}] $dnwell_right [expr {$dnwell_top - 0.5}] 0.5 $tap
    ring p 3.1 $pw_ring_bottom $pw_ring_right $pw_ring_top 0.5 $tap
    tap_line p 3.1 $pw_ring_right $ptap_line
    ring p $ovs_ring_left $pw_ring_bottom $ovs_ring_right $pw_ring_top 0.5 $tap
    rect nwell 0.5 $dnwell_top [expr {$cell_right - 0.5}] [expr {$driver_ring_top + 0.5}]
    ring n 1.0 $driver_ring_bottom [expr {$cell_right - 1.0}] $driver_ring_top 0.5 $tap

    # spines on metal4, ports on the outline
    spine_wiring 0.0 [expr {$y + 0.5}]
}

# one cell a run, because the generated devices of different cells share names
set cell $env(CELL)
set band {}
set stubs {}
drc off
load $cell -silent
draw_$cell
select top cell
file mkdir build/layout
gds write build/layout/$cell.gds
quit -noprompt
