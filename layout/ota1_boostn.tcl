# ota1_boostn: the FAn gain-boost amplifiers of ota1, p side on the left, n side mirrored on the right

namespace eval ota1_boostn {
    namespace path {::ota1_boost ::ota1_draw}

    variable width 58.5
    variable height 22.0

    # NMOS row and PMOS row, both aligned on their top guard ring
    variable nmos_top 8.57
    variable pmos_top 19.8
    variable pmos_left 10.885
}

# one side: shifter, boost pair, load and RC
proc ota1_boostn::half {side edge} {
    variable nmos_top
    variable pmos_top
    variable pmos_left
    namespace upvar ::ota1_boost ring_gap ring_gap
    set fold fold$side
    set boost nboost_$side
    set pins {}

    # devices
    set amp [mos Xnan$side sky130_fd_pr__nfet_01v8 4.25 2 1 18.75 $nmos_top]
    set shift [mos Xnls$side sky130_fd_pr__nfet_01v8 5 1 4 [expr {[dict get $amp x1] + $ring_gap}] $nmos_top]
    set load [mos Xpldn$side sky130_fd_pr__pfet_01v8_lvt 5 4 2 $pmos_left $pmos_top]
    set source [mos Xpls$side sky130_fd_pr__pfet_01v8_lvt 4 4 1 [expr {[dict get $load x1] + $ring_gap}] $pmos_top]
    set res [resistor Xrzn$side 4.1 17.15 1.7]
    set cap [mim Xccn$side 9.2 9.2 4.6 1.6 outer]

    # vss bridge between the rings
    rect locali [expr {[dict get $amp x1] - 0.085}] 4.0 [expr {[dict get $shift x0] + 0.085}] 7.0

    # lsn gate strap of Xnan and Xnls
    rect metal1 [dict get $amp gate_left] [dict get $amp pad_bottom] \
        [dict get $shift gate_right] [dict get $amp pad_top]
    diode $shift {1 3}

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
    vss_tie $x [dict get $amp diff_bottom] [dict get $amp y0]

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
    vss_tie $x [dict get $res ring_bottom] [dict get $res ring_bottom]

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
    set y [expr {[dict get $source diff_top] - 0.235}]
    foreach x [list [lindex [dict get $load strips] 0] [lindex [dict get $load strips] 2] \
                   [lindex [dict get $source strips] 0]] {
        vdd_tie $x $y
    }
    return $pins
}

proc ota1_boostn::draw {} {
    variable width
    variable pmos_top
    variable pmos_left
    set pins [begin ota1_boostn]

    # bias diode Xpbl between the two Xpls
    set bias [mos Xpbl sky130_fd_pr__pfet_01v8_lvt 4 4 1 [expr {$width / 2.0 - 2.715}] $pmos_top]
    diode $bias 0
    vdd_tie [lindex [dict get $bias strips] 1] [expr {[dict get $bias diff_top] - 0.235}]

    # vbpl gate strap and pin
    lappend pins [strap_pin vbpl $bias [expr {$pmos_left + 0.695}] [expr {$width - 2.0}] 15.5 0.35]

    return [finish $pins]
}

proc ota1_boostn {} {
    return [ota1_boostn::draw]
}
