# ota1_boostp: the FAp gain-boost amplifiers of ota1, p side on the left, n side mirrored on the right

namespace eval ota1_boostp {
    variable width 60.0
    variable height 22.5
    variable mirror 0

    # two NMOS bias rows and the PMOS row, each aligned on its top guard ring
    variable row_b_top 8.56
    variable row_a_top 13.32
    variable pmos_top 20.56
    variable pmos_left 14.0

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
    # lifts the bottom plate to metal4 on its right side, which is where we keep it in the left half.
    # The top plate then leaves towards the resistor at the cell edge.
    proc mim {name w l x0 y0} {
        variable mirror
        variable width
        set span [expr {$w + 1.86}]
        set place [expr {$mirror ? $width - $x0 - $span : $x0}]
        box [snap $place] [snap $y0] [snap $place] [snap $y0]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
        if {$mirror} {
            select cell $name
            sideways
            select clear
        }
        return [dict create x0 $x0 capm_left [expr {$x0 + 0.2}] top_left [expr {$x0 + 0.395}]]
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
        variable row_b_top
        variable row_a_top
        variable pmos_top
        variable pmos_left
        variable ring_gap
        set mirror [expr {$side eq "n"}]
        set top top$side
        set boost pboost_$side
        set pins {}
        set result {}
        set edge [expr {$mirror ? "R" : "L"}]
        set middle [expr {$width / 2.0}]

        # devices
        set load [mos Xnldp$side sky130_fd_pr__nfet_01v8 6 12 1 [expr {$middle - 13.43}] $row_b_top]
        set sink [mos Xnlsp$side sky130_fd_pr__nfet_01v8 3 12 1 [expr {$middle - 20.145}] $row_a_top]
        set amp [mos Xpap$side sky130_fd_pr__pfet_01v8_lvt 3 1 2 $pmos_left $pmos_top]
        set shift [mos Xplsp$side sky130_fd_pr__pfet_01v8_lvt 5 1 8 [expr {[dict get $amp x1] + $ring_gap}] $pmos_top]
        set res [resistor Xrzp$side 14 2.14 1.3]
        set cap [mim Xccp$side 5.3 5.3 5.8 1.3]

        # lsp gate strap of Xpap and Xplsp
        rect metal1 [dict get $amp gate_left] [dict get $amp pad_bottom] \
            [dict get $shift gate_right] [dict get $amp pad_top]
        foreach j {1 3 5 7} {
            set x [lindex [dict get $shift strips] $j]
            rect metal1 [expr {$x - 0.115}] [dict get $shift diff_top] [expr {$x + 0.115}] [dict get $shift pad_bottom]
        }

        # lsp from the Xnlsp drain
        set x [lindex [dict get $sink strips] 1]
        set x_top [lindex [dict get $shift strips] 3]
        set y_drain [expr {[dict get $sink diff_top] - 0.235}]
        set y_top [expr {[dict get $shift diff_top] - 0.235}]
        via1 $x $y_drain
        via1 $x_top $y_top
        rect metal2 [expr {$x - 0.16}] [expr {$y_drain - 0.16}] [expr {$x + 0.16}] [expr {$y_top + 0.16}]
        rect metal2 [expr {min($x, $x_top) - 0.16}] [expr {$y_top - 0.16}] [expr {max($x, $x_top) + 0.16}] [expr {$y_top + 0.16}]

        # top source bar and pin
        set bar_bottom 13.55
        set bar_top 13.95
        foreach j {0 2 4 6 8} {
            set x [lindex [dict get $shift strips] $j]
            rect metal1 [expr {$x - 0.115}] $bar_bottom [expr {$x + 0.115}] [dict get $shift diff_bottom]
        }
        rect metal1 1.0 $bar_bottom [expr {[lindex [dict get $shift strips] 8] + 0.115}] $bar_top
        rect metal1 1.0 9.1 1.3 $bar_top
        via1 1.15 9.3
        lappend pins [list $top $edge 0.1 8.8 1.4 9.8]

        # vss from the Xnldp and Xnlsp sources
        foreach device [list $load $sink] index {1 0} {
            set x [lindex [dict get $device strips] $index]
            rect metal1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] [dict get $device diff_bottom]
            ring_contact $x [dict get $device y0]
        }

        # vbnl strap of the lower row
        rect metal1 [dict get $load gate_left] [dict get $load pad_bottom] \
            [dict get $load gate_right] [dict get $load pad_top]
        set x [expr {$middle - 4.5}]
        set y_low [expr {[dict get $load pad_bottom] + 0.16}]
        set y_high [expr {[dict get $sink pad_bottom] + 0.16}]
        via1 $x $y_low
        via1 $x $y_high
        rect metal2 [expr {$x - 0.16}] $y_low [expr {$x + 0.16}] $y_high

        # pboost track
        set track_bottom 15.0
        set track_top 15.4
        set x [lindex [dict get $amp strips] 1]
        set y [expr {[dict get $amp diff_bottom] + 0.235}]
        via1 $x $y
        rect metal2 [expr {$x - 0.16}] $track_bottom [expr {$x + 0.16}] [expr {$y + 0.16}]
        set x [lindex [dict get $load strips] 0]
        set y [expr {[dict get $load diff_top] - 0.235}]
        via1 $x $y
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] $track_top
        set x [dict get $res xc]
        set y [expr {[lindex [dict get $res top_pad] 0] + 0.5}]
        via1 $x $y
        rect metal2 [expr {$x - 0.16}] $track_bottom [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect metal2 0.1 $track_bottom [expr {[lindex [dict get $load strips] 0] + 0.16}] $track_top
        lappend pins [list $boost $edge 0.1 14.7 1.3 15.7]

        # zcp to the MIM top plate
        # The via3 island must stay 1.34 um from the capm edge (capm.11) and 4 um from the cell edge.
        set y [expr {([lindex [dict get $res bottom_pad] 0] + [lindex [dict get $res bottom_pad] 1]) / 2.0}]
        set island [expr {[dict get $cap capm_left] - 1.65}]
        via1 $x $y
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$island + 0.16}] [expr {$y + 0.2}]
        via2 $island $y
        via3 $island $y
        rect metal4 [expr {$island - 0.25}] [expr {$y - 0.25}] [expr {[dict get $cap top_left] + 0.5}] [expr {$y + 0.25}]

        # vss tie of the resistor ring
        ring_contact $x [dict get $res ring_bottom]
        rect metal1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] [dict get $res ring_bottom]

        # vss pin and MIM bottom plate
        foreach y {1.7 2.7 3.7} {
            via1 0.38 $y
        }
        set x [expr {[dict get $cap x0] - 0.5}]
        rect metal3 [expr {$x - 0.35}] 4.0 [expr {[dict get $cap x0] + 0.1}] 5.0
        via2 $x 4.5
        rect metal2 1.3 4.1 [expr {$x + 0.16}] 4.5
        lappend pins [list vss $edge 0.1 1.2 1.3 4.4]

        # vdd from the Xpap sources
        foreach index {0 2} {
            set x [lindex [dict get $amp strips] $index]
            set y [expr {[dict get $amp diff_top] - 0.235}]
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

proc ota1_boostp {} {
    set width $ota1_boostp::width
    set top $ota1_boostp::pmos_top
    set left $ota1_boostp::pmos_left
    load ota1_boostp

    ota1_boostp::substrate_ring
    set pins [concat [ota1_boostp::half p] [ota1_boostp::half n]]

    # bias diode Xnbd between the two Xnlsp
    set diode [ota1_boostp::mos Xnbd sky130_fd_pr__nfet_01v8 3 12 1 [expr {$width / 2.0 - 6.715}] $ota1_boostp::row_a_top]
    lassign [dict get $diode strips] drain source
    ota1_boostp::rect metal1 [expr {$drain - 0.115}] [dict get $diode diff_top] \
        [expr {$drain + 0.115}] [dict get $diode pad_bottom]
    set y [expr {[dict get $diode diff_bottom] + 0.235}]
    ota1_boostp::via1 $source $y
    ota1_boostp::rect metal2 [expr {$source - 0.16}] 0.38 [expr {$source + 0.16}] $y
    ota1_boostp::via1 $source 0.38

    # vbnl strap of the upper row and pin
    set strap_left [expr {[dict get $diode gate_left] - 13.43}]
    set strap_right [expr {$width - 2.5}]
    set pad_bottom [dict get $diode pad_bottom]
    set pad_top [dict get $diode pad_top]
    ota1_boostp::rect metal1 $strap_left $pad_bottom $strap_right $pad_top
    ota1_boostp::rect metal1 [expr {$strap_right - 0.3}] 6.3 $strap_right $pad_top
    ota1_boostp::via1 [expr {$strap_right - 0.15}] 6.6
    ota1_boostp::rect metal2 [expr {$strap_right - 0.4}] 6.1 [expr {$width - 0.1}] 7.1
    lappend pins [list vbnl R [expr {$strap_right - 0.4}] 6.1 [expr {$width - 0.1}] 7.1]

    # vdd rail on the n-tap rings
    ota1_boostp::rect metal1 [expr {$left + 0.165}] [expr {$top - 0.16}] [expr {$width - $left - 0.165}] [expr {$top + 0.16}]
    ota1_boostp::rect viali [expr {$left + 0.265}] [expr {$top - 0.085}] [expr {$width - $left - 0.265}] [expr {$top + 0.085}]

    # The two Xplsp stand 0.64 um apart, which leaves a sliver between their own nwells.
    set bottom [expr {$top - 6.575}]
    ota1_boostp::rect nwell [expr {$left - 0.265}] $bottom [expr {$width - $left + 0.265}] [expr {$top + 0.265}]
    ota1_boostp::rect metal2 0.1 [expr {$top - 0.2}] [expr {$width - 0.1}] [expr {$top + 0.2}]

    # pins
    foreach pin $pins {
        lassign $pin net edge x1 y1 x2 y2
        ota1_boostp::rect metal2 $x1 $y1 $x2 $y2
        label $net FreeSans 0.4 0 0 0 c metal2
    }
    box 0 0 0 0
    return $pins
}
