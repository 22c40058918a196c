# ota1 feedback capacitor Cf1: four MIM units in a column, top plates on the summing node

namespace eval ota1_cf {
    variable side 20.29
    variable gap 1.5
    variable left 4.0

    # unit outline from the kit generator: bottom plate w + 1.86 by w + 0.4
    variable unit_width [expr {$side + 1.86}]
    variable unit_height [expr {$side + 0.4}]
    variable width [expr {$left + $unit_width + 0.5}]

    # mirrored cells keep the pins on the right
    proc mx {flip x} {
        variable width
        if {$flip} {return [expr {$width - $x}]}
        return $x
    }

    proc rect {flip layer x1 y1 x2 y2} {
        set a [mx $flip $x1]
        set b [mx $flip $x2]
        if {$a > $b} {lassign [list $a $b] b a}
        box $a $y1 $b $y2
        paint $layer
    }

    proc pad {flip layers x y} {
        foreach layer $layers {
            rect $flip $layer [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        }
    }

    proc cut {flip layer x y} {
        rect $flip $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

proc ota1_cf {cell top bottom flip} {
    namespace upvar ota1_cf side side gap gap left left unit_width unit_width unit_height unit_height
    load $cell

    # units, with the generator's bottom-plate strip away from the pins
    for {set k 0} {$k < 4} {incr k} {
        set y [expr {$k * ($unit_height + $gap)}]
        box $left $y $left $y
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C$k w $side l $side
        if {$flip} {
            select cell C$k
            sideways
            lassign [box values] x1 y1 x2 y2
            set target [ota1_cf::mx 1 [expr {$left + $unit_width}]]
            set shift [expr {$target - $x1}]
            if {$shift >= 0} {move e $shift} else {move w [expr {-$shift}]}
            select clear
        }
    }

    # top plates joined by met4 between units, bottom plates by met3
    for {set k 0} {$k < 3} {incr k} {
        set y1 [expr {$k * ($unit_height + $gap) + $side}]
        set y2 [expr {($k + 1) * ($unit_height + $gap) + 0.4}]
        ota1_cf::rect $flip metal4 [expr {$left + 8.0}] [expr {$y1 - 0.5}] [expr {$left + 12.0}] [expr {$y2 + 1.0}]
        ota1_cf::rect $flip metal3 [expr {$left}] [expr {$y1 - 1.0}] [expr {$left + 1.0}] [expr {$y2 + 1.0}]
    }

    # top plate out on met4, 1.34 um clear of the capm before dropping to met2
    set yt [expr {1 * ($unit_height + $gap) + 10.0}]
    ota1_cf::rect $flip metal4 1.0 [expr {$yt - 0.5}] [expr {$left + 1.0}] [expr {$yt + 0.5}]
    ota1_cf::pad $flip {metal2 metal3 metal4} 1.0 $yt
    ota1_cf::cut $flip via3 1.0 $yt
    ota1_cf::cut $flip via2 1.0 $yt

    # bottom plate out on met3
    set yb [expr {2 * ($unit_height + $gap) + 10.0}]
    ota1_cf::rect $flip metal3 1.0 [expr {$yb - 0.5}] [expr {$left + 1.0}] [expr {$yb + 0.5}]
    ota1_cf::pad $flip {metal2 metal3} 1.0 $yb
    ota1_cf::cut $flip via2 1.0 $yb

    set edge [expr {$flip ? "R" : "L"}]
    set pins {}
    foreach {net y} [list $top $yt $bottom $yb] {
        set a [ota1_cf::mx $flip 0.5]
        set b [ota1_cf::mx $flip 1.5]
        if {$a > $b} {lassign [list $a $b] b a}
        box $a [expr {$y - 0.5}] $b [expr {$y + 0.5}]
        label $net FreeSans 0.4 0 0 0 c metal2
        lappend pins [list $net $edge $a [expr {$y - 0.5}] $b [expr {$y + 0.5}]]
    }
    return $pins
}
