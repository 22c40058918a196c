# ota1 bottom half: folding sinks, output chopper, NMOS cascodes and NMOS bias mirrors

namespace eval ota1_nbot {
    variable model sky130_fd_pr__nfet_01v8

    # columns, measured from each side
    variable pin_depth 1.5
    variable lane 2.2
    variable spine 3.25
    variable row_start 4.0
    variable gap 0.35

    # tap rails and device rows
    variable rails {0.2 10.8 21.5 29.2}
    variable sink_row 1.0
    variable chopper_row 11.6
    variable cascode_row 22.3

    # metal2 tracks, bottom and top
    variable track
    array set track {
        vbpl     {2.9 3.5}
        sinkp    {3.2 3.8}
        sinkn    {5.7 6.3}
        vbn      {8.9 9.4}
        cmfb     {9.8 10.3}
        sinkp2   {12.0 12.6}
        foldp2   {13.6 14.2}
        sinkn2   {15.2 15.8}
        foldn2   {16.8 17.4}
        pd       {19.6 20.1}
        pdb      {20.5 21.0}
        outp     {22.7 23.2}
        foldp3   {23.6 24.1}
        outn     {24.5 25.0}
        foldn3   {25.4 25.9}
        nboost_p {27.3 27.8}
        nboost_n {28.2 28.7}
    }

    # sinks (A Xnsfp, B Xnscp, C Xnsfn, D Xnscn), each with its centroid on the array centre
    variable sink_order {A B C D D C B A C D A B B A D C}
    variable sink_role
    array set sink_role {
        A {Xnsfp sinkp vbn}
        B {Xnscp sinkp cmfb}
        C {Xnsfn sinkn vbn}
        D {Xnscn sinkn cmfb}
    }

    variable pins {}
}

proc ota1_nbot::grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc ota1_nbot::rect {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# via1 with the extra 0.03 um of metal1 above and below that via.5a asks for on a 0.23 um strip
proc ota1_nbot::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc ota1_nbot::center {name} {
    variable track
    lassign $track($name) low high
    return [expr {($low + $high) / 2.0}]
}

# horizontal metal2 track from x1 to x2
proc ota1_nbot::track {name x1 x2} {
    variable track
    lassign $track($name) low high
    rect metal2 $x1 $low $x2 $high
}

# device strip or stub down to a track, through one via1
proc ota1_nbot::drop {x name} {
    via1 $x [center $name]
}

# metal1 stub from a gate pad up to a gate track
proc ota1_nbot::stub {x pad_bottom name} {
    variable track
    set high [lindex $track($name) 1]
    rect metal1 [expr {$x - 0.15}] $pad_bottom [expr {$x + 0.15}] $high
    drop $x $name
}

# vertical metal1 lane at x joining two tracks of one net
proc ota1_nbot::lane {x low_track high_track} {
    variable track
    rect metal1 [expr {$x - 0.25}] [lindex $track($low_track) 0] [expr {$x + 0.25}] [lindex $track($high_track) 1]
    drop $x $low_track
    drop $x $high_track
}

# metal2 pin rectangle at the cell edge, 1 um tall around the track centre
proc ota1_nbot::pin {net side x1 x2 y} {
    variable pins
    set y1 [grid [expr {$y - 0.5}]]
    set y2 [grid [expr {$y + 0.5}]]
    rect metal2 $x1 $y1 $x2 $y2
    label $net FreeSans 0.4 0 0 0 c metal2
    lappend pins [list $net $side [grid $x1] $y1 [grid $x2] $y2]
}

# p-tap strip with li, mcon and metal1 over it
proc ota1_nbot::tap {x1 y1 x2 y2} {
    rect ptap $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect locali [expr {$x1 + 0.07}] [expr {$y1 + 0.15}] [expr {$x2 - 0.07}] [expr {$y2 - 0.15}]
        rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
        rect viali [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    } else {
        rect locali [expr {$x1 + 0.15}] [expr {$y1 + 0.07}] [expr {$x2 - 0.15}] [expr {$y2 - 0.07}]
        rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
        rect viali [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    }
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# Place one generated NMOS with its bounding box corner at x y and return where its terminals are.
# The generator does not report them, so they follow from its fixed pitch of l + 0.29 um.
proc ota1_nbot::mos {name width length fingers x y} {
    variable model
    set x [grid $x]
    set y [grid $y]
    box $x $y $x $y
    magic::gencell sky130::$model $name w $width l $length nf $fingers guard 0 topc 1 botc 0
    set pitch [expr {$length + 0.29}]
    set strips {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend strips [grid [expr {$x + 0.145 + $i * $pitch}]]
    }
    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend gates [grid [expr {$x + 0.145 + ($i + 0.5) * $pitch}]]
    }
    set bottom [grid [expr {$y + 0.13}]]
    set top [grid [expr {$bottom + $width}]]
    return [dict create strips $strips gates $gates bottom $bottom top $top \
        pad_bottom [grid [expr {$top + 0.16}]] pad_top [grid [expr {$top + 0.39}]] \
        pad_half [expr {max(($length - 0.04) / 2.0, 0.145)}] \
        left $x right [grid [expr {$x + $fingers * $pitch + 0.29}]] \
        middle [grid [expr {$x + ($fingers * $pitch + 0.29) / 2.0}]]]
}

# metal1 bar across the gate pads of a multi-finger unit
proc ota1_nbot::gate_bar {device} {
    set gates [dict get $device gates]
    set half [dict get $device pad_half]
    rect metal1 [expr {[lindex $gates 0] - $half}] [dict get $device pad_bottom] \
        [expr {[lindex $gates end] + $half}] [dict get $device pad_top]
}

# source strips down into the rail below the row
proc ota1_nbot::to_rail {x device rail} {
    rect metal1 [expr {$x - 0.115}] [expr {$rail + 0.3}] [expr {$x + 0.115}] [expr {[dict get $device bottom] + 0.1}]
}

# A dummy has gate, source and drain on vss: one metal1 plate over the unit, down into the rail.
proc ota1_nbot::dummy {device rail} {
    rect metal1 [expr {[dict get $device left] + 0.03}] [expr {$rail + 0.3}] \
        [expr {[dict get $device right] - 0.03}] [dict get $device pad_top]
}

proc ota1_nbot {} {
    namespace upvar ota1_nbot pin_depth pin_depth lane lane spine spine row_start row_start gap gap \
        rails rails sink_row sink_row chopper_row chopper_row cascode_row cascode_row \
        sink_order sink_order sink_role sink_role pins pins
    set pins {}
    load ota1_nbot
    lassign $rails rail0 rail1 rail2 rail3

    # sink row, left to right
    # Eight fingers of 6.88 um give 55.04 um per sink. The generator keeps a finger on the 10 nm grid,
    # and the 0.07% error is well inside the 1% that LVS allows.
    set x $row_start
    set bias_dummy [ota1_nbot::mos Xdummy_nbn 2 0.5 2 $x $sink_row]
    set x [expr {[dict get $bias_dummy right] + $gap}]
    set nbn [ota1_nbot::mos Xnbn 2 0.5 2 $x $sink_row]
    set x [expr {[dict get $nbn right] + $gap}]
    set sink_dummies [list [ota1_nbot::mos Xdummy_sink_0 6.88 0.5 2 $x $sink_row]]
    set x [expr {[dict get [lindex $sink_dummies 0] right] + $gap}]
    set sinks {}
    set array_left $x
    set count(A) 0; set count(B) 0; set count(C) 0; set count(D) 0
    foreach kind $sink_order {
        set name [lindex $sink_role($kind) 0]_$count($kind)
        incr count($kind)
        set device [ota1_nbot::mos $name 6.88 0.5 2 $x $sink_row]
        lappend sinks $kind $device
        set x [expr {[dict get $device right] + $gap}]
    }
    set array_middle [expr {($array_left + [dict get $device right]) / 2.0}]
    lappend sink_dummies [ota1_nbot::mos Xdummy_sink_1 6.88 0.5 2 $x $sink_row]
    set x [expr {[dict get [lindex $sink_dummies 1] right] + $gap}]
    set nbl [ota1_nbot::mos Xnbl 3.2 0.5 1 $x $sink_row]
    set x [expr {[dict get $nbl right] + $gap}]
    set nbl_dummy [ota1_nbot::mos Xdummy_nbl 3.2 0.5 1 $x $sink_row]
    set row_end [dict get $nbl_dummy right]
    set width [ota1_nbot::grid [expr {$row_end + $row_start}]]
    set right_lane [expr {$width - $lane}]
    set right_spine [expr {$width - $spine}]

    # chopper row, mirror symmetric about the sink array centre
    set chopper_left [expr {$array_middle - (6 * 0.73 + 5 * $gap) / 2.0}]
    set x $chopper_left
    set choppers {}
    foreach name {Xdummy_chop_0 Xdsp Xdxn Xdxp Xdsn Xdummy_chop_1} {
        set device [ota1_nbot::mos $name 7 0.15 1 $x $chopper_row]
        lappend choppers $device
        set x [expr {[dict get $device right] + $gap}]
    }
    lassign $choppers chop_dummy_0 dsp dxn dxp dsn chop_dummy_1

    # cascode row: A Xncp, B Xncn, interdigitated about the same centre
    set cascode_order {A B B A A B B A A B B A A B B A}
    set x [expr {$array_middle - (18 * 1.87 + 17 * $gap) / 2.0}]
    set cascode_dummies [list [ota1_nbot::mos Xdummy_cascode_0 4 0.5 2 $x $cascode_row]]
    set x [expr {[dict get [lindex $cascode_dummies 0] right] + $gap}]
    set cascodes {}
    set count(A) 0; set count(B) 0
    foreach kind $cascode_order {
        set name [expr {$kind eq "A" ? "Xncp" : "Xncn"}]_$count($kind)
        incr count($kind)
        set device [ota1_nbot::mos $name 4 0.5 2 $x $cascode_row]
        lappend cascodes $kind $device
        set x [expr {[dict get $device right] + $gap}]
    }
    lappend cascode_dummies [ota1_nbot::mos Xdummy_cascode_1 4 0.5 2 $x $cascode_row]

    # vss taps: one rail under and over every row, spines at both ends
    set tap_left [expr {$spine - 0.3}]
    set tap_right [expr {$right_spine + 0.3}]
    foreach rail $rails {
        ota1_nbot::tap $tap_left $rail $tap_right [expr {$rail + 0.6}]
    }
    foreach low [lrange $rails 0 end-1] high [lrange $rails 1 end] {
        foreach x [list $spine $right_spine] {
            ota1_nbot::tap [expr {$x - 0.3}] [expr {$low + 0.6}] [expr {$x + 0.3}] $high
        }
    }
    foreach x [list $spine $right_spine] {
        ota1_nbot::rect metal1 [expr {$x - 0.25}] [expr {$rail0 + 0.05}] [expr {$x + 0.25}] [expr {$rail3 + 0.55}]
    }

    # The GDS writer grows p-implant 0.125 um around the top rail, so its metal1 is drawn higher to
    # keep the implant inside the cell's bounding box.
    ota1_nbot::rect metal1 [expr {$tap_left + 0.05}] [expr {$rail3 + 0.3}] [expr {$tap_right - 0.05}] [expr {$rail3 + 0.75}]

    # vss pins, one per side on the bottom rail
    foreach x [list $spine $right_spine] {
        ota1_nbot::via1 $x [expr {$rail0 + 0.3}]
    }
    ota1_nbot::rect metal2 $pin_depth 0 [expr {$spine + 0.25}] 1.0
    ota1_nbot::rect metal2 [expr {$right_spine - 0.25}] 0 [expr {$width - $pin_depth}] 1.0
    ota1_nbot::pin vss L 0 $pin_depth 0.5
    ota1_nbot::pin vss R [expr {$width - $pin_depth}] $width 0.5

    # dummies to vss
    foreach device [concat [list $bias_dummy $nbl_dummy] $sink_dummies] {
        ota1_nbot::dummy $device $rail0
    }
    foreach device [list $chop_dummy_0 $chop_dummy_1] {
        ota1_nbot::dummy $device $rail1
    }
    foreach device $cascode_dummies {
        ota1_nbot::dummy $device $rail2
    }

    # sink sources to vss
    foreach {kind device} $sinks {
        foreach x [list [lindex [dict get $device strips] 0] [lindex [dict get $device strips] 2]] {
            ota1_nbot::to_rail $x $device $rail0
        }
    }
    foreach x [list [lindex [dict get $nbn strips] 0] [lindex [dict get $nbn strips] 2]] {
        ota1_nbot::to_rail $x $nbn $rail0
    }
    ota1_nbot::to_rail [lindex [dict get $nbl strips] 0] $nbl $rail0

    # sinkp and sinkn: sink drains
    set sinkp_end 0
    set sinkn_start $width
    foreach {kind device} $sinks {
        set x [lindex [dict get $device strips] 1]
        set net [lindex $sink_role($kind) 1]
        ota1_nbot::drop $x $net
        if {$net eq "sinkp"} {
            set sinkp_end [expr {max($sinkp_end, $x + 0.3)}]
        } else {
            set sinkn_start [expr {min($sinkn_start, $x - 0.3)}]
        }
    }
    ota1_nbot::track sinkp 0 $sinkp_end
    ota1_nbot::pin sinkp L 0 $pin_depth [ota1_nbot::center sinkp]
    ota1_nbot::track sinkn $sinkn_start $width
    ota1_nbot::pin sinkn R [expr {$width - $pin_depth}] $width [ota1_nbot::center sinkn]

    # vbn and cmfb: sink gates
    set cmfb_start $width
    foreach {kind device} $sinks {
        ota1_nbot::gate_bar $device
        set x [dict get $device middle]
        set net [lindex $sink_role($kind) 2]
        ota1_nbot::stub $x [dict get $device pad_bottom] $net
        if {$net eq "cmfb"} {
            set cmfb_start [expr {min($cmfb_start, $x - 0.3)}]
        }
    }

    # vbn: Xnbn diode and the gates of Xnbn and Xnbl
    set x [lindex [dict get $nbn strips] 1]
    ota1_nbot::rect metal1 [expr {$x - 0.115}] [expr {[dict get $nbn top] - 0.05}] \
        [expr {$x + 0.115}] [expr {[dict get $nbn pad_bottom] + 0.05}]
    ota1_nbot::gate_bar $nbn
    ota1_nbot::stub [dict get $nbn middle] [dict get $nbn pad_bottom] vbn
    set x [lindex [dict get $nbl gates] 0]
    ota1_nbot::stub $x [dict get $nbl pad_bottom] vbn
    ota1_nbot::track vbn 0 [expr {$x + 0.3}]
    ota1_nbot::pin vbn L 0 $pin_depth [ota1_nbot::center vbn]
    ota1_nbot::track cmfb $cmfb_start $width
    ota1_nbot::pin cmfb R [expr {$width - $pin_depth}] $width [ota1_nbot::center cmfb]

    # vbpl: Xnbl drain
    set x [lindex [dict get $nbl strips] 1]
    ota1_nbot::drop $x vbpl
    ota1_nbot::track vbpl [expr {$x - 0.3}] $width
    ota1_nbot::pin vbpl R [expr {$width - $pin_depth}] $width [ota1_nbot::center vbpl]

    # chopper strips: left half fold then sink, right half sink then fold
    foreach device [list $dsp $dxn $dxp $dsn] strip0 {foldp2 foldp2 sinkp2 sinkn2} strip1 {sinkp2 sinkn2 foldn2 foldn2} {
        lassign [dict get $device strips] x0 x1
        ota1_nbot::drop $x0 $strip0
        ota1_nbot::drop $x1 $strip1
    }

    # sinkp: chopper track, lane down to the sink track
    ota1_nbot::track sinkp2 [expr {$lane - 0.25}] [expr {[lindex [dict get $dxp strips] 0] + 0.3}]
    ota1_nbot::lane $lane sinkp sinkp2

    # sinkn: chopper track, lane down to the sink track
    ota1_nbot::track sinkn2 [expr {[lindex [dict get $dxn strips] 1] - 0.3}] [expr {$right_lane + 0.25}]
    ota1_nbot::lane $right_lane sinkn sinkn2

    # foldp and foldn: chopper tracks to the pins
    ota1_nbot::track foldp2 0 [expr {[lindex [dict get $dxn strips] 0] + 0.3}]
    ota1_nbot::pin foldp L 0 $pin_depth [ota1_nbot::center foldp2]
    ota1_nbot::track foldn2 [expr {[lindex [dict get $dxp strips] 1] - 0.3}] $width
    ota1_nbot::pin foldn R [expr {$width - $pin_depth}] $width [ota1_nbot::center foldn2]

    # pd and pdb: chopper gates
    foreach device [list $dsp $dxn $dxp $dsn] net {pd pdb pdb pd} {
        ota1_nbot::stub [lindex [dict get $device gates] 0] [dict get $device pad_bottom] $net
    }
    ota1_nbot::track pd 0 [expr {[lindex [dict get $dsn gates] 0] + 0.3}]
    ota1_nbot::pin pd L 0 $pin_depth [ota1_nbot::center pd]
    ota1_nbot::track pdb [expr {[lindex [dict get $dxn gates] 0] - 0.3}] $width
    ota1_nbot::pin pdb R [expr {$width - $pin_depth}] $width [ota1_nbot::center pdb]

    # cascode sources, drains and gates
    set ends(A) 0
    set starts(B) $width
    foreach {kind device} $cascodes {
        lassign [dict get $device strips] x0 x1 x2
        if {$kind eq "A"} {
            set fold foldp3; set out outp; set gate nboost_p
            set ends(A) [expr {max($ends(A), $x2 + 0.3)}]
        } else {
            set fold foldn3; set out outn; set gate nboost_n
            set starts(B) [expr {min($starts(B), $x0 - 0.3)}]
        }
        ota1_nbot::drop $x0 $fold
        ota1_nbot::drop $x2 $fold
        ota1_nbot::drop $x1 $out
        ota1_nbot::gate_bar $device
        ota1_nbot::stub [dict get $device middle] [dict get $device pad_bottom] $gate
    }

    # foldp: cascode track, lane down to the chopper track
    ota1_nbot::track foldp3 [expr {$lane - 0.25}] $ends(A)
    ota1_nbot::lane $lane foldp2 foldp3

    # foldn: cascode track, lane down to the chopper track
    ota1_nbot::track foldn3 $starts(B) [expr {$right_lane + 0.25}]
    ota1_nbot::lane $right_lane foldn2 foldn3

    # outp and nboost_p
    ota1_nbot::track outp 0 $ends(A)
    ota1_nbot::pin outp L 0 $pin_depth [ota1_nbot::center outp]
    ota1_nbot::track nboost_p 0 $ends(A)
    ota1_nbot::pin nboost_p L 0 $pin_depth [ota1_nbot::center nboost_p]

    # outn and nboost_n
    ota1_nbot::track outn $starts(B) $width
    ota1_nbot::pin outn R [expr {$width - $pin_depth}] $width [ota1_nbot::center outn]
    ota1_nbot::track nboost_n $starts(B) $width
    ota1_nbot::pin nboost_n R [expr {$width - $pin_depth}] $width [ota1_nbot::center nboost_n]

    return $pins
}
