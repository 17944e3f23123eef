# westhermsense core layout

# Draw helpers
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Add a diffusion contact column with li, mcon and a metal1 stripe
proc diff_contact {contact cx y1 y2} {
    rect $contact [expr {$cx - 0.085}] [expr {$y1 + 0.06}] [expr {$cx + 0.085}] [expr {$y2 - 0.06}]
    rect locali [expr {$cx - 0.085}] [expr {$y1 - 0.02}] [expr {$cx + 0.085}] [expr {$y2 + 0.02}]
    rect viali [expr {$cx - 0.085}] [expr {$y1 + 0.06}] [expr {$cx + 0.085}] [expr {$y2 - 0.06}]
    rect metal1 [expr {$cx - 0.115}] $y1 [expr {$cx + 0.115}] $y2
}

# Draw one diffusion strip: contact, gate, contact, ... (gate lengths in order)
# Kinds: n, nlvt, p, plvt (the lvt devices), nvt (native nfet_03v3_nvt) and nvt5 (nfet_05v0_nvt).
# Returns the centres of the contact columns.
proc strip {kind x0 y0 width lengths} {
    set gate ""
    switch $kind {
        n    { set diff ndiff; set contact ndiffc }
        p    { set diff pdiff; set contact pdiffc }
        plvt { set diff pdiff; set contact pdiffc; set gate pfetlvt }
        nvt  { set diff mvndiff; set contact mvndiffc; set gate nnfet }
        nvt5 { set diff mvndiff; set contact mvndiffc; set gate mvnnfet }
        nlvt { set diff ndiff; set contact ndiffc; set gate nfetlvt }
    }
    set pitch 0.46
    set x $x0
    set centres [list [expr {$x + $pitch / 2.0}]]
    foreach length $lengths {
        set x [expr {$x + $pitch}]
        rect poly $x [expr {$y0 - 0.13}] [expr {$x + $length}] [expr {$y0 + $width + 0.13}]
        set x [expr {$x + $length}]
        lappend centres [expr {$x + $pitch / 2.0}]
    }
    rect $diff $x0 $y0 [expr {$x + $pitch}] [expr {$y0 + $width}]
    if {$gate ne ""} {
        set x [expr {$x0 + $pitch}]
        foreach length $lengths {
            rect $gate $x $y0 [expr {$x + $length}] [expr {$y0 + $width}]
            set x [expr {$x + $length + $pitch}]
        }
    }
    foreach cx $centres {
        diff_contact $contact $cx $y0 [expr {$y0 + $width}]
    }
    return $centres
}

# Add a poly contact bar with li, mcon and a metal1 pad
proc poly_contact {x1 y1 x2 y2} {
    rect poly [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    rect polycont $x1 $y1 $x2 $y2
    rect locali [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
    rect viali $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

# Add vias centred on a point
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# Draw a substrate tap bar (or an n-well tap bar, kind n), with metal1 when asked
proc tap_bar {x1 y1 x2 y2 {metal 1} {kind p}} {
    set diff psubdiff; set contact psubdiffcont
    if {$kind eq "n"} {
        set diff nsubdiff; set contact nsubdiffcont
    }
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set cy [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
        rect locali [expr {$x1 + 0.12}] [expr {$cy - 0.165}] [expr {$x2 - 0.12}] [expr {$cy + 0.165}]
        if {$metal} {
            rect viali [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
            rect metal1 [expr {$x1 + 0.14}] [expr {$cy - 0.175}] [expr {$x2 - 0.14}] [expr {$cy + 0.175}]
        }
    } else {
        set cx [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]
        rect locali [expr {$cx - 0.165}] [expr {$y1 + 0.12}] [expr {$cx + 0.165}] [expr {$y2 - 0.12}]
        if {$metal} {
            rect viali [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]
            rect metal1 [expr {$cx - 0.175}] [expr {$y1 + 0.14}] [expr {$cx + 0.175}] [expr {$y2 - 0.14}]
        }
    }
}

# Label a port on metal
proc port_label {name layer x1 y1 x2 y2 index} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make $index
}

proc wts_sense {} {
    # Place the stack in two mirrored rows: A B C D over D C B A
    set length 8.0
    set width 2.0
    set row1 0.0
    set top1 [expr {$row1 + $width}]
    set row2 [expr {$top1 + 2.6}]
    set top2 [expr {$row2 + $width}]
    set lengths [list $length $length $length $length]
    set cols [strip n 0.0 $row1 $width $lengths]
    strip n 0.0 $row2 $width $lengths
    foreach {c0 c1 c2 c3 c4} $cols {}

    # Join the gates through the gap between the rows
    rect poly 0.46 [expr {$top1 + 0.1}] 33.84 [expr {$row2 - 0.1}]

    # Add dummies with gate, source and drain on VSSA
    foreach xd {-2.22 34.6} {
        strip n $xd $row1 $width {1.0}
        strip n $xd $row2 $width {1.0}
        poly_contact [expr {$xd + 0.54}] -0.64 [expr {$xd + 1.38}] -0.47
        poly_contact [expr {$xd + 0.54}] [expr {$top2 + 0.47}] [expr {$xd + 1.38}] [expr {$top2 + 0.64}]
        rect poly [expr {$xd + 0.46}] -0.72 [expr {$xd + 1.46}] [expr {$top1 + 0.13}]
        rect poly [expr {$xd + 0.46}] [expr {$row2 - 0.13}] [expr {$xd + 1.46}] [expr {$top2 + 0.72}]
        foreach cx [list [expr {$xd + 0.23}] [expr {$xd + 1.69}]] {
            rect locali [expr {$cx - 0.085}] -0.64 [expr {$cx + 0.085}] [expr {$top1 + 0.02}]
            rect locali [expr {$cx - 0.085}] [expr {$row2 - 0.02}] [expr {$cx + 0.085}] [expr {$top2 + 0.64}]
        }
        if {$xd < 0} {
            rect locali -3.6 -0.64 [expr {$xd + 1.775}] -0.47
            rect locali -3.6 [expr {$top2 + 0.47}] [expr {$xd + 1.775}] [expr {$top2 + 0.64}]
        } else {
            rect locali [expr {$xd + 0.145}] -0.64 37.9 -0.47
            rect locali [expr {$xd + 0.145}] [expr {$top2 + 0.47}] 37.9 [expr {$top2 + 0.64}]
        }
    }

    # Guard ring on VSSA around the stack
    set ring [expr {$top2 + 1.5}]
    tap_bar -3.8 -2.0 38.1 -1.4
    tap_bar -3.8 $ring 38.1 [expr {$ring + 0.6}]
    tap_bar -3.8 -2.0 -3.2 [expr {$ring + 0.6}]
    tap_bar 37.5 -2.0 38.1 [expr {$ring + 0.6}]

    # Tie the vs ends to the gate: row 1 below, row 2 above
    rect poly 0.46 -0.72 8.46 -0.13
    poly_contact 0.75 -0.64 8.17 -0.47
    rect metal1 [expr {$c0 - 0.115}] -0.70 [expr {$c0 + 0.115}] 0.0
    rect metal1 [expr {$c0 - 0.115}] -0.70 0.75 -0.41
    rect poly 25.84 [expr {$top2 + 0.13}] 33.84 [expr {$top2 + 0.72}]
    poly_contact 26.13 [expr {$top2 + 0.47}] 33.55 [expr {$top2 + 0.64}]
    rect metal1 [expr {$c4 - 0.115}] $top2 [expr {$c4 + 0.115}] [expr {$top2 + 0.70}]
    rect metal1 33.55 [expr {$top2 + 0.41}] [expr {$c4 + 0.115}] [expr {$top2 + 0.70}]

    # Join s2 straight across the gap
    rect metal1 [expr {$c2 - 0.115}] $top1 [expr {$c2 + 0.115}] $row2

    # Cross s1 on metal2: row 1 at c1 to row 2 at c3
    set ya [expr {$top1 + 0.5}]
    set yb [expr {$top1 + 2.1}]
    set yc [expr {$top1 + 1.3}]
    set xj [expr {$c3 - 1.0}]
    rect metal1 [expr {$c1 - 0.115}] $top1 [expr {$c1 + 0.115}] $ya
    via1 $c1 $ya
    rect metal2 [expr {$c1 - 0.16}] [expr {$ya - 0.15}] [expr {$xj + 0.15}] [expr {$ya + 0.15}]
    rect metal2 [expr {$xj - 0.15}] [expr {$ya - 0.15}] [expr {$xj + 0.15}] [expr {$yb + 0.15}]
    rect metal2 [expr {$xj - 0.15}] [expr {$yb - 0.15}] [expr {$c3 + 0.16}] [expr {$yb + 0.15}]
    via1 $c3 $yb
    rect metal1 [expr {$c3 - 0.115}] $yb [expr {$c3 + 0.115}] $row2

    # Cross s3 on li: row 2 at c1 to row 1 at c3
    rect metal1 [expr {$c1 - 0.115}] $yb [expr {$c1 + 0.115}] $row2
    mcon $c1 $yb
    rect locali [expr {$c1 - 0.165}] [expr {$yb - 0.085}] [expr {$c3 + 0.085}] [expr {$yb + 0.085}]
    rect locali [expr {$c3 - 0.085}] [expr {$ya - 0.165}] [expr {$c3 + 0.085}] [expr {$yb + 0.085}]
    mcon $c3 $ya
    rect metal1 [expr {$c3 - 0.115}] $top1 [expr {$c3 + 0.115}] $ya

    # Join sf on metal3: row 2 at c0 to row 1 at c4, then down to the footer
    rect metal1 [expr {$c4 - 0.115}] $top1 [expr {$c4 + 0.115}] $yc
    rect metal1 [expr {$c0 - 0.115}] $yc [expr {$c0 + 0.115}] $row2
    foreach cx [list $c0 $c4] {
        via1 $cx $yc
        via2 $cx $yc
    }
    rect metal3 [expr {$c0 - 0.2}] [expr {$yc - 0.2}] [expr {$c4 + 0.2}] [expr {$yc + 0.2}]

    # Place the reference, footer and tracking devices below the ring
    set mn1 [strip n 0.0 -4.0 0.5 {20.0}]
    poly_contact 1.0 -4.66 20.0 -4.49
    rect poly 0.46 -4.74 20.46 -4.0
    set mn8 [strip n 33.0 -5.5 2.0 {0.5}]
    poly_contact 33.54 -6.06 33.88 -5.89
    rect poly 33.46 -6.14 33.96 -5.5
    rect nwell -0.5 -10.3 16.0 -7.5
    set mp12 [strip p 0.0 -9.0 1.0 {2.0 2.0 2.0 2.0 2.0}]
    poly_contact 0.54 -7.72 12.22 -7.55
    rect poly 0.46 -7.87 12.30 -7.78
    set mp3 [strip p 14.0 -8.42 0.42 {0.5}]
    poly_contact 14.54 -8.85 14.88 -8.68
    rect poly 14.46 -8.93 14.96 -8.42

    # Tap the wells: VDDA bar in the nwell, VSSA bar between the rows
    rect nsubdiff 0.0 -9.9 15.42 -9.5
    rect nsubdiffcont 0.2 -9.785 15.22 -9.615
    rect locali 0.12 -9.865 15.3 -9.535
    rect viali 0.2 -9.785 15.22 -9.615
    rect metal1 0.14 -9.875 15.28 -9.525
    tap_bar -0.5 -7.0 36.8 -6.6 0
    mcon 36.5 -6.8
    via1 36.5 -6.8
    rect metal2 36.35 -6.8 36.65 -1.7
    via1 36.5 -1.7

    # Wire va1: mn1 drain, mp1 drain and both gates
    set xv [lindex $mn1 0]
    rect metal1 [expr {$xv - 0.115}] -9.0 [expr {$xv + 0.115}] -3.5
    rect metal1 [expr {$xv - 0.115}] -7.78 0.6 -7.49

    # Wire VDDA and it
    foreach xs [list [lindex $mp12 1] [lindex $mp12 3] [lindex $mp12 5]] {
        rect metal1 [expr {$xs - 0.115}] -9.875 [expr {$xs + 0.115}] -8.0
    }
    set xi [lindex $mp12 2]
    set xm [lindex $mp3 0]
    via1 $xi -8.5
    via1 [lindex $mp12 4] -8.5
    via1 $xm -8.21
    rect metal2 [expr {$xi - 0.16}] -8.65 [expr {$xm + 0.16}] -8.35
    rect metal2 [expr {$xm - 0.16}] -8.65 [expr {$xm + 0.16}] -8.05

    # Wire VSSA sources up to the ring
    foreach xs [list [lindex $mn1 1] [lindex $mn8 0]] {
        rect metal1 [expr {$xs - 0.115}] -3.5 [expr {$xs + 0.115}] -1.525
    }
    rect metal1 [expr {[lindex $mn8 0] - 0.115}] -5.5 [expr {[lindex $mn8 0] + 0.115}] -3.5

    # Wire pdb from mn1 to mn8
    rect metal1 20.0 -4.72 30.15 -4.43
    rect metal1 29.85 -6.12 30.15 -4.43
    rect metal1 29.85 -6.12 33.6 -5.83

    # Take sf down to the footer on metal3
    set xf [lindex $mn8 1]
    via1 $xf -4.5
    via2 $xf -4.5
    rect metal3 [expr {$c4 - 0.2}] -4.7 [expr {$xf + 0.2}] [expr {$yc + 0.2}]

    # Run vs from mp3 up to the stack, flanked by VSSA
    set xd [lindex $mp3 1]
    via1 $xd -8.2
    rect metal2 [expr {$xd - 0.18}] -8.36 [expr {$xd + 0.18}] -0.4
    via1 $xd -0.555
    rect metal1 8.17 -0.70 [expr {$xd + 0.16}] -0.41
    foreach xs [list [expr {$xd - 0.74}] [expr {$xd + 0.76}]] {
        rect metal2 [expr {$xs - 0.15}] -7.2 [expr {$xs + 0.15}] -1.7
        via1 $xs -1.7
        via2 $xs -2.7
    }

    # Place the MIM on vs with its bottom plate on VSSA over the vs run
    rect metal3 [expr {$xd - 5.7}] -10.1 [expr {$xd + 1.6}] -2.4
    rect mimcap [expr {$xd - 5.2}] -9.6 [expr {$xd + 1.1}] -3.3
    rect mimcapcontact [expr {$xd - 5.0}] -9.4 [expr {$xd + 0.9}] -3.5
    rect metal4 [expr {$xd - 5.005}] -9.405 [expr {$xd + 0.905}] -3.495
    rect metal4 [expr {$xd - 0.3}] -3.6 [expr {$xd + 0.3}] -1.05
    rect metal3 [expr {$xd - 0.3}] -1.85 [expr {$xd + 0.3}] -1.05
    via2 $xd -1.45
    via3 $xd -1.45

    # Shield the stack from above on metal4
    set ring [expr {2 * $width + 4.1}]
    rect metal4 -3.8 -0.6 38.1 [expr {$ring + 0.6}]
    foreach {x y} [list -3.5 [expr {$ring + 0.3}] 37.8 [expr {$ring + 0.3}]] {
        via1 $x $y
        via2 $x $y
        via3 $x $y
    }

    # Label the ports
    port_label VDDA metal1 0.2 -9.8 1.0 -9.6 1
    port_label VSSA metal1 -3.6 -1.85 -3.3 -1.55 2
    port_label pdb metal1 21.0 -4.7 22.0 -4.45 3
    port_label th metal1 14.5 -8.9 14.9 -8.63 4
    port_label vs metal2 [expr {$xd - 0.15}] -6.0 [expr {$xd + 0.15}] -5.0 5
}

# Run a metal1 line along one contact column
proc column {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# Channel tracks and drops of wts_vcobias
# A drop is a metal1 column from a terminal to its track, with a via1 on the track. Drops of
# different nets are checked against each other, because a short here only shows in LVS.
proc track_reset {} {
    global track_y track_x drops
    array unset track_y
    array unset track_x
    set drops {}
}

proc claim {net x y1 y2} {
    global drops
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    foreach d $drops {
        foreach {other xo lo hi} $d {}
        if {$other ne $net && abs($x - $xo) < 0.42 && $low < $hi + 0.3 && $high > $lo - 0.3} {
            error "layout: $net at $x ($low, $high) meets $other at $xo ($lo, $hi)"
        }
    }
    lappend drops [list $net $x $low $high]
}

proc drop {net x y channel} {
    global track_y track_x
    set yt $track_y($channel,$net)
    claim $net $x $y $yt
    column $x $y $yt
    via1 $x $yt
    lappend track_x($channel,$net) $x
}

# Run a net between the two channels on metal3
proc riser {net x} {
    global track_y track_x
    set y1 $track_y(low,$net)
    set y2 $track_y(high,$net)
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    via2 $x $y1
    via2 $x $y2
    lappend track_x(low,$net) $x
    lappend track_x(high,$net) $x
}

proc draw_tracks {{half 0.15}} {
    global track_y track_x
    foreach key [array names track_x] {
        set xs [lsort -real $track_x($key)]
        set y $track_y($key)
        rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - $half}] [expr {[lindex $xs end] + 0.16}] [expr {$y + $half}]
    }
}

# Add a gate contact on a poly bar and drop it to its track
proc gate_drop {net x y channel} {
    poly_contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    drop $net $x $y $channel
}

proc wts_vcobias {} {
    track_reset
    global track_y track_x

    # Tracks of the low channel, between the NMOS row and the PMOS row
    set y 21.6
    foreach net {sw g tail tb pbias pdb pd vref sn vpc nbias ga la pu vda} {
        set track_y(low,$net) $y
        set y [expr {$y + 0.9}]
    }

    # Tracks of the high channel, under the mirror row
    set y 54.4
    foreach net {vref tb pu pbias} {
        set track_y(high,$net) $y
        set y [expr {$y + 0.9}]
    }
    set right 158.0

    # NMOS row: tops at 20, gate bars at 20.4-20.8 above, VSSA bar below
    set top 20.0
    set bar_lo 20.4
    set bar_hi 20.8
    set bar_y 20.6
    set vssa -1.6
    tap_bar 0.0 -1.9 $right -1.3

    # Substrate tap above the row, li only under the drops, tied to the VSSA bar at the left
    tap_bar 0.0 21.0 140.0 21.4 0
    mcon 0.3 21.2
    rect metal1 0.1 -1.6 0.5 21.35

    # Native pair A B B A with a dummy each side
    set nat [strip nvt5 6.52 0.0 20.0 {4.0 4.0 4.0 4.0}]
    foreach xd {1.0 25.42} {
        set cols [strip nvt5 $xd 0.0 20.0 {4.0}]
        rect poly [expr {$xd + 0.46}] -0.9 [expr {$xd + 4.46}] 0.0
        poly_contact [expr {$xd + 0.6}] -0.82 [expr {$xd + 4.32}] -0.65
        rect metal1 [expr {$xd + 0.115}] -0.88 [expr {$xd + 4.805}] -0.59
        foreach cx $cols {
            claim VSSA $cx $vssa 0.0
            column $cx $vssa 0.0
        }
    }
    foreach cx $nat net {la tail ga tail la} {
        drop $net $cx $top low
    }

    # vs on the outer gates through a bar below, out to the left edge on metal2
    set g0 6.98
    set g3 [expr {6.98 + 3 * 4.46}]
    foreach gx [list $g0 $g3] {
        rect poly $gx -0.8 [expr {$gx + 4.0}] 0.0
    }
    rect poly $g0 -0.8 [expr {$g3 + 4.0}] -0.4
    poly_contact 7.1 -0.685 7.6 -0.515
    via1 7.35 -0.6
    rect metal2 0.0 -0.75 7.51 -0.45

    # x on the inner gates through a bar above, on to the pass device's source
    set mps [strip nlvt 31.84 4.0 16.0 {0.5}]
    set xs [lindex $mps 0]
    foreach gx [list [expr {$g0 + 4.46}] [expr {$g0 + 8.92}]] {
        rect poly $gx $top [expr {$gx + 4.0}] $bar_hi
    }
    rect poly [expr {$g0 + 4.46}] $bar_lo [expr {$xs + 0.165}] $bar_hi
    poly_contact [expr {$xs - 0.085}] [expr {$bar_y - 0.085}] [expr {$xs + 0.085}] [expr {$bar_y + 0.085}]
    claim x $xs 4.0 $bar_y
    column $xs $top $bar_y

    # Pass device: gate contact below, drain up to pbias, source down to R on metal2
    rect poly 32.3 3.25 32.8 4.0
    gate_drop g 32.55 3.435 low
    drop pbias [lindex $mps 1] $top low
    via1 $xs 4.3

    # Tail mirror: tb, VSSA, tail, VSSA, tb with every gate on tb
    set tm [strip n 34.5 15.0 5.0 {2.0 2.0 2.0 2.0}]
    foreach gx {34.96 37.42 39.88 42.34} {
        rect poly $gx $top [expr {$gx + 2.0}] $bar_hi
    }
    rect poly 34.96 $bar_lo 44.34 $bar_hi
    gate_drop tb 35.96 $bar_y low
    foreach cx $tm net {tb VSSA tail VSSA tb} {
        if {$net eq "VSSA"} {
            claim VSSA $cx $vssa 15.0
            column $cx $vssa 15.0
        } else {
            drop $net $cx $top low
        }
    }

    # Power-down switches mno, mto, mgo, mro on one pd bar
    set y0 [expr {$top - 0.42}]
    foreach x0 {46.0 48.0 50.0 52.0} net {nbias tb g vref} {
        set cols [strip n $x0 $y0 0.42 {0.15}]
        claim VSSA [lindex $cols 0] $vssa $y0
        column [lindex $cols 0] $vssa $y0
        drop $net [lindex $cols 1] $top low
        rect poly [expr {$x0 + 0.46}] $top [expr {$x0 + 0.61}] $bar_hi
    }
    rect poly 46.46 $bar_lo 52.61 $bar_hi
    gate_drop pd 47.5 $bar_y low

    # Start-up: msn, then mst and msv on sw, then msw
    set cols [strip n 54.0 $y0 0.42 {1.0}]
    claim VSSA [lindex $cols 0] $vssa $y0
    column [lindex $cols 0] $vssa $y0
    drop sn [lindex $cols 1] $top low
    rect poly 54.46 $top 55.46 $bar_hi
    gate_drop g 54.96 $bar_y low
    set cols [strip n 57.0 $y0 0.42 {1.0 1.0}]
    foreach cx $cols net {pbias sw vpc} {
        drop $net $cx $top low
    }
    rect poly 57.46 $top 58.46 $bar_hi
    rect poly 58.92 $top 59.92 $bar_hi
    rect poly 57.46 $bar_lo 59.92 $bar_hi
    gate_drop sn 57.96 $bar_y low
    set cols [strip n 61.5 $y0 0.42 {0.15}]
    claim VSSA [lindex $cols 0] $vssa $y0
    column [lindex $cols 0] $vssa $y0
    drop sw [lindex $cols 1] $top low
    rect poly 61.62 $bar_lo 62.11 $bar_hi
    rect poly 61.96 $top 62.11 $bar_hi
    gate_drop pdb 61.785 $bar_y low

    # nbias units X B B C B B X, one bar on the five gates
    set order {dummy nbias nbias vpc nbias nbias dummy}
    set y0 18.0
    set i 0
    foreach kind $order {
        set x0 [expr {64.0 + $i * 9.52}]
        set cols [strip n $x0 $y0 2.0 {8.0}]
        claim VSSA [lindex $cols 0] $vssa $y0
        column [lindex $cols 0] $vssa $y0
        if {$kind eq "dummy"} {
            rect poly [expr {$x0 + 0.46}] 17.3 [expr {$x0 + 8.46}] $y0
            poly_contact [expr {$x0 + 0.6}] 17.4 [expr {$x0 + 8.32}] 17.57
            rect metal1 [expr {$x0 + 0.115}] 17.34 [expr {$x0 + 8.805}] 17.63
            claim VSSA [lindex $cols 1] $vssa $y0
            column [lindex $cols 1] $vssa $y0
        } else {
            rect poly [expr {$x0 + 0.46}] $top [expr {$x0 + 8.46}] $bar_hi
            drop $kind [lindex $cols 1] $top low
        }
        incr i
    }
    rect poly 73.98 $bar_lo [expr {64.0 + 5 * 9.52 + 8.46}] $bar_hi
    gate_drop nbias 87.0 $bar_y low

    # vref diode mr1 in its own well, source and body on vref
    set x0 142.5
    set y0 12.0
    set cols [strip p $x0 $y0 8.0 {4.0}]
    rect nwell 141.0 10.6 148.4 20.7
    tap_bar 141.5 11.1 141.9 20.2 1 n
    rect metal1 141.525 20.0 [expr {[lindex $cols 0] + 0.115}] 20.29
    drop vref [lindex $cols 0] $top low
    rect poly [expr {$x0 + 0.46}] 11.2 [expr {$x0 + 4.46}] $y0
    poly_contact [expr {$x0 + 3.0}] 11.3 [expr {$x0 + 4.2}] 11.47
    rect metal1 [expr {$x0 + 2.94}] 11.24 [expr {[lindex $cols 1] + 0.115}] 11.53
    claim VSSA [lindex $cols 1] $vssa $y0
    column [lindex $cols 1] $vssa $y0

    # Compensation capacitor on ga, bottom plate on VSSA
    rect metal3 150.0 4.0 157.0 11.0
    rect mimcap 151.0 5.0 156.0 10.0
    rect mimcapcontact 151.2 5.2 155.8 9.8
    rect metal4 151.195 5.195 155.805 9.805
    set xg 153.5
    set yg $track_y(low,ga)
    via2 $xg $yg
    via3 $xg $yg
    rect metal4 [expr {$xg - 0.3}] 9.5 [expr {$xg + 0.3}] $yg
    lappend track_x(low,ga) $xg
    via2 150.4 4.4
    via1 150.4 4.4
    column 150.4 $vssa 4.4

    # R: four res_high_po segments between two dummies; Magic adds 0.16 um to the drawn body
    set xr0 31.0
    set head 2.16
    set body 107.84
    set xr1 [expr {$xr0 + $head + $body}]
    set xr2 [expr {$xr1 + $head}]
    set rows {}
    foreach k {0 1 2 3 4 5} {
        set yt [expr {-2.9 - $k * 3.85}]
        set yb [expr {$yt - 2.85}]
        rect xpc $xr0 $yb [expr {$xr0 + $head}] $yt
        rect xhrpoly [expr {$xr0 + $head}] $yb $xr1 $yt
        rect xpc $xr1 $yb $xr2 $yt
        rect locali $xr0 $yb [expr {$xr0 + $head}] $yt
        rect locali $xr1 $yb $xr2 $yt
        lappend rows [list $yb $yt]
    }

    # Join the segments in series from x; tie the dummies and the last end to VSSA
    tap_bar 29.6 -26.0 30.2 -1.3
    tap_bar [expr {$xr2 + 0.6}] -26.0 [expr {$xr2 + 1.2}] -1.3
    foreach k {0 5} {
        foreach {yb yt} [lindex $rows $k] {}
        rect locali 29.9 [expr {$yb + 0.5}] [expr {$xr0 + 0.5}] [expr {$yt - 0.5}]
        rect locali [expr {$xr2 - 0.5}] [expr {$yb + 0.5}] [expr {$xr2 + 0.9}] [expr {$yt - 0.5}]
    }
    foreach {k side} {1 right 2 left 3 right} {
        set yt [lindex $rows $k 1]
        set yb [lindex $rows [expr {$k + 1}] 0]
        if {$side eq "right"} {
            rect locali [expr {$xr1 + 0.3}] [expr {$yb + 0.5}] [expr {$xr2 - 0.3}] [expr {$yt - 0.5}]
        } else {
            rect locali [expr {$xr0 + 0.3}] [expr {$yb + 0.5}] [expr {$xr0 + $head - 0.3}] [expr {$yt - 0.5}]
        }
    }
    foreach {yb yt} [lindex $rows 4] {}
    rect locali 29.9 [expr {$yb + 0.5}] [expr {$xr0 + 0.5}] [expr {$yt - 0.5}]
    foreach {yb yt} [lindex $rows 1] {}
    set yx [expr {($yb + $yt) / 2.0}]
    mcon $xs $yx
    via1 $xs $yx
    claim x $xs $yx 4.3
    rect metal2 [expr {$xs - 0.15}] $yx [expr {$xs + 0.15}] 4.3

    # PMOS row: loads, cascode, its gate diode, load switch, start-up bias and pull-up
    set yp 36.4
    set pad [expr {$yp - 0.8}]
    set vdda_b 53.8
    tap_bar 0.0 53.6 105.0 54.0 1 n
    set ld [strip plvt 4.52 $yp 16.0 {12.0 12.0 12.0 12.0}]
    foreach cx $ld net {la vda ga vda la} {
        drop $net $cx $yp low
    }

    # Join the load gates above the row, so that an n-tap fits below it
    set yt [expr {$yp + 16.0}]
    foreach gx {4.98 17.44 29.9 42.36} {
        rect poly $gx $yt [expr {$gx + 12.0}] [expr {$yt + 0.8}]
    }
    rect poly 4.98 [expr {$yt + 0.4}] 54.36 [expr {$yt + 0.8}]
    gate_drop la 10.0 [expr {$yt + 0.6}] low
    tap_bar 0.0 35.5 59.45 35.9 0 n
    mcon 0.3 35.7

    # Tap the well between the smaller devices
    foreach x {58.95 65.9 79.45 90.0} {
        tap_bar $x [expr {$x < 60 ? 35.9 : $yp}] [expr {$x + 0.5}] 54.0 1 n
    }
    rect locali 59.035 35.7 59.365 36.1
    foreach xd {1.0 55.42} {
        set cols [strip plvt $xd $yp 16.0 {2.0}]
        set yt [expr {$yp + 16.0}]
        rect poly [expr {$xd + 0.46}] $yt [expr {$xd + 2.46}] [expr {$yt + 0.75}]
        poly_contact [expr {$xd + 0.6}] [expr {$yt + 0.5}] [expr {$xd + 2.32}] [expr {$yt + 0.67}]
        rect metal1 [expr {$xd + 0.115}] [expr {$yt + 0.44}] [expr {$xd + 2.805}] [expr {$yt + 0.73}]
        foreach cx $cols {
            column $cx $yt $vdda_b
        }
    }
    set muc [strip plvt 60.0 $yp 16.0 {2.0 2.0}]
    foreach cx $muc net {pu nbias pu} {
        drop $net $cx $yp low
    }
    foreach gx {60.46 62.92} {
        rect poly $gx [expr {$pad - 0.2}] [expr {$gx + 2.0}] $yp
    }
    rect poly 60.46 [expr {$pad - 0.2}] 64.92 [expr {$pad + 0.2}]
    gate_drop vpc 61.46 $pad low

    # Small PMOS: kind, x0, width, length, then the nets of source, drain and gate
    foreach {kind x0 width length source drain gate gx} {
        plvt 67.0 1.5 8.0 VDDA vpc vpc 71.46
        p 77.5 4.0 0.5 VDDA vda pd 78.21
        p 80.5 0.42 8.0 VDDA sn vref 84.96
        p 93.0 0.42 0.15 VDDA pbias pdb 93.285
    } {
        set cols [strip $kind $x0 $yp $width [list $length]]
        set yt [expr {$yp + $width}]
        column [lindex $cols 0] $yt $vdda_b
        drop $drain [lindex $cols 1] $yp low
        rect poly [expr {$x0 + 0.46}] [expr {$pad - 0.2}] [expr {$x0 + 0.46 + $length}] $yp
        rect poly [expr {$gx - 0.165}] [expr {$pad - 0.2}] [expr {$x0 + 0.46 + $length}] [expr {$pad + 0.2}]
        gate_drop $gate $gx $pad low
    }
    rect nwell -0.5 35.3 105.5 77.4

    # Mirror row: X D U D U T R U D U D X, W 16 L 6 units, taps in every gap
    set order {dummy pbias pu pbias pu tb vref pu pbias pu pbias dummy}
    set pitch 8.52
    set yr 59.0
    set yt [expr {$yr + 16.0}]
    set vdda_t [expr {$yt + 1.4}]
    tap_bar 0.0 [expr {$yt + 1.2}] 105.0 [expr {$yt + 1.6}] 1 n
    set i 0
    foreach kind $order {
        set x0 [expr {1.0 + $i * $pitch}]
        set cols [strip plvt $x0 $yr 16.0 {6.0}]
        if {$i > 0} {
            tap_bar [expr {$x0 - 1.01}] $yr [expr {$x0 - 0.59}] [expr {$yt + 1.6}] 1 n
        }
        column [lindex $cols 0] $yt $vdda_t
        if {$kind eq "dummy"} {
            rect poly [expr {$x0 + 0.46}] $yt [expr {$x0 + 6.46}] [expr {$yt + 0.75}]
            poly_contact [expr {$x0 + 0.6}] [expr {$yt + 0.5}] [expr {$x0 + 6.32}] [expr {$yt + 0.67}]
            rect metal1 [expr {$x0 + 0.115}] [expr {$yt + 0.44}] [expr {$x0 + 6.805}] [expr {$yt + 0.73}]
            column [lindex $cols 1] $yt $vdda_t
        } else {
            rect poly [expr {$x0 + 0.46}] 58.0 [expr {$x0 + 6.46}] $yr
            drop $kind [lindex $cols 1] $yr high
        }
        incr i
    }
    rect poly [expr {1.0 + $pitch + 0.46}] 58.0 [expr {1.0 + 10 * $pitch + 6.46}] 58.4
    gate_drop pbias [expr {1.0 + 5 * $pitch + 3.46}] 58.2 high
    rect metal1 0.1 35.5 0.5 [expr {$yt + 1.6}]
    rect metal1 104.3 53.6 104.7 [expr {$yt + 1.6}]

    # Link the channels
    foreach net {pbias tb vref pu} x {94.5 95.5 96.5 97.5} {
        riser $net $x
    }

    # Ports of the low channel out to the right edge
    foreach net {pd pdb pbias nbias vref ga g} {
        lappend track_x(low,$net) [expr {$right - 0.16}]
    }
    draw_tracks

    # Label the ports
    port_label VDDA metal1 2.0 [expr {$vdda_t - 0.1}] 3.0 [expr {$vdda_t + 0.1}] 1
    port_label VSSA metal1 2.0 -1.7 3.0 -1.5 2
    set index 3
    foreach net {pd pdb} {
        set y $track_y(low,$net)
        port_label $net metal2 [expr {$right - 0.6}] [expr {$y - 0.1}] $right [expr {$y + 0.1}] $index
        incr index
    }
    port_label vs metal2 0.0 -0.7 0.5 -0.5 5
    set index 6
    foreach net {pbias nbias vref ga g} {
        set y $track_y(low,$net)
        port_label $net metal2 [expr {$right - 0.6}] [expr {$y - 0.1}] $right [expr {$y + 0.1}] $index
        incr index
    }
}

# Draw one unit with its gate across: diffusion along x, gate length along y, a contact bar at
# each end (source below, drain above)
proc unit {kind x y width length} {
    set gate ""
    switch $kind {
        n    { set diff ndiff; set contact ndiffc }
        plvt { set diff pdiff; set contact pdiffc; set gate pfetlvt }
    }
    set top [expr {$y + $length + 0.92}]
    rect $diff $x $y [expr {$x + $width}] $top
    rect poly [expr {$x - 0.13}] [expr {$y + 0.46}] [expr {$x + $width + 0.13}] [expr {$top - 0.46}]
    if {$gate ne ""} {
        rect $gate $x [expr {$y + 0.46}] [expr {$x + $width}] [expr {$top - 0.46}]
    }
    foreach cy [list [expr {$y + 0.23}] [expr {$top - 0.23}]] {
        rect $contact [expr {$x + 0.06}] [expr {$cy - 0.085}] [expr {$x + $width - 0.06}] [expr {$cy + 0.085}]
        rect locali [expr {$x - 0.02}] [expr {$cy - 0.085}] [expr {$x + $width + 0.02}] [expr {$cy + 0.085}]
        rect viali [expr {$x + 0.06}] [expr {$cy - 0.085}] [expr {$x + $width - 0.06}] [expr {$cy + 0.085}]
        rect metal1 $x [expr {$cy - 0.115}] [expr {$x + $width}] [expr {$cy + 0.115}]
    }
}

# Join a PMOS gate and the NMOS gate under it with a line of the NMOS length through the gap
proc gate_line {x} {
    global band
    rect poly $x [expr {$band(n) + 0.42}] [expr {$x + 0.15}] $band(p)
}

# Add a gate contact at (x, y) and tap it for a net on a gap level
proc gate_pad {net x level} {
    global track_y track_x
    set y $track_y($level,$net)
    poly_contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
    lappend track_x($level,$net) $x
}

proc level_via {net x level} {
    global track_y track_x
    via1 $x $track_y($level,$net)
    lappend track_x($level,$net) $x
}

# Tie a source column to a tap bar on li
proc li_tie {x y1 y2} {
    rect locali [expr {$x - 0.085}] [expr {min($y1, $y2)}] [expr {$x + 0.085}] [expr {max($y1, $y2)}]
}

# Run a metal1 stub from a drain column at y0 to a gate contact on the inverter at xi
proc gate_stub {x y0 xi y} {
    column $x $y0 $y
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$xi + 0.555}] [expr {$y + 0.115}]
    poly_contact [expr {$xi + 0.555}] [expr {$y - 0.085}] [expr {$xi + 0.725}] [expr {$y + 0.085}]
}

# Draw starved stage j at x0 in the switch rows: dump and output switches over hj and fj, the
# sense inverter a and, for stages 1 and 2, the second inverter b. Levels A and I carry a and b
# on to the next stage; dump and switch name the levels of this stage's own inputs.
proc starved_stage {j x0 dump switch} {
    global band
    set yn $band(n)
    set yp $band(p)
    set prev [expr {$j == 1 ? 3 : $j - 1}]
    set next [expr {$j + 1}]

    # Switches: VSSA, dump, hj, output, oj over vring, dump, fj, output, oj
    strip plvt $x0 $yp 0.84 {0.35 0.35}
    strip nlvt [expr {$x0 + 0.2}] $yn 0.42 {0.15 0.15}
    gate_line [expr {$x0 + 0.66}]
    gate_line [expr {$x0 + 1.27}]
    gate_pad a$prev [expr {$x0 + 0.735}] $dump
    gate_pad i$j [expr {$x0 + 1.345}] $switch

    # Take the dump's outer ends to VSSA above and vring below on metal2
    column [expr {$x0 + 0.23}] [expr {$yp + 0.84}] $band(vssa)
    level_via VSSA [expr {$x0 + 0.23}] p
    column [expr {$x0 + 0.43}] $band(vring) $yn
    level_via vring [expr {$x0 + 0.43}] n

    # Drop hj and fj to their channels
    drop h$j [expr {$x0 + 1.04}] [expr {$yp + 0.84}] high
    drop f$j [expr {$x0 + 1.04}] $yn low

    # Sense inverter a and second inverter b
    set xa [expr {$x0 + 2.35}]
    set xb [expr {$x0 + 3.89}]
    set inverters $xa
    if {$j < 3} {
        lappend inverters $xb
    }
    foreach xi $inverters {
        strip plvt $xi $yp 0.84 {0.35}
        strip nlvt [expr {$xi + 0.2}] $yn 0.42 {0.15}
        gate_line [expr {$xi + 0.66}]
        li_tie [expr {$xi + 0.23}] [expr {$yp + 0.84}] $band(ntap)
        li_tie [expr {$xi + 0.43}] $yn $band(ptap)
        column [expr {$xi + 1.04}] $yn [expr {$yp + 0.84}]
    }

    # Meet a's gate line with each switch drain at its own end of the gap, so oj has no wire
    # across the gap; b's gate takes a's output column at the lower end
    set ylo [expr {$yn + 0.75}]
    set yhi [expr {$yp - 0.4}]
    rect poly [expr {$xa + 0.46}] [expr {$yp - 0.6}] [expr {$xa + 0.81}] $yp
    gate_stub [expr {$x0 + 1.65}] $yn $xa $ylo
    gate_stub [expr {$x0 + 1.85}] $yp $xa $yhi
    if {$j < 3} {
        gate_stub [expr {$x0 + 3.39}] $yn $xb $ylo
        level_via a$j [expr {$x0 + 3.39}] A
        level_via i$next [expr {$x0 + 4.93}] I
    } else {
        level_via a3 [expr {$x0 + 3.39}] W
    }
}

proc wts_vco {} {
    track_reset
    global track_y track_x band

    # Rows from the bottom: NMOS starving row, channel low, switch rows with the gap between,
    # channel high, PMOS starving row, vring rail, then the rail follower and its cascode
    set yns 0.0
    set yps 23.2
    set yr 35.6
    set band(ptap) 12.6
    set band(vring) 13.25
    set band(n) 13.75
    set band(p) 17.1
    set band(vssa) 18.65
    set band(ntap) 19.25
    set right 47.72
    set edge_l -2.4

    # Channel tracks, the bias nets next to their rows
    foreach net {pr pc f1 f2 f3} y {9.5 10.1 10.7 11.3 11.9} {
        set track_y(low,$net) $y
    }
    foreach net {h1 h2 h3 pr} y {20.0 20.6 21.2 21.8} {
        set track_y(high,$net) $y
    }
    set track_y(n,vring) $band(vring)
    set track_y(p,VSSA) $band(vssa)

    # Gap levels, from the NMOS row up
    # a1-i2, a2-i3 and a3-i1 switch together in opposite directions, so no two of them are
    # neighbours: W lies between A and I.
    foreach level {A W I V} {
        set levels($level) [expr {$band(n) + 1.2 + 0.42 * [lsearch {A W I V} $level]}]
    }
    foreach {level nets} {A {tap a1 a2} W {tapb a3 run pdb} I {i2 i3} V {pd i1}} {
        foreach net $nets {
            set track_y($level,$net) $levels($level)
        }
    }

    # Starving rows: 13 slots between end dummies, one copy of each group a third of the way
    # Stages 1-3 and the diode share the centroid at slot 7; mnc takes the NMOS row's centre
    # and a dummy the PMOS row's.
    set order {X 1 2 3 D D 2 C 3 1 3 1 D 2 X}
    set k 0
    foreach group $order {
        set x [expr {$k * 3.2}]
        set pnet [dict get {X vring 1 h1 2 h2 3 h3 D pr C vring} $group]
        set nnet [dict get {X VSSA 1 f1 2 f2 3 f3 D pr C pc} $group]

        # PMOS W 8 L 2, source on the left up to the vring rail
        set cols [strip plvt $x $yps 8.0 {2.0}]
        column [lindex $cols 0] [expr {$yps + 8.0}] 32.6
        if {$pnet eq "vring"} {
            rect poly [expr {$x + 0.46}] [expr {$yps + 8.0}] [expr {$x + 2.46}] [expr {$yps + 8.75}]
            poly_contact [expr {$x + 0.6}] [expr {$yps + 8.5}] [expr {$x + 2.32}] [expr {$yps + 8.67}]
            rect metal1 [expr {$x + 0.115}] [expr {$yps + 8.44}] [expr {$x + 2.805}] [expr {$yps + 8.73}]
            column [lindex $cols 1] [expr {$yps + 8.0}] 32.6
            claim vring [lindex $cols 1] $band(ntap) $yps
            column [lindex $cols 1] $band(ntap) $yps
            mcon [lindex $cols 1] $band(ntap)
        } else {
            rect poly [expr {$x + 0.46}] [expr {$yps - 0.8}] [expr {$x + 2.46}] $yps
            drop $pnet [lindex $cols 1] $yps high
        }

        # NMOS W 2 L 8, source below to the guard ring
        set xn [expr {$x + 0.46}]
        unit n $xn $yns 2.0 8.0
        rect metal1 $xn -1.3 [expr {$xn + 2.0}] [expr {$yns + 0.23}]
        if {$nnet eq "VSSA" && $k == 0} {
            rect poly [expr {$xn - 1.0}] 4.0 $xn 4.9
            poly_contact [expr {$xn - 0.86}] 4.365 [expr {$xn - 0.69}] 4.535
            rect metal1 [expr {$xn - 0.95}] -1.3 [expr {$xn - 0.62}] 8.805
            rect metal1 [expr {$xn - 0.95}] 8.575 $xn 8.805
        } elseif {$nnet eq "VSSA"} {
            set xe [expr {$xn + 2.0}]
            rect poly $xe 4.0 [expr {$xe + 1.0}] 4.9
            poly_contact [expr {$xe + 0.69}] 4.365 [expr {$xe + 0.86}] 4.535
            rect metal1 [expr {$xe + 0.62}] -1.3 [expr {$xe + 0.95}] 8.805
            rect metal1 $xe 8.575 [expr {$xe + 0.95}] 8.805
        } else {
            drop $nnet [expr {$xn + 1.0}] [expr {$yns + 8.69}] low
        }
        incr k
    }

    # Join the PMOS gates on pr under the row, the NMOS gates on nbias along the row
    rect poly 3.66 [expr {$yps - 0.8}] 44.06 [expr {$yps - 0.4}]
    gate_drop pr 13.5 [expr {$yps - 0.6}] high
    rect poly 3.53 0.46 44.19 8.46
    poly_contact 6.175 4.375 6.345 4.545
    via1 6.26 4.46
    rect metal2 $edge_l 4.31 6.42 4.61

    # Tap both switch rows across the cell: VSSA below, vring above
    tap_bar 0.0 [expr {$band(ptap) - 0.2}] $right [expr {$band(ptap) + 0.2}] 0
    tap_bar 0.0 [expr {$band(ntap) - 0.2}] $right [expr {$band(ntap) + 0.2}] 0 n
    foreach x [list 0.3 [expr {$right - 0.3}]] {
        mcon $x $band(ptap)
    }
    rect metal1 -1.86 [expr {$band(ptap) - 0.145}] 0.445 [expr {$band(ptap) + 0.145}]
    rect metal1 [expr {$right - 0.445}] [expr {$band(ptap) - 0.145}] 49.4 [expr {$band(ptap) + 0.145}]

    # Tap buffers at the left end: t0h in four fingers, then the buffers over the clamps
    set xt 3.0
    strip plvt $xt $band(p) 0.84 {0.35 0.35 0.35 0.35}
    set xn [expr {$xt + 2.95}]
    strip n $xn $band(n) 0.42 {0.15 0.15 0.15 0.15}
    set xp [expr {$xn + 1.02}]
    strip plvt $xp $band(p) 0.84 {0.35 0.35}
    gate_line [expr {$xn + 1.68}]
    gate_line [expr {$xn + 2.29}]
    gate_pad a1 [expr {$xp + 0.735}] A
    gate_pad i2 [expr {$xp + 1.345}] I

    # Join the pd gates of t0h, t2c and t1c on a bar at level V
    set yw $levels(V)
    foreach gx {0.46 1.27 2.08 2.89} {
        rect poly [expr {$xt + $gx}] [expr {$yw - 0.2}] [expr {$xt + $gx + 0.35}] $band(p)
    }
    foreach gx {0.46 1.07} {
        rect poly [expr {$xn + $gx}] [expr {$band(n) + 0.42}] [expr {$xn + $gx + 0.15}] [expr {$yw + 0.2}]
    }
    rect poly [expr {$xt + 0.46}] [expr {$yw - 0.2}] [expr {$xn + 1.22}] [expr {$yw + 0.2}]
    gate_pad pd [expr {$xt + 1.5}] V

    # Wire t0h: vring up to the tap, vtb on metal1 above the row
    foreach cx {0.23 1.85 3.47} {
        li_tie [expr {$xt + $cx}] [expr {$band(p) + 0.84}] $band(ntap)
    }
    set yv $band(vssa)
    foreach x [list [expr {$xt + 1.04}] [expr {$xt + 2.66}] [expr {$xp + 1.04}]] {
        column $x [expr {$band(p) + 0.84}] [expr {$yv + 0.115}]
    }
    rect metal1 [expr {$xt + 0.925}] [expr {$yv - 0.115}] [expr {$xp + 1.155}] [expr {$yv + 0.115}]

    # Wire tap and tapb through the gap, the clamp's tapb under the row, VSSA down to the tap
    foreach {xpc xnc net level} [list [expr {$xp + 0.23}] [expr {$xn + 1.45}] tap A [expr {$xp + 1.85}] [expr {$xn + 2.67}] tapb W] {
        rect metal1 [expr {$xnc - 0.115}] $band(n) [expr {$xnc + 0.115}] [expr {$band(n) + 0.72}]
        rect metal1 [expr {min($xpc, $xnc) - 0.115}] [expr {$band(n) + 0.42}] [expr {max($xpc, $xnc) + 0.115}] [expr {$band(n) + 0.72}]
        rect metal1 [expr {$xpc - 0.115}] [expr {$band(n) + 0.42}] [expr {$xpc + 0.115}] [expr {$band(p) + 0.84}]
        level_via $net $xpc $level
    }
    set yl [expr {$band(n) - 0.55}]
    foreach cx {0.23 2.67} {
        column [expr {$xn + $cx}] [expr {$yl - 0.115}] $band(n)
    }
    rect metal1 [expr {$xn + 0.115}] [expr {$yl - 0.115}] [expr {$xn + 2.785}] [expr {$yl + 0.115}]
    foreach cx {0.84 2.06} {
        li_tie [expr {$xn + $cx}] $band(n) $band(ptap)
    }

    # Loop gate NAND3 (a3, run, pdb) next to the taps, so i1 reaches stage 1 at once:
    # three PMOS in parallel over three NMOS in series
    set xg [expr {$xt + 6.4}]
    strip plvt $xg $band(p) 0.84 {0.35 0.35 0.35}
    foreach gx {0.56 1.37 2.18} {
        rect poly [expr {$xg + $gx}] [expr {$band(n) - 0.13}] [expr {$xg + $gx + 0.15}] $band(p)
    }
    rect ndiff [expr {$xg + 0.1}] $band(n) [expr {$xg + 2.79}] [expr {$band(n) + 0.42}]
    foreach gx {0.56 1.37 2.18} {
        rect nfetlvt [expr {$xg + $gx}] $band(n) [expr {$xg + $gx + 0.15}] [expr {$band(n) + 0.42}]
    }
    diff_contact ndiffc [expr {$xg + 0.33}] $band(n) [expr {$band(n) + 0.42}]
    diff_contact ndiffc [expr {$xg + 2.56}] $band(n) [expr {$band(n) + 0.42}]
    gate_pad a3 [expr {$xg + 2.2}] W
    foreach cx {0.23 1.85} {
        li_tie [expr {$xg + $cx}] [expr {$band(p) + 0.84}] $band(ntap)
    }
    li_tie [expr {$xg + 0.33}] $band(n) $band(ptap)
    column [expr {$xg + 1.04}] $levels(V) $band(p)
    level_via i1 [expr {$xg + 1.04}] V
    rect metal1 [expr {$xg + 2.445}] $band(n) [expr {$xg + 2.675}] [expr {$band(n) + 0.72}]
    rect metal1 [expr {$xg + 2.445}] [expr {$band(n) + 0.42}] [expr {$xg + 2.775}] [expr {$band(n) + 0.72}]
    column [expr {$xg + 2.66}] [expr {$band(n) + 0.42}] [expr {$band(p) + 0.84}]
    level_via i1 [expr {$xg + 2.66}] V

    # Take pdb and run out to the left on metal3, over the levels that the taps use
    set yw $levels(W)
    set yr3 [expr {$band(n) + 0.95}]
    foreach net {pdb run} gx {0.6 1.48} {
        set x [expr {$xg + $gx}]
        poly_contact [expr {$x - 0.085}] [expr {$yw - 0.085}] [expr {$x + 0.085}] [expr {$yw + 0.085}]
        via1 $x $yw
        via2 $x $yw
    }
    rect metal3 $edge_l [expr {$yw - 0.15}] [expr {$xg + 0.6}] [expr {$yw + 0.15}]
    rect metal3 [expr {$xg + 1.33}] [expr {$yr3 - 0.15}] [expr {$xg + 1.63}] $yw
    rect metal3 $edge_l [expr {$yr3 - 0.15}] [expr {$xg + 1.63}] [expr {$yr3 + 0.15}]

    # Stages 1-3, each input on the level of the node it comes from
    set x0 [expr {$xg + 3.3}]
    starved_stage 1 $x0 W V
    starved_stage 2 [expr {$x0 + 5.45}] A I
    starved_stage 3 [expr {$x0 + 10.9}] A I

    # Tie the dump rails: VSSA at the left end, vring at the right
    lappend track_x(p,VSSA) 2.0
    via1 2.0 $band(vssa)
    column 2.0 $band(ptap) $band(vssa)
    mcon 2.0 $band(ptap)
    set xv 29.75
    lappend track_x(n,vring) $xv
    via1 $xv $band(vring)
    column $xv $band(vring) $band(ntap)
    mcon $xv $band(ntap)

    # Link pr between the channels, send pc up to the cascode's bias
    riser pr 30.5
    lappend track_x(low,pc) 38.0
    via2 38.0 $track_y(low,pc)
    rect metal3 37.8 $track_y(low,pc) 38.2 50.0
    via2 38.0 50.0
    rect metal2 34.1 49.85 38.0 50.15
    via1 34.1 50.0

    # Ports on the gap levels
    foreach net {pd tap tapb} level {V A W} {
        lappend track_x($level,$net) $edge_l
    }

    # n-well of the ring on vring, its tap and rail above the PMOS row
    rect nwell -0.4 16.6 48.12 33.3
    tap_bar 0.2 32.3 47.5 32.9 1 n
    rect metal1 0.0 32.25 $right 32.95

    # Rail: mf and mc as 20 fingers of W 20 side by side, vring mf fd mc VDDA mc fd mf, ...
    tap_bar 0.5 33.9 48.5 34.3 0
    mcon 0.75 34.1
    rect metal1 -1.86 33.955 0.895 34.245
    mcon 48.25 34.1
    rect metal1 48.105 33.955 49.4 34.245
    set lengths [lrepeat 20 0.9]
    set cols [strip nvt 1.0 $yr 20.0 $lengths]
    set c 0
    foreach cx $cols {
        switch [expr {$c % 4}] {
            0 { column $cx 32.6 $yr }
            2 { column $cx [expr {$yr + 20.0}] 57.3 }
            default { via1 $cx 45.6 }
        }
        incr c
    }
    rect metal2 [expr {[lindex $cols 1] - 0.16}] 45.45 [expr {[lindex $cols 19] + 0.16}] 45.75
    for {set g 0} {$g < 20} {incr g} {
        set gx [expr {1.46 + 1.36 * $g}]
        if {$g % 4 == 0 || $g % 4 == 3} {
            rect poly $gx 34.8 [expr {$gx + 0.9}] $yr
        } else {
            rect poly $gx [expr {$yr + 20.0}] [expr {$gx + 0.9}] 56.4
        }
    }

    # vref bar below with its port at the left, vrg bar above
    rect poly 0.22 34.8 27.7 35.2
    poly_contact 0.3 34.915 0.47 35.085
    via1 0.385 35.0
    rect metal2 $edge_l 34.85 0.385 35.15
    rect poly 2.82 56.0 29.55 56.4
    poly_contact 29.3 56.115 29.47 56.285
    via1 29.385 56.2
    rect metal2 29.235 47.48 29.535 56.2
    rect metal2 29.235 47.48 35.7 47.78
    via1 35.7 47.63

    # Cascode bias: mpc and mpg in a VDDA well, gates on pc, drains pc and vrg
    unit plvt 31.5 47.4 2.0 8.0
    unit plvt 34.7 47.4 2.0 8.0
    rect poly 33.5 47.86 34.7 55.86
    poly_contact 34.015 51.775 34.185 51.945
    rect metal1 33.3 47.515 34.245 47.745
    rect metal1 33.955 47.515 34.245 52.005
    rect metal1 31.5 55.975 33.5 57.3
    rect metal1 34.7 55.975 36.7 57.3
    rect nwell 31.0 46.9 37.2 57.9
    tap_bar 31.3 57.05 36.9 57.45 1 n
    rect metal1 0.5 57.0 37.2 57.6

    # mrr in its own well on vrr, gate and drain on VSSA
    set cols [strip p 32.0 36.0 8.0 {4.0}]
    rect nwell 31.0 35.0 38.6 45.4
    tap_bar 37.5 36.0 37.9 44.0 1 n
    rect metal1 36.575 39.9 37.875 40.2
    rect poly 32.46 35.2 36.46 36.0
    poly_contact 33.0 35.3 36.0 35.47
    rect metal1 32.115 35.24 33.0 35.53
    column 32.23 34.0 36.0
    mcon 32.23 34.1

    # mdg: four fingers of W 10, vrr vrg vrr vrg vrr, gates on vrg above
    set cols [strip nvt5 40.5 36.0 10.0 {1.0 1.0 1.0 1.0}]
    foreach gx {40.96 42.42 43.88 45.34} {
        rect poly $gx 46.0 [expr {$gx + 1.0}] 46.8
    }
    rect poly 40.96 46.4 46.34 46.8
    poly_contact 42.105 46.515 42.275 46.685
    foreach cx [list [lindex $cols 1] [lindex $cols 3]] {
        column $cx 46.0 47.745
    }
    rect metal1 34.7 47.515 [expr {[lindex $cols 3] + 0.115}] 47.745
    foreach cx [list [lindex $cols 0] [lindex $cols 2] [lindex $cols 4]] {
        column $cx 35.385 36.0
    }
    column 36.69 35.385 36.0
    rect metal1 36.575 35.385 [expr {[lindex $cols 4] + 0.115}] 35.615

    draw_tracks 0.07

    # Guard ring on VSSA
    tap_bar -2.0 -1.6 49.8 -1.0
    tap_bar -2.0 58.6 49.8 59.2
    tap_bar -2.0 -1.6 -1.4 59.2
    tap_bar 49.2 -1.6 49.8 59.2

    # Label the ports
    port_label VDDA metal1 1.0 57.1 2.0 57.5 1
    port_label VSSA metal1 -1.0 -1.45 0.0 -1.15 2
    port_label run metal3 $edge_l [expr {$yr3 - 0.1}] [expr {$edge_l + 0.4}] [expr {$yr3 + 0.1}] 3
    port_label pd metal2 $edge_l [expr {$levels(V) - 0.1}] [expr {$edge_l + 0.4}] [expr {$levels(V) + 0.1}] 4
    port_label pdb metal3 $edge_l [expr {$yw - 0.1}] [expr {$edge_l + 0.4}] [expr {$yw + 0.1}] 5
    port_label nbias metal2 $edge_l 4.36 [expr {$edge_l + 0.4}] 4.56 6
    port_label vref metal2 $edge_l 34.9 [expr {$edge_l + 0.4}] 35.1 7
    port_label tap metal2 $edge_l [expr {$levels(A) - 0.1}] [expr {$edge_l + 0.4}] [expr {$levels(A) + 0.1}] 8
    port_label tapb metal2 $edge_l [expr {$levels(W) - 0.1}] [expr {$edge_l + 0.4}] [expr {$levels(W) + 0.1}] 9
}

# Draw a strip with its inner end x0 from the axis, on side s (1 right, -1 left)
# The contact columns come back as distances from the axis, inner first.
proc side_strip {s kind x0 y0 width lengths} {
    set span [expr {0.46 * ([llength $lengths] + 1)}]
    foreach length $lengths {
        set span [expr {$span + $length}]
    }
    if {$s > 0} {
        return [strip $kind $x0 $y0 $width $lengths]
    }
    set columns {}
    foreach cx [strip $kind [expr {-$x0 - $span}] $y0 $width [lreverse $lengths]] {
        set columns [linsert $columns 0 [expr {-$cx}]]
    }
    return $columns
}

proc side_rect {s layer x1 y1 x2 y2} {
    set a [expr {$s * $x1}]
    set b [expr {$s * $x2}]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

# Draw one half of wts_vcoout, the tapb side on the right and its mirror image on the left
# The own bus is at ya (q on the right) and the other bus at yb (qb on the right).
proc vcoout_half {s ya yb} {
    # Place the NMOS row with the input pair, keeper and inverter
    set na [side_strip $s n 1.08 0.0 4.0 {0.15 0.15}]
    set nk [side_strip $s n 3.1 3.58 0.42 {4.0}]
    set ni [side_strip $s n 8.35 3.5 0.5 {0.15}]

    # Place the PMOS row with the mirror output, diode, keeper and inverter
    set pq [side_strip $s p 0.35 7.0 2.0 {0.15}]
    set pd [side_strip $s p 1.69 7.0 1.0 {0.15}]
    set pk [side_strip $s p 3.1 7.0 0.42 {4.0}]
    set pi [side_strip $s p 8.35 7.0 1.0 {0.15}]

    # Join the input gates below the pair and contact them
    side_rect $s poly 1.0 -0.6 2.30 -0.13
    set xc [expr {$s > 0 ? 1.1 : -1.27}]
    poly_contact $xc -0.55 [expr {$xc + 0.17}] -0.38
    via1 [expr {$s * 1.185}] -0.465
    side_rect $s metal2 1.035 -2.2 1.335 -0.465

    # Join the mirror gates below the PMOS row and tie them to the diode's drain
    side_rect $s poly 0.81 6.5 2.30 6.87
    set xc [expr {$s > 0 ? 1.47 : -1.64}]
    poly_contact $xc 6.55 [expr {$xc + 0.17}] 6.72
    side_rect $s metal1 1.41 6.49 2.645 6.78
    set xd [lindex $na 2]
    side_rect $s metal1 [expr {$xd - 0.115}] 4.0 [expr {$xd + 0.115}] 7.0

    # Take the pair's drain up to the own bus and the mirror's drain down to the other
    set xo [lindex $na 0]
    side_rect $s metal1 [expr {$xo - 0.115}] 4.0 [expr {$xo + 0.115}] $ya
    via1 [expr {$s * $xo}] $ya
    set xq [lindex $pq 0]
    side_rect $s metal1 [expr {$xq - 0.115}] $yb [expr {$xq + 0.115}] 7.0
    via1 [expr {$s * $xq}] $yb

    # Run the keeper's gate across the gap to the other bus, its drains to the own bus
    side_rect $s poly 3.56 3.45 7.56 7.55
    set xc [expr {$s > 0 ? 5.475 : -5.645}]
    poly_contact $xc [expr {$yb - 0.085}] [expr {$xc + 0.17}] [expr {$yb + 0.085}]
    via1 [expr {$s * 5.56}] $yb
    set xk [lindex $nk 0]
    side_rect $s metal1 [expr {$xk - 0.115}] 4.0 [expr {$xk + 0.115}] 7.0
    via1 [expr {$s * $xk}] $ya

    # Contact the inverter's gate line on the own bus and join its drains
    side_rect $s poly 8.81 3.37 8.96 8.13
    side_rect $s poly 8.2 [expr {$ya - 0.15}] 8.96 [expr {$ya + 0.15}]
    set xc [expr {$s > 0 ? 8.3 : -8.47}]
    poly_contact $xc [expr {$ya - 0.085}] [expr {$xc + 0.17}] [expr {$ya + 0.085}]
    via1 [expr {$s * 8.385}] $ya
    set xi [lindex $ni 1]
    side_rect $s metal1 [expr {$xi - 0.115}] 4.0 [expr {$xi + 0.115}] 7.0

    # Take the sources to the rails
    foreach {x y} [list [lindex $na 1] 0.0 [lindex $nk 1] 3.58 [lindex $ni 0] 3.5] {
        side_rect $s metal1 [expr {$x - 0.115}] -1.3 [expr {$x + 0.115}] $y
    }
    foreach {x y} [list [lindex $pq 1] 9.0 [lindex $pd 0] 8.0 [lindex $pk 1] 7.42 [lindex $pi 0] 8.0] {
        side_rect $s metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] 9.65
    }
}

proc wts_vcoout {} {
    # Draw both halves
    set ya 4.6
    set yb 6.2
    vcoout_half 1 $ya $yb
    vcoout_half -1 $ya $yb

    # Run q and qb on metal2, each at ya in one half and at yb in the other
    rect metal2 0.58 [expr {$ya - 0.15}] 8.545 [expr {$ya + 0.15}]
    rect metal2 0.0 [expr {$yb - 0.15}] 5.72 [expr {$yb + 0.15}]
    rect metal2 -8.545 [expr {$ya - 0.15}] 0.0 [expr {$ya + 0.15}]
    rect metal2 -5.72 [expr {$yb - 0.15}] -0.58 [expr {$yb + 0.15}]

    # Swap the buses at the axis, qb up on metal2 and q down on metal3
    rect metal2 -0.15 [expr {$ya - 0.15}] 0.15 [expr {$yb + 0.15}]
    via2 -0.58 $yb
    via2 0.58 $ya
    rect metal3 -0.73 [expr {$ya - 0.15}] -0.43 [expr {$yb + 0.15}]
    rect metal3 -0.73 [expr {$ya - 0.15}] 0.73 [expr {$ya + 0.15}]

    # Add the VSSD tap bar below, the VDDD n-well and its tap above
    tap_bar -10.0 -1.6 10.0 -1.0
    rect nwell -10.2 6.5 10.2 10.2
    tap_bar -10.0 9.4 10.0 9.9 1 n

    # Label the ports
    port_label VDDD metal1 -1.0 9.55 1.0 9.75 1
    port_label VSSD metal1 -1.0 -1.45 1.0 -1.15 2
    port_label tap metal2 -1.335 -2.2 -1.035 -1.9 3
    port_label tapb metal2 1.035 -2.2 1.335 -1.9 4
    port_label vco metal1 -9.305 5.2 -9.075 5.8 5
}

# Paint a rectangle or a poly contact offset by dx
proc offset_rect {dx layer x1 y1 x2 y2} {
    rect $layer [expr {$dx + $x1}] $y1 [expr {$dx + $x2}] $y2
}

proc offset_contact {dx x1 y1 x2 y2} {
    poly_contact [expr {$dx + $x1}] $y1 [expr {$dx + $x2}] $y2
}

# Draw one level shifter channel at x0
# X is the latch node that mpw and the output inverter sit on, Y the other one. With cross,
# Y's pull-down takes the input and X's the inverted input; with wide, the output inverter is
# W 2 / 1 and a second one follows (both for the pd channel).
proc lshift_channel {x0 cross wide} {
    # Place the input inverter and contact its gate between the rows
    strip p [expr {$x0 + 0.45}] 0.0 0.84 {0.35}
    strip n [expr {$x0 + 0.45}] 1.6 0.42 {0.35}
    offset_rect $x0 poly 0.91 -0.13 1.26 2.15
    offset_rect $x0 poly 0.91 1.055 1.56 1.385
    offset_contact $x0 1.31 1.135 1.48 1.305
    via1 [expr {$x0 + 1.395}] 1.22
    offset_rect $x0 metal1 0.565 0.84 0.795 1.6
    via1 [expr {$x0 + 0.685}] 1.22
    offset_rect $x0 metal1 1.375 -1.0 1.605 0.0
    offset_rect $x0 metal1 1.375 2.02 1.605 2.7

    # Place the DCVS pair (Y, a, VSSA, b, X) and contact its gates above
    strip n $x0 4.5 1.0 {0.35 0.35}
    offset_rect $x0 poly 0.46 5.5 0.81 6.015
    offset_contact $x0 0.60 5.765 0.77 5.935
    via1 [expr {$x0 + 0.685}] 5.85
    offset_rect $x0 poly 1.27 5.5 1.62 6.015
    offset_contact $x0 1.31 5.765 1.48 5.935
    via1 [expr {$x0 + 1.395}] 5.85
    offset_rect $x0 metal1 0.925 3.8 1.155 4.5

    # Take the inverted input up to gate a and the input to gate b
    if {!$cross} {
        offset_rect $x0 metal2 0.535 1.22 0.835 5.85
        offset_rect $x0 metal2 1.245 -2.0 1.545 5.85
    } else {
        # Swap the two lines below the VSSA bar on metal3
        offset_rect $x0 metal2 0.535 1.22 0.835 3.0
        via2 [expr {$x0 + 0.685}] 3.0
        offset_rect $x0 metal3 0.685 2.85 1.395 3.15
        via2 [expr {$x0 + 1.395}] 3.0
        offset_rect $x0 metal2 1.245 3.0 1.545 5.85
        offset_rect $x0 metal2 1.245 -2.0 1.545 2.3
        via2 [expr {$x0 + 1.395}] 2.3
        offset_rect $x0 metal3 -0.15 2.15 1.395 2.45
        offset_rect $x0 metal3 -0.15 2.15 0.15 3.85
        offset_rect $x0 metal3 -0.15 3.55 0.685 3.85
        via2 [expr {$x0 + 0.685}] 3.7
        offset_rect $x0 metal2 0.535 3.7 0.835 5.85
    }

    # Place the loads and mpw on one diffusion (Y, gate X, VDDA, gate Y, X, gate VDDD, VDDA)
    strip p $x0 8.0 0.42 {0.5 0.5 4.0}
    offset_rect $x0 metal1 1.075 8.42 1.305 10.6
    offset_rect $x0 metal1 6.495 8.42 6.725 10.6

    # Wire Y to its load and to the other load's gate
    offset_rect $x0 metal1 0.115 5.5 0.345 8.0
    offset_rect $x0 poly 1.42 7.335 1.92 8.0
    offset_contact $x0 1.58 7.415 1.75 7.585
    offset_rect $x0 metal1 0.115 7.355 1.81 7.645

    # Wire X to its load, the other load's gate and the output inverter
    offset_rect $x0 metal1 1.735 5.5 1.965 6.345
    offset_rect $x0 metal1 2.035 6.055 2.265 8.0
    offset_rect $x0 metal1 1.735 6.055 7.98 6.345
    offset_rect $x0 poly 0.46 6.635 0.96 8.0
    offset_contact $x0 0.62 6.715 0.79 6.885
    offset_rect $x0 metal1 0.56 6.655 2.265 6.945

    # Take mpw's gate down to the VDDD bar on metal2
    offset_rect $x0 poly 2.38 7.1 6.38 8.0
    offset_contact $x0 4.3 7.2 4.47 7.37
    via1 [expr {$x0 + 4.385}] 7.285
    offset_rect $x0 metal2 4.235 -1.0 4.535 7.285
    via1 [expr {$x0 + 4.385}] -1.0

    # Place the output inverter on X
    if {$wide} {
        set wp 2.0
        set wn 1.0
    } else {
        set wp 1.0
        set wn 0.5
    }
    set yn [expr {5.5 - $wn}]
    strip p [expr {$x0 + 7.2}] 8.0 $wp {0.35}
    strip n [expr {$x0 + 7.2}] $yn $wn {0.35}
    offset_rect $x0 poly 7.66 [expr {$yn - 0.13}] 8.01 [expr {8.0 + $wp + 0.13}]
    offset_contact $x0 7.75 6.115 7.92 6.285
    offset_rect $x0 metal1 8.125 5.5 8.355 8.0
    offset_rect $x0 metal1 7.315 [expr {8.0 + $wp}] 7.545 10.6
    offset_rect $x0 metal1 7.315 3.8 7.545 $yn

    # Add the second inverter for pd_a
    if {$wide} {
        strip p [expr {$x0 + 8.8}] 8.0 1.0 {0.35}
        strip n [expr {$x0 + 8.8}] 5.0 0.5 {0.35}
        offset_rect $x0 poly 9.26 4.87 9.61 9.13
        offset_contact $x0 9.35 6.815 9.52 6.985
        offset_rect $x0 metal1 8.125 6.755 9.58 7.045
        offset_rect $x0 metal1 9.725 5.5 9.955 8.0
        offset_rect $x0 metal1 8.915 9.0 9.145 10.6
        offset_rect $x0 metal1 8.915 3.8 9.145 5.0
    }
}

proc wts_lshift {} {
    # Place the pd, th and vco_en channels side by side
    set pitch 10.6
    lshift_channel 0.0 1 1
    lshift_channel $pitch 0 0
    lshift_channel [expr {2 * $pitch}] 0 0
    set right [expr {3 * $pitch - 0.3}]

    # Add the VDDD n-well and tap bar under the input inverters
    rect nwell -0.6 -1.4 $right 1.1
    tap_bar -0.4 -1.2 [expr {$right - 0.2}] -0.8 1 n

    # Cut a substrate of its own for VSSD under the input NMOS
    rect isosub -0.6 1.3 $right 3.2
    tap_bar -0.4 2.5 [expr {$right - 0.2}] 2.9

    # Add the VSSA tap bar, the VDDA n-well and its tap bar
    tap_bar -0.4 3.6 [expr {$right - 0.2}] 4.0
    rect nwell -0.6 7.5 $right 11.0
    tap_bar -0.4 10.4 [expr {$right - 0.2}] 10.8 1 n

    # Label the ports
    set th [expr {$pitch}]
    set run [expr {2 * $pitch}]
    port_label VDDA metal1 2.0 10.5 3.0 10.7 1
    port_label VSSA metal1 2.0 3.7 3.0 3.9 2
    port_label VDDD metal1 2.0 -1.1 3.0 -0.9 3
    port_label VSSD metal1 2.0 2.6 3.0 2.8 4
    port_label pd metal2 1.245 -2.0 1.545 -1.7 5
    port_label th metal2 [expr {$th + 1.245}] -2.0 [expr {$th + 1.545}] -1.7 6
    port_label vco_en metal2 [expr {$run + 1.245}] -2.0 [expr {$run + 1.545}] -1.7 7
    port_label pd_a metal1 9.725 7.2 9.955 7.8 8
    port_label pdb_a metal1 8.125 7.2 8.355 7.8 9
    port_label th_a metal1 [expr {$th + 8.125}] 7.2 [expr {$th + 8.355}] 7.8 10
    port_label run_a metal1 [expr {$run + 8.125}] 7.2 [expr {$run + 8.355}] 7.8 11
}

# Build every cell in LAYOUT_CELLS into the folder LAYOUT_OUT
set out [file normalize $env(LAYOUT_OUT)]
foreach cell $env(LAYOUT_CELLS) {
    puts "layout: drawing $cell"
    drc off
    cellname rename (UNNAMED) $cell
    load $cell
    $cell
    select top cell
    drc on
    drc check
    drc catchup
    set count [drc list count total]
    puts "layout: $cell magic drc errors $count"
    foreach {why boxes} [drc listall why] {
        puts "layout: drc [llength $boxes] x $why: [lrange [lindex $boxes 0] 0 3]"
    }
    set here [pwd]
    cd $out
    save $cell
    gds write $cell
    cd $here
    puts "layout: wrote $out/$cell.gds"
}
quit -noprompt
