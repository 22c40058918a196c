# ota1 ptop and nbot: rows of generated MOS units between tap rails, wired on metal2 tracks

namespace eval ota1_rows {
    namespace path ::ota1_draw

    variable pin_depth 1.5

    # set by the region in begin, and width once its widest row is placed
    variable model
    variable gap
    variable track
    variable width
    variable pins {}
}

proc ota1_rows::begin {cell device_model unit_gap tracks} {
    variable model
    variable gap
    variable track
    variable pins
    set model $device_model
    set gap $unit_gap
    array unset track
    array set track $tracks
    set pins {}
    load $cell
}

proc ota1_rows::center {name} {
    variable track
    lassign $track($name) low high
    return [expr {($low + $high) / 2.0}]
}

# horizontal metal2 track from x1 to x2
proc ota1_rows::track {name x1 x2} {
    variable track
    lassign $track($name) low high
    rect metal2 $x1 $low $x2 $high
}

# device strip or stub down to a track, through one via1
proc ota1_rows::drop {x name} {
    via1 $x [center $name] metal1
}

# metal1 stub from a gate pad up to a gate track
proc ota1_rows::stub {x pad_bottom name} {
    variable track
    set high [lindex $track($name) 1]
    rect metal1 [expr {$x - 0.15}] $pad_bottom [expr {$x + 0.15}] $high
    drop $x $name
}

# vertical metal1 lane at x joining tracks of one net, lowest first
proc ota1_rows::lane {x names} {
    variable track
    set low [lindex $track([lindex $names 0]) 0]
    set high [lindex $track([lindex $names end]) 1]
    rect metal1 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
    foreach name $names {
        drop $x $name
    }
}

# metal2 pin at the left (L) or right (R) cell edge, 1 um tall around y
proc ota1_rows::pin {net side y} {
    variable pin_depth
    variable width
    variable pins
    if {$side eq "L"} {
        set x1 0
        set x2 $pin_depth
    } else {
        set x1 [expr {$width - $pin_depth}]
        set x2 $width
    }
    set y1 [snap [expr {$y - 0.5}]]
    set y2 [snap [expr {$y + 0.5}]]
    rect metal2 $x1 $y1 $x2 $y2
    label $net FreeSans 0.4 0 0 0 c metal2
    lappend pins [list $net $side [snap $x1] $y1 [snap $x2] $y2]
}

# supply pins on both edges, from metal1 columns at left and right
proc ota1_rows::edge_pins {net y left right} {
    variable pin_depth
    variable width
    foreach x [list $left $right] {
        via1 $x $y metal1
    }
    rect metal2 $pin_depth [expr {$y - 0.5}] [expr {$left + 0.25}] [expr {$y + 0.5}]
    rect metal2 [expr {$right - 0.25}] [expr {$y - 0.5}] [expr {$width - $pin_depth}] [expr {$y + 0.5}]
    pin $net L $y
    pin $net R $y
}

# tap strip (kind p or n) with li, mcon and metal1 over it
proc ota1_rows::tap {kind x1 y1 x2 y2} {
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

# Tap rails across the cell and a tap spine at each end, spine columns in from the edges. Returns
# the outer x of both spines.
proc ota1_rows::tap_rails {kind rails spine} {
    variable width
    set right_spine [expr {$width - $spine}]
    set tap_left [expr {$spine - 0.3}]
    set tap_right [expr {$right_spine + 0.3}]
    foreach rail $rails {
        tap $kind $tap_left $rail $tap_right [expr {$rail + 0.6}]
    }
    foreach low [lrange $rails 0 end-1] high [lrange $rails 1 end] {
        foreach x [list $spine $right_spine] {
            tap $kind [expr {$x - 0.3}] [expr {$low + 0.6}] [expr {$x + 0.3}] $high
        }
    }
    foreach x [list $spine $right_spine] {
        rect metal1 [expr {$x - 0.25}] [expr {[lindex $rails 0] + 0.05}] [expr {$x + 0.25}] [expr {[lindex $rails end] + 0.55}]
    }
    return [list $tap_left $tap_right]
}

# Place one generated MOS unit, without guard ring, by its bounding box corner and return where its
# terminals are. The generator does not report them, so they follow from its fixed pitch of
# l + 0.29 um and, for a PMOS, the 0.18 um of its own well around the diffusion. next is where the
# following unit of the row goes.
proc ota1_rows::mos {name width length fingers x y} {
    variable model
    variable gap
    set x [snap $x]
    set y [snap $y]
    gencell $model $name $x $y w $width l $length nf $fingers guard 0 topc 1 botc 0
    set well [expr {[string match *pfet* $model] ? 0.18 : 0}]
    set pad [gate_pad $model]
    set pitch [expr {$length + 0.29}]
    set diff_left [expr {$x + $well}]
    set strips {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend strips [snap [expr {$diff_left + 0.145 + $i * $pitch}]]
    }
    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend gates [snap [expr {$diff_left + 0.145 + ($i + 0.5) * $pitch}]]
    }
    set diff_right [expr {$diff_left + $fingers * $pitch + 0.29}]
    set bottom [snap [expr {$y + $well + 0.13}]]
    set top [snap [expr {$bottom + $width}]]
    return [dict create strips $strips gates $gates bottom $bottom top $top \
        pad_bottom [snap [expr {$top + [lindex $pad 0]}]] pad_top [snap [expr {$top + [lindex $pad 1]}]] \
        pad_half [expr {max(($length - 0.04) / 2.0, 0.145)}] \
        left [snap $diff_left] right [snap $diff_right] \
        middle [snap [expr {($diff_left + $diff_right) / 2.0}]] \
        next [expr {[snap [expr {$diff_right + $well}]] + $gap}]]
}

# Interleaved units of one size from x on, named by kind from names with a count per kind and
# suffix. Returns the kind and device of each unit, and the x after the last.
proc ota1_rows::interleave {order names suffix width length fingers x y} {
    foreach kind [dict keys $names] {
        set count($kind) 0
    }
    set units {}
    foreach kind $order {
        set device [mos [dict get $names $kind]_$count($kind)$suffix $width $length $fingers $x $y]
        incr count($kind)
        lappend units $kind $device
        set x [dict get $device next]
    }
    return [list $units $x]
}

# metal1 bar across the gate pads of one unit or of a run of units
proc ota1_rows::gate_bar {first {last {}}} {
    if {$last eq ""} {
        set last $first
    }
    set half [dict get $first pad_half]
    rect metal1 [expr {[lindex [dict get $first gates] 0] - $half}] [dict get $first pad_bottom] \
        [expr {[lindex [dict get $last gates] end] + $half}] [dict get $first pad_top]
}

# source strips down into the rail below the row
proc ota1_rows::to_rail {device rail {indices {0 2}}} {
    foreach index $indices {
        set x [lindex [dict get $device strips] $index]
        rect metal1 [expr {$x - 0.115}] [expr {$rail + 0.3}] [expr {$x + 0.115}] [expr {[dict get $device bottom] + 0.1}]
    }
}

# A dummy has gate, source and drain on the rail net: one metal1 plate over the unit, down into the rail.
proc ota1_rows::dummy {device rail} {
    rect metal1 [expr {[dict get $device left] + 0.03}] [expr {$rail + 0.3}] \
        [expr {[dict get $device right] - 0.03}] [dict get $device pad_top]
}

# drain strip up to the gate pad
proc ota1_rows::diode {device} {
    set x [lindex [dict get $device strips] 1]
    rect metal1 [expr {$x - 0.115}] [expr {[dict get $device top] - 0.05}] \
        [expr {$x + 0.115}] [expr {[dict get $device pad_bottom] + 0.05}]
}

# Cascode row: outer strips to the lower net, middle strip to the output, gate to the boost net, each
# given as {lower output boost} for the A and the B units. The outputs and boost nets leave on
# their tracks, A to the left pins and B to the right. Returns where the A units end and the B
# units start.
proc ota1_rows::cascodes {units nets_a nets_b} {
    variable width
    set a_end 0
    set b_start $width
    foreach {kind device} $units {
        lassign [dict get $device strips] x0 x1 x2
        if {$kind eq "A"} {
            lassign $nets_a lower output boost
            set a_end [expr {max($a_end, $x2 + 0.3)}]
        } else {
            lassign $nets_b lower output boost
            set b_start [expr {min($b_start, $x0 - 0.3)}]
        }
        drop $x0 $lower
        drop $x2 $lower
        drop $x1 $output
        gate_bar $device
        stub [dict get $device middle] [dict get $device pad_bottom] $boost
    }

    foreach net [lrange $nets_a 1 2] {
        track $net 0 $a_end
        pin $net L [center $net]
    }
    foreach net [lrange $nets_b 1 2] {
        track $net $b_start $width
        pin $net R [center $net]
    }
    return [list $a_end $b_start]
}
