# ota1 top half: PMOS top sources, PMOS cascodes and the PMOS bias mirrors, in one vdd well

namespace eval ota1_ptop {
    variable model sky130_fd_pr__pfet_01v8_lvt

    # columns, measured from each side
    variable pin_depth 1.5
    variable top_lane 2.2
    variable bias_lane 2.9
    variable ring 3.8
    variable well 4.6
    variable spine 5.2
    variable row_start 6.0

    # vss ring, vdd tap rails, well and device rows
    variable ring_rows {0.2 48.4}
    variable rails {2.0 10.8 28.7 46.6}
    variable well_rows {1.5 47.6}
    variable cascode_row 2.8
    variable source_rows {11.6 29.5}

    # metal2 tracks, bottom and top
    variable track
    array set track {
        outp     {3.75 4.25}
        topp3    {4.7 5.2}
        outn     {5.65 6.15}
        topn3    {6.6 7.1}
        pboost_p {9.0 9.5}
        pboost_n {9.9 10.4}
        vbnl     {13.2 13.8}
        topp1    {14.6 15.4}
        topn1    {17.6 18.4}
        ibias1   {27.8 28.3}
        vbn      {32.7 33.3}
        topp2    {35.6 36.4}
        topn2    {38.6 39.4}
        ibias2   {45.7 46.2}
    }

    # A is Xptp or Xpcp, B is Xptn or Xpcn. Every row is a palindrome, and the two top-source rows
    # are complements, so both devices share one centroid in x and in y.
    variable source_orders {{A B B A A B B A A B B A} {B A A B B A A B B A A B}}
    variable cascode_order {A B B A A B B A A B B A A B B A A B B A}

    variable pins {}
}

proc ota1_ptop::grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc ota1_ptop::rect {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# via1 with the extra 0.03 um of metal1 above and below that via.5a asks for on a 0.23 um strip
proc ota1_ptop::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc ota1_ptop::center {name} {
    variable track
    lassign $track($name) low high
    return [expr {($low + $high) / 2.0}]
}

# horizontal metal2 track from x1 to x2
proc ota1_ptop::track {name x1 x2} {
    variable track
    lassign $track($name) low high
    rect metal2 $x1 $low $x2 $high
}

# device strip or stub down to a track, through one via1
proc ota1_ptop::drop {x name} {
    via1 $x [center $name]
}

# metal1 stub from a gate pad up to a gate track
proc ota1_ptop::stub {x pad_bottom name} {
    variable track
    set high [lindex $track($name) 1]
    rect metal1 [expr {$x - 0.15}] $pad_bottom [expr {$x + 0.15}] $high
    drop $x $name
}

# vertical metal1 lane at x joining tracks of one net
proc ota1_ptop::lane {x names} {
    variable track
    set low [lindex $track([lindex $names 0]) 0]
    set high [lindex $track([lindex $names end]) 1]
    rect metal1 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
    foreach name $names {
        drop $x $name
    }
}

# metal2 pin rectangle at the cell edge, 1 um tall around y
proc ota1_ptop::pin {net side x1 x2 y} {
    variable pins
    set y1 [grid [expr {$y - 0.5}]]
    set y2 [grid [expr {$y + 0.5}]]
    rect metal2 $x1 $y1 $x2 $y2
    label $net FreeSans 0.4 0 0 0 c metal2
    lappend pins [list $net $side [grid $x1] $y1 [grid $x2] $y2]
}

# tap strip (kind p or n) with li, mcon and metal1 over it
proc ota1_ptop::tap {kind x1 y1 x2 y2} {
    rect ${kind}tap $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect locali [expr {$x1 + 0.07}] [expr {$y1 + 0.15}] [expr {$x2 - 0.07}] [expr {$y2 - 0.15}]
    } else {
        rect locali [expr {$x1 + 0.15}] [expr {$y1 + 0.07}] [expr {$x2 - 0.15}] [expr {$y2 - 0.07}]
    }
    rect ${kind}sc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect viali [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# Place one generated PMOS with its bounding box corner at x y and return where its terminals are.
# The generator does not report them, so they follow from its fixed pitch of l + 0.29 um and the
# 0.18 um of its own well around the diffusion.
proc ota1_ptop::mos {name width length fingers x y} {
    variable model
    set x [grid $x]
    set y [grid $y]
    box $x $y $x $y
    magic::gencell sky130::$model $name w $width l $length nf $fingers guard 0 topc 1 botc 0
    set pitch [expr {$length + 0.29}]
    set diff_left [expr {$x + 0.18}]
    set strips {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend strips [grid [expr {$diff_left + 0.145 + $i * $pitch}]]
    }
    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend gates [grid [expr {$diff_left + 0.145 + ($i + 0.5) * $pitch}]]
    }
    set diff_right [expr {$diff_left + $fingers * $pitch + 0.29}]
    set bottom [grid [expr {$y + 0.31}]]
    set top [grid [expr {$bottom + $width}]]
    return [dict create strips $strips gates $gates bottom $bottom top $top \
        pad_bottom [grid [expr {$top + 0.205}]] pad_top [grid [expr {$top + 0.435}]] \
        pad_half [expr {max(($length - 0.04) / 2.0, 0.145)}] \
        left [grid $diff_left] right [grid $diff_right] \
        middle [grid [expr {($diff_left + $diff_right) / 2.0}]] \
        next [grid [expr {$diff_right + 0.18}]]]
}

# metal1 bar across the gate pads of one unit or of a run of units
proc ota1_ptop::gate_bar {first last} {
    set half [dict get $first pad_half]
    rect metal1 [expr {[lindex [dict get $first gates] 0] - $half}] [dict get $first pad_bottom] \
        [expr {[lindex [dict get $last gates] end] + $half}] [dict get $first pad_top]
}

# source strips down into the rail below the row
proc ota1_ptop::to_rail {x device rail} {
    rect metal1 [expr {$x - 0.115}] [expr {$rail + 0.3}] [expr {$x + 0.115}] [expr {[dict get $device bottom] + 0.1}]
}

# A dummy has gate, source and drain on vdd: one metal1 plate over the unit, down into the rail.
proc ota1_ptop::dummy {device rail} {
    rect metal1 [expr {[dict get $device left] + 0.03}] [expr {$rail + 0.3}] \
        [expr {[dict get $device right] - 0.03}] [dict get $device pad_top]
}

proc ota1_ptop {} {
    namespace upvar ota1_ptop pin_depth pin_depth top_lane top_lane bias_lane bias_lane ring ring \
        well well spine spine row_start row_start ring_rows ring_rows rails rails well_rows well_rows \
        cascode_row cascode_row source_rows source_rows source_orders source_orders \
        cascode_order cascode_order pins pins
    set pins {}
    load ota1_ptop
    lassign $rails rail0 rail1 rail2 rail3

    # top-source rows: outer dummy, mirror, dummy, array, dummy, mirror, outer dummy
    set rows {}
    foreach y $source_rows order $source_orders index {0 1} {
        set left_mirror [expr {$index == 0 ? "Xpdio" : "Xpbn"}]
        set right_mirror [expr {$index == 0 ? "Xpbd" : "Xdummy_pbd"}]
        set x $row_start
        set outer_left [ota1_ptop::mos Xdummy_mirror_${index}_0 12 1 2 $x $y]
        set mirror_left [ota1_ptop::mos $left_mirror 12 1 2 [dict get $outer_left next] $y]
        set array_dummy_left [ota1_ptop::mos Xdummy_source_${index}_0 15 1 2 [dict get $mirror_left next] $y]
        set x [dict get $array_dummy_left next]
        set array {}
        set count(A) 0; set count(B) 0
        foreach kind $order {
            set name [expr {$kind eq "A" ? "Xptp" : "Xptn"}]_$count($kind)_$index
            incr count($kind)
            set device [ota1_ptop::mos $name 15 1 2 $x $y]
            lappend array $kind $device
            set x [dict get $device next]
        }
        set array_dummy_right [ota1_ptop::mos Xdummy_source_${index}_1 15 1 2 $x $y]
        set mirror_right [ota1_ptop::mos $right_mirror 9.6 1 2 [dict get $array_dummy_right next] $y]
        set outer_right [ota1_ptop::mos Xdummy_mirror_${index}_1 9.6 1 2 [dict get $mirror_right next] $y]
        lappend rows [dict create array $array mirror_left $mirror_left mirror_right $mirror_right \
            dummies [list $outer_left $array_dummy_left $array_dummy_right $outer_right]]
    }
    lassign $rows row1 row2
    set row_end [dict get [lindex [dict get $row1 dummies] end] next]
    set width [ota1_ptop::grid [expr {$row_end + $row_start}]]
    set array [dict get $row1 array]
    set array_middle [expr {([dict get [lindex $array 1] left] + [dict get [lindex $array end] right]) / 2.0}]
    set right_top_lane [expr {$width - $top_lane}]
    set right_ring [expr {$width - $ring}]
    set right_spine [expr {$width - $spine}]

    # cascode row, centred under the arrays
    set x [expr {$array_middle - 22 * 2.23 / 2.0}]
    set cascode_dummies [list [ota1_ptop::mos Xdummy_cascode_0 5 0.5 2 $x $cascode_row]]
    set x [dict get [lindex $cascode_dummies 0] next]
    set cascodes {}
    set count(A) 0; set count(B) 0
    foreach kind $cascode_order {
        set name [expr {$kind eq "A" ? "Xpcp" : "Xpcn"}]_$count($kind)
        incr count($kind)
        set device [ota1_ptop::mos $name 5 0.5 2 $x $cascode_row]
        lappend cascodes $kind $device
        set x [dict get $device next]
    }
    lappend cascode_dummies [ota1_ptop::mos Xdummy_cascode_1 5 0.5 2 $x $cascode_row]

    # well over every PMOS and the vdd taps
    lassign $well_rows well_bottom well_top
    ota1_ptop::rect nwell $well $well_bottom [expr {$width - $well}] $well_top

    # vdd taps: rails between the rows, spines at both ends
    set tap_left [expr {$spine - 0.3}]
    set tap_right [expr {$right_spine + 0.3}]
    foreach rail $rails {
        ota1_ptop::tap n $tap_left $rail $tap_right [expr {$rail + 0.6}]
    }
    foreach low [lrange $rails 0 end-1] high [lrange $rails 1 end] {
        foreach x [list $spine $right_spine] {
            ota1_ptop::tap n [expr {$x - 0.3}] [expr {$low + 0.6}] [expr {$x + 0.3}] $high
        }
    }
    foreach x [list $spine $right_spine] {
        ota1_ptop::rect metal1 [expr {$x - 0.25}] [expr {$rail0 + 0.05}] [expr {$x + 0.25}] [expr {$rail3 + 0.55}]
    }

    # vdd pins on the middle rail
    set y [expr {$rail2 + 0.3}]
    foreach x [list $spine $right_spine] {
        ota1_ptop::via1 $x $y
    }
    ota1_ptop::rect metal2 $pin_depth [expr {$y - 0.5}] [expr {$spine + 0.25}] [expr {$y + 0.5}]
    ota1_ptop::rect metal2 [expr {$right_spine - 0.25}] [expr {$y - 0.5}] [expr {$width - $pin_depth}] [expr {$y + 0.5}]
    ota1_ptop::pin vdd L 0 $pin_depth $y
    ota1_ptop::pin vdd R [expr {$width - $pin_depth}] $width $y

    # vss ring of p-taps around the well
    lassign $ring_rows ring_bottom ring_top
    set ring_left [expr {$ring - 0.3}]
    set ring_right [expr {$right_ring + 0.3}]
    ota1_ptop::tap p $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.6}]
    ota1_ptop::tap p $ring_left $ring_top $ring_right [expr {$ring_top + 0.6}]
    foreach x [list $ring $right_ring] {
        ota1_ptop::tap p [expr {$x - 0.3}] [expr {$ring_bottom + 0.6}] [expr {$x + 0.3}] $ring_top
        ota1_ptop::rect metal1 [expr {$x - 0.25}] [expr {$ring_bottom + 0.05}] [expr {$x + 0.25}] [expr {$ring_top + 0.55}]
    }

    # vss pins at the four corners of the ring
    foreach y [list [expr {$ring_bottom + 0.3}] [expr {$ring_top + 0.3}]] {
        foreach x [list $ring $right_ring] {
            ota1_ptop::via1 $x $y
        }
        ota1_ptop::rect metal2 $pin_depth [expr {$y - 0.5}] [expr {$ring + 0.25}] [expr {$y + 0.5}]
        ota1_ptop::rect metal2 [expr {$right_ring - 0.25}] [expr {$y - 0.5}] [expr {$width - $pin_depth}] [expr {$y + 0.5}]
        ota1_ptop::pin vss L 0 $pin_depth $y
        ota1_ptop::pin vss R [expr {$width - $pin_depth}] $width $y
    }

    # dummies to vdd
    foreach row $rows rail [list $rail1 $rail2] {
        foreach device [dict get $row dummies] {
            ota1_ptop::dummy $device $rail
        }
    }
    ota1_ptop::dummy [dict get $row2 mirror_right] $rail2
    foreach device $cascode_dummies {
        ota1_ptop::dummy $device $rail0
    }

    # top-source and mirror sources to vdd
    foreach row $rows rail [list $rail1 $rail2] index {0 1} {
        set devices [list [dict get $row mirror_left]]
        foreach {kind device} [dict get $row array] {
            lappend devices $device
        }
        if {$index == 0} {
            lappend devices [dict get $row mirror_right]
        }
        foreach device $devices {
            foreach x [list [lindex [dict get $device strips] 0] [lindex [dict get $device strips] 2]] {
                ota1_ptop::to_rail $x $device $rail
            }
        }
    }

    # topp and topn: top-source drains
    foreach row $rows suffix {1 2} {
        set topp_end 0
        set topn_start $width
        foreach {kind device} [dict get $row array] {
            set x [lindex [dict get $device strips] 1]
            if {$kind eq "A"} {
                ota1_ptop::drop $x topp$suffix
                set topp_end [expr {max($topp_end, $x + 0.3)}]
            } else {
                ota1_ptop::drop $x topn$suffix
                set topn_start [expr {min($topn_start, $x - 0.3)}]
            }
        }
        set topp_start [expr {$suffix == 1 ? 0 : $top_lane - 0.25}]
        set topn_end [expr {$suffix == 1 ? $width : $right_top_lane + 0.25}]
        ota1_ptop::track topp$suffix $topp_start $topp_end
        ota1_ptop::track topn$suffix $topn_start $topn_end
    }
    ota1_ptop::pin topp L 0 $pin_depth [ota1_ptop::center topp1]
    ota1_ptop::pin topn R [expr {$width - $pin_depth}] $width [ota1_ptop::center topn1]

    # ibias: gate bars and stubs of both rows
    foreach row $rows suffix {1 2} {
        set array [dict get $row array]
        ota1_ptop::gate_bar [lindex $array 1] [lindex $array end]
        foreach {kind device} $array {
            ota1_ptop::stub [dict get $device middle] [dict get $device pad_bottom] ibias$suffix
        }
        set mirrors [list [dict get $row mirror_left]]
        if {$suffix == 1} {
            lappend mirrors [dict get $row mirror_right]
        }
        foreach device $mirrors {
            ota1_ptop::gate_bar $device $device
            ota1_ptop::stub [dict get $device middle] [dict get $device pad_bottom] ibias$suffix
        }
    }
    ota1_ptop::track ibias1 [expr {$bias_lane - 0.25}] [expr {[dict get [dict get $row1 mirror_right] middle] + 0.3}]
    ota1_ptop::track ibias2 0 [expr {[dict get [lindex [dict get $row2 array] end] middle] + 0.3}]
    ota1_ptop::lane $bias_lane {ibias1 ibias2}
    ota1_ptop::pin ibias L 0 $pin_depth [ota1_ptop::center ibias2]

    # ibias: Xpdio diode
    set device [dict get $row1 mirror_left]
    set x [lindex [dict get $device strips] 1]
    ota1_ptop::rect metal1 [expr {$x - 0.115}] [expr {[dict get $device top] - 0.05}] \
        [expr {$x + 0.115}] [expr {[dict get $device pad_bottom] + 0.05}]

    # vbnl: Xpbd drain
    set x [lindex [dict get [dict get $row1 mirror_right] strips] 1]
    ota1_ptop::drop $x vbnl
    ota1_ptop::track vbnl [expr {$x - 0.3}] $width
    ota1_ptop::pin vbnl R [expr {$width - $pin_depth}] $width [ota1_ptop::center vbnl]

    # vbn: Xpbn drain
    set x [lindex [dict get [dict get $row2 mirror_left] strips] 1]
    ota1_ptop::drop $x vbn
    ota1_ptop::track vbn 0 [expr {$x + 0.3}]
    ota1_ptop::pin vbn L 0 $pin_depth [ota1_ptop::center vbn]

    # cascode sources, drains and gates
    set ends(A) 0
    set starts(B) $width
    foreach {kind device} $cascodes {
        lassign [dict get $device strips] x0 x1 x2
        if {$kind eq "A"} {
            set top topp3; set out outp; set gate pboost_p
            set ends(A) [expr {max($ends(A), $x2 + 0.3)}]
        } else {
            set top topn3; set out outn; set gate pboost_n
            set starts(B) [expr {min($starts(B), $x0 - 0.3)}]
        }
        ota1_ptop::drop $x0 $top
        ota1_ptop::drop $x2 $top
        ota1_ptop::drop $x1 $out
        ota1_ptop::gate_bar $device $device
        ota1_ptop::stub [dict get $device middle] [dict get $device pad_bottom] $gate
    }

    # topp: cascode track and the lane through all three rows
    ota1_ptop::track topp3 [expr {$top_lane - 0.25}] $ends(A)
    ota1_ptop::lane $top_lane {topp3 topp1 topp2}

    # topn: cascode track and the lane through all three rows
    ota1_ptop::track topn3 $starts(B) [expr {$right_top_lane + 0.25}]
    ota1_ptop::lane $right_top_lane {topn3 topn1 topn2}

    # outp and pboost_p
    ota1_ptop::track outp 0 $ends(A)
    ota1_ptop::pin outp L 0 $pin_depth [ota1_ptop::center outp]
    ota1_ptop::track pboost_p 0 $ends(A)
    ota1_ptop::pin pboost_p L 0 $pin_depth [ota1_ptop::center pboost_p]

    # outn and pboost_n
    ota1_ptop::track outn $starts(B) $width
    ota1_ptop::pin outn R [expr {$width - $pin_depth}] $width [ota1_ptop::center outn]
    ota1_ptop::track pboost_n $starts(B) $width
    ota1_ptop::pin pboost_n R [expr {$width - $pin_depth}] $width [ota1_ptop::center pboost_n]

    return $pins
}
