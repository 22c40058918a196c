# ota1_boostn: the FAn gain-boost amplifiers of ota1, p side on the left, n side mirrored on the right

namespace eval ota1_boostn {
    variable width 58.5
    variable height 22.0
    variable mirror 0

    # NMOS row and PMOS row, both aligned on their top guard ring
    variable nmos_top 8.57
    variable pmos_top 19.8
    variable pmos_left 10.885

    # Guard rings of unequal height must not overlap between subcells, so such neighbours stand apart.
    variable ring_gap 0.5

    proc snap {value} {
        return [expr {round($value * 200.0) / 200.0}]
    }

    # Boxes are given in left-half coordinates and mirrored for the n side.
    proc rect {layer x1 y1 x2 y2} {
        variable mirror
        variable width
        if {$mirror} {
            set left [expr {$width - $x2}]
            set x2 [expr {$width - $x1}]
            set x1 $left
        }
        box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
        paint $layer
    }

    proc via1 {x y} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }

    proc via2 {x y} {
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.21}] [expr {$x + 0.16}] [expr {$y + 0.21}]
        rect metal3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
        rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }

    proc via3 {x y} {
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }

    # mcon onto a generator guard ring (0.17 um of li)
    proc ring_contact {x y} {
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    # A MOSFET with its gate contacts on top only, placed by its top guard ring. The generator puts the
    # ring centre 0.785 um (nfet) or 0.835 um (pfet) above the diffusion and 0.475 um below it, and the
    # first gate 0.715 um in from the ring centre. Returns the geometry in left-half coordinates.
    proc mos {name device w l nf x0 top} {
        variable mirror
        variable width
        if {[string match *pfet* $device]} {
            set above 0.835
            set pad {0.205 0.435}
        } else {
            set above 0.785
            set pad {0.16 0.39}
        }
        set pitch [expr {$l + 0.29}]
        set span [expr {$nf * $pitch + 1.14}]
        set y0 [expr {$top - $w - $above - 0.475}]
        set place $x0
        if {$mirror} {
            set place [expr {$width - $x0 - $span}]
        }
        box [snap $place] [snap $y0] [snap $place] [snap $y0]
        magic::gencell sky130::$device $name w $w l $l nf $nf topc 1 botc 0
        set strips {}
        for {set j 0} {$j <= $nf} {incr j} {
            lappend strips [snap [expr {$x0 + 0.57 + $j * $pitch}]]
        }
        set diff_top [expr {$top - $above}]
        return [dict create x0 $x0 x1 [expr {$x0 + $span}] y0 $y0 strips $strips \
                    diff_bottom [expr {$diff_top - $w}] diff_top $diff_top \
                    pad_bottom [expr {$diff_top + [lindex $pad 0]}] pad_top [expr {$diff_top + [lindex $pad 1]}] \
                    gate_left [expr {$x0 + 0.695}] gate_right [expr {$x0 + $span - 0.695}]]
    }

    # High-resistance poly resistor standing upright, placed by its centre. Terminal pads are metal1,
    # 0.25 um wide, and the generator draws the body 0.16 um shorter than l.
    proc resistor {name l xc y0} {
        variable mirror
        variable width
        set body [expr {($l - 0.16) / 2.0}]
        set half [expr {$body + 2.725}]
        set place [expr {$mirror ? $width - $xc - 0.74 : $xc - 0.74}]
        box [snap $place] [snap $y0] [snap $place] [snap $y0]
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l
        set yc [expr {$y0 + $half}]
        return [dict create xc $xc ring_bottom $y0 \
                    bottom_pad [list [expr {$yc - $body - 2.13}] [expr {$yc - $body - 0.025}]] \
                    top_pad [list [expr {$yc + $body + 0.025}] [expr {$yc + $body + 2.13}]]]
    }

    # MIM capacitor placed by the lower-left of its metal3 plate. The generator puts the via3 strip that
    # lifts the bottom plate to metal4 on its right side. We flip the left-half copy so that this strip
    # always faces the cell edge and the top plate can leave towards the resistor.
    proc mim {name w l x0 y0} {
        variable mirror
        variable width
        set span [expr {$w + 1.86}]
        set place [expr {$mirror ? $width - $x0 - $span : $x0}]
        box [snap $place] [snap $y0] [snap $place] [snap $y0]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
        if {!$mirror} {
            select cell $name
            sideways
            select clear
        }
        return [dict create x0 $x0 top_right [expr {$x0 + $w + 1.465}]]
    }

    # Substrate ring of p-tap, li, mcon and metal1. The tap sits 0.15 um in from the edge to keep its
    # implant inside the bbox, and the li runs out to the edge to set the bbox.
    proc substrate_ring {} {
        variable width
        variable height
        set sides [list \
            [list 0 0 0.55 $height] [list [expr {$width - 0.55}] 0 $width $height] \
            [list 0 0 $width 0.55] [list 0 [expr {$height - 0.55}] $width $height]]
        foreach side $sides {
            lassign $side x1 y1 x2 y2
            rect locali $x1 $y1 $x2 $y2
        }
        set inner [list \
            [list 0.15 0.15 0.61 [expr {$height - 0.15}]] \
            [list [expr {$width - 0.61}] 0.15 [expr {$width - 0.15}] [expr {$height - 0.15}]] \
            [list 0.15 0.15 [expr {$width - 0.15}] 0.61] \
            [list 0.15 [expr {$height - 0.61}] [expr {$width - 0.15}] [expr {$height - 0.15}]]]
        foreach side $inner {
            lassign $side x1 y1 x2 y2
            rect psubstratepdiff $x1 $y1 $x2 $y2
            rect metal1 [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
        }
        foreach side $inner {
            lassign $side x1 y1 x2 y2
            rect psubstratepcontact [expr {$x1 + 0.145}] [expr {$y1 + 0.145}] [expr {$x2 - 0.145}] [expr {$y2 - 0.145}]
            rect viali [expr {$x1 + 0.145}] [expr {$y1 + 0.145}] [expr {$x2 - 0.145}] [expr {$y2 - 0.145}]
        }
    }

    # one side: shifter, boost pair, load and RC
    proc half {side} {
        variable mirror
        variable width
        variable nmos_top
        variable pmos_top
        variable pmos_left
        variable ring_gap
        set mirror [expr {$side eq "n"}]
        set fold fold$side
        set boost nboost_$side
        set pins {}
        set result {}
        set edge [expr {$mirror ? "R" : "L"}]

        # devices
        set amp [mos Xnan$side sky130_fd_pr__nfet_01v8 4.25 2 1 18.75 $nmos_top]
        set shift [mos Xnls$side sky130_fd_pr__nfet_01v8 5 1 4 [expr {[dict get $amp x1] + $ring_gap}] $nmos_top]
        set load [mos Xpldn$side sky130_fd_pr__pfet_01v8_lvt 5 4 2 $pmos_left $pmos_top]
        set source [mos Xpls$side sky130_fd_pr__pfet_01v8_lvt 4 4 1 [expr {[dict get $load x1] + $ring_gap}] $pmos_top]
        set res [resistor Xrzn$side 4.1 17.15 1.7]
        set cap [mim Xccn$side 9.2 9.2 4.6 1.6]

        # vss bridge between the rings
        rect locali [expr {[dict get $amp x1] - 0.085}] 4.0 [expr {[dict get $shift x0] + 0.085}] 7.0

        # lsn gate strap of Xnan and Xnls
        rect metal1 [dict get $amp gate_left] [dict get $amp pad_bottom] \
            [dict get $shift gate_right] [dict get $amp pad_top]
        foreach x [list [lindex [dict get $shift strips] 1] [lindex [dict get $shift strips] 3]] {
            rect metal1 [expr {$x - 0.115}] [dict get $shift diff_top] [expr {$x + 0.115}] [dict get $shift pad_bottom]
        }

        # lsn from the Xpls drain
        set x [lindex [dict get $source strips] 1]
        set y_gate [expr {[dict get $amp pad_bottom] + 0.16}]
        set y_drain [expr {[dict get $source diff_bottom] + 0.235}]
        via1 $x $y_gate
        via1 $x $y_drain
        rect metal2 [expr {$x - 0.16}] [expr {$y_gate - 0.16}] [expr {$x + 0.16}] [expr {$y_drain + 0.16}]

        # fold source bar of Xnls
        set bar_bottom 1.4
        foreach j {0 2 4} {
            set x [lindex [dict get $shift strips] $j]
            rect metal1 [expr {$x - 0.115}] $bar_bottom [expr {$x + 0.115}] [dict get $shift diff_bottom]
        }
        set bar_left [expr {[lindex [dict get $shift strips] 0] - 0.2}]
        rect metal1 $bar_left $bar_bottom [expr {[lindex [dict get $shift strips] 4] + 0.115}] 1.8
        set x [expr {$bar_left + 0.2}]
        via1 $x 1.6
        rect metal2 0.1 1.3 [expr {$x + 0.16}] 1.9
        lappend pins [list $fold $edge 0.1 1.1 1.3 2.1]

        # vss from the Xnan source
        set x [lindex [dict get $amp strips] 1]
        rect metal1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] [dict get $amp diff_bottom]
        ring_contact $x [dict get $amp y0]

        # nboost track
        set track_bottom 11.8
        set track_top 12.2
        set x [lindex [dict get $amp strips] 0]
        set y [expr {[dict get $amp diff_top] - 0.335}]
        via1 $x $y
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] $track_top
        set x [lindex [dict get $load strips] 1]
        set y [expr {[dict get $load diff_bottom] + 0.235}]
        via1 $x $y
        rect metal2 [expr {$x - 0.16}] $track_bottom [expr {$x + 0.16}] [expr {$y + 0.16}]
        set x [dict get $res xc]
        set y [expr {[lindex [dict get $res top_pad] 1] - 0.5}]
        via1 $x $y
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] $track_top
        rect metal2 0.1 $track_bottom [expr {[lindex [dict get $amp strips] 0] + 0.16}] $track_top
        lappend pins [list $boost $edge 0.1 11.5 1.3 12.5]

        # zcn to the MIM top plate
        set y [expr {([lindex [dict get $res bottom_pad] 0] + [lindex [dict get $res bottom_pad] 1]) / 2.0}]
        via1 $x $y
        via2 $x $y
        via3 $x $y
        rect metal4 [expr {[dict get $cap top_right] - 0.5}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]

        # vss tie of the resistor ring
        ring_contact $x [dict get $res ring_bottom]
        rect metal1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] [dict get $res ring_bottom]

        # vss pin and MIM bottom plate
        foreach y {4.3 5.8 7.3} {
            via1 0.38 $y
        }
        rect metal2 0.1 3.8 1.3 7.8
        set x [expr {[dict get $cap x0] - 0.2}]
        rect metal3 [expr {$x - 0.3}] 5.2 [dict get $cap x0] 6.8
        via2 $x 6.0
        rect metal2 1.3 5.5 [expr {$x + 0.16}] 6.5
        lappend pins [list vss $edge 0.1 3.8 1.3 7.8]

        # vdd from the Xpldn and Xpls sources
        set sources [list [lindex [dict get $load strips] 0] [lindex [dict get $load strips] 2] \
                         [lindex [dict get $source strips] 0]]
        foreach x $sources {
            set y [expr {[dict get $source diff_top] - 0.235}]
            via1 $x $y
            rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$pmos_top + 0.2}]
            via1 $x $pmos_top
        }
        lappend pins [list vdd $edge 0.1 [expr {$pmos_top - 0.5}] 1.3 [expr {$pmos_top + 0.5}]]

        set mirror 0
        foreach pin $pins {
            lassign $pin net edge x1 y1 x2 y2
            if {$side eq "n"} {
                set pin [list $net $edge [snap [expr {$width - $x2}]] $y1 [snap [expr {$width - $x1}]] $y2]
            }
            lappend result $pin
        }
        return $result
    }
}

proc ota1_boostn {} {
    set width $ota1_boostn::width
    set top $ota1_boostn::pmos_top
    set left $ota1_boostn::pmos_left
    load ota1_boostn

    ota1_boostn::substrate_ring
    set pins [concat [ota1_boostn::half p] [ota1_boostn::half n]]

    # bias diode Xpbl between the two Xpls
    set diode [ota1_boostn::mos Xpbl sky130_fd_pr__pfet_01v8_lvt 4 4 1 [expr {$width / 2.0 - 2.715}] $top]
    lassign [dict get $diode strips] drain source
    ota1_boostn::rect metal1 [expr {$drain - 0.115}] [dict get $diode diff_top] \
        [expr {$drain + 0.115}] [dict get $diode pad_bottom]
    set y [expr {[dict get $diode diff_top] - 0.235}]
    ota1_boostn::via1 $source $y
    ota1_boostn::rect metal2 [expr {$source - 0.16}] [expr {$y - 0.16}] [expr {$source + 0.16}] [expr {$top + 0.2}]
    ota1_boostn::via1 $source $top

    # vbpl gate strap and pin
    set strap_left [expr {$left + 0.695}]
    set strap_right [expr {$width - 2.0}]
    ota1_boostn::rect metal1 $strap_left [dict get $diode pad_bottom] $strap_right [dict get $diode pad_top]
    ota1_boostn::rect metal1 [expr {$strap_right - 0.3}] 15.2 $strap_right [dict get $diode pad_top]
    ota1_boostn::via1 [expr {$strap_right - 0.15}] 15.5
    ota1_boostn::rect metal2 [expr {$strap_right - 0.35}] 15.0 [expr {$width - 0.1}] 16.0
    lappend pins [list vbpl R [expr {$strap_right - 0.35}] 15.0 [expr {$width - 0.1}] 16.0]

    # vdd rail on the n-tap rings
    ota1_boostn::rect metal1 [expr {$left + 0.165}] [expr {$top - 0.16}] [expr {$width - $left - 0.165}] [expr {$top + 0.16}]
    ota1_boostn::rect viali [expr {$left + 0.265}] [expr {$top - 0.085}] [expr {$width - $left - 0.265}] [expr {$top + 0.085}]
    ota1_boostn::rect metal2 0.1 [expr {$top - 0.2}] [expr {$width - 0.1}] [expr {$top + 0.2}]

    # pins
    foreach pin $pins {
        lassign $pin net edge x1 y1 x2 y2
        ota1_boostn::rect metal2 $x1 $y1 $x2 $y2
        label $net FreeSans 0.4 0 0 0 c metal2
    }
    box 0 0 0 0
    return $pins
}
