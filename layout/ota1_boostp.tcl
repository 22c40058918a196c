# ota1_boostp: the FAp gain-boost amplifiers of ota1, p side on the left, n side mirrored on the right

namespace eval ota1_boostp {
    namespace path {::ota1_boost ::ota1_draw}

    variable width 60.0
    variable height 22.5

    # two NMOS bias rows and the PMOS row, each aligned on its top guard ring
    variable row_b_top 8.56
    variable row_a_top 13.32
    variable pmos_top 20.56
    variable pmos_left 14.0
}

# one side: shifter, boost pair, load and RC
proc ota1_boostp::half {side edge} {
    variable width
    variable row_b_top
    variable row_a_top
    variable pmos_top
    variable pmos_left
    namespace upvar ::ota1_boost ring_gap ring_gap
    set top top$side
    set boost pboost_$side
    set pins {}
    set middle [expr {$width / 2.0}]

    # devices
    set load [mos Xnldp$side sky130_fd_pr__nfet_01v8 6 12 1 [expr {$middle - 13.43}] $row_b_top]
    set sink [mos Xnlsp$side sky130_fd_pr__nfet_01v8 3 12 1 [expr {$middle - 20.145}] $row_a_top]
    set amp [mos Xpap$side sky130_fd_pr__pfet_01v8_lvt 3 1 2 $pmos_left $pmos_top]
    set shift [mos Xplsp$side sky130_fd_pr__pfet_01v8_lvt 5 1 8 [expr {[dict get $amp x1] + $ring_gap}] $pmos_top]
    set res [resistor Xrzp$side 14 2.14 1.3]
    set cap [mim Xccp$side 5.3 5.3 5.8 1.3 inner]

    # lsp gate strap of Xpap and Xplsp
    rect metal1 [dict get $amp gate_left] [dict get $amp pad_bottom] \
        [dict get $shift gate_right] [dict get $amp pad_top]
    diode $shift {1 3 5 7}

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
        vss_tie $x [dict get $device diff_bottom] [dict get $device y0]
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
    vss_tie $x [dict get $res ring_bottom] [dict get $res ring_bottom]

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
        vdd_tie [lindex [dict get $amp strips] $index] [expr {[dict get $amp diff_top] - 0.235}]
    }
    return $pins
}

proc ota1_boostp::draw {} {
    variable width
    variable row_a_top
    variable pmos_top
    variable pmos_left
    set pins [begin ota1_boostp]

    # bias diode Xnbd between the two Xnlsp
    set bias [mos Xnbd sky130_fd_pr__nfet_01v8 3 12 1 [expr {$width / 2.0 - 6.715}] $row_a_top]
    diode $bias 0
    set source [lindex [dict get $bias strips] 1]
    set y [expr {[dict get $bias diff_bottom] + 0.235}]
    via1 $source $y
    rect metal2 [expr {$source - 0.16}] 0.38 [expr {$source + 0.16}] $y
    via1 $source 0.38

    # vbnl strap of the upper row and pin
    lappend pins [strap_pin vbnl $bias [expr {[dict get $bias gate_left] - 13.43}] [expr {$width - 2.5}] 6.6 0.4]

    # The two Xplsp stand 0.64 um apart, which leaves a sliver between their own nwells.
    rect nwell [expr {$pmos_left - 0.265}] [expr {$pmos_top - 6.575}] [expr {$width - $pmos_left + 0.265}] \
        [expr {$pmos_top + 0.265}]

    return [finish $pins]
}

proc ota1_boostp {} {
    return [ota1_boostp::draw]
}
