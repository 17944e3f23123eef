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
# Returns the centres of the contact columns.
proc strip {kind x0 y0 width lengths} {
    if {$kind eq "n"} {
        set diff ndiff; set contact ndiffc
    } else {
        set diff pdiff; set contact pdiffc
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

# Draw a substrate tap bar, with metal1 when asked
proc tap_bar {x1 y1 x2 y2 {metal 1}} {
    rect psubdiff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set cy [expr {($y1 + $y2) / 2.0}]
        rect psubdiffcont [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
        rect locali [expr {$x1 + 0.12}] [expr {$cy - 0.165}] [expr {$x2 - 0.12}] [expr {$cy + 0.165}]
        if {$metal} {
            rect viali [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
            rect metal1 [expr {$x1 + 0.14}] [expr {$cy - 0.175}] [expr {$x2 - 0.14}] [expr {$cy + 0.175}]
        }
    } else {
        set cx [expr {($x1 + $x2) / 2.0}]
        rect psubdiffcont [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]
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
