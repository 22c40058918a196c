# ota1 painting, via and generator helpers, shared by every region

namespace eval ota1_draw {
    # A mirrored cell sets mirrored and its width, and every x it draws is then flipped to width - x.
    variable mirrored 0
    variable mirror_width 0
}

proc ota1_draw::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc ota1_draw::mirror {on {width 0}} {
    variable mirrored
    variable mirror_width
    set mirrored $on
    set mirror_width $width
}

proc ota1_draw::mirror_x {x} {
    variable mirrored
    variable mirror_width
    if {$mirrored} {
        return [expr {$mirror_width - $x}]
    }
    return $x
}

# left edge, as drawn, of something that spans x to x + span
proc ota1_draw::left_edge {x span} {
    variable mirrored
    variable mirror_width
    if {$mirrored} {
        return [expr {$mirror_width - $x - $span}]
    }
    return $x
}

proc ota1_draw::rect {layer x1 y1 x2 y2} {
    set a [mirror_x $x1]
    set b [mirror_x $x2]
    if {$a > $b} {
        lassign [list $a $b] b a
    }
    box [snap $a] [snap $y1] [snap $b] [snap $y2]
    paint $layer
}

proc ota1_draw::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ota1_draw::mcon {x y} {
    square viali $x $y 0.085
}

# via1 over an area, with the extra 0.03 um of metal above and below that via.5a asks for on a 0.23 um strip
proc ota1_draw::via1_box {x1 y1 x2 y2 {metals {metal1 metal2}}} {
    foreach layer $metals {
        rect $layer $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    }
    rect via1 $x1 $y1 $x2 $y2
}

# one via1 cut on a device strip
proc ota1_draw::via1 {x y {metals {metal1 metal2}}} {
    via1_box [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] $metals
}

# via2 and via3 at minimum enclosure
proc ota1_draw::via2 {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.21}] [expr {$x + 0.16}] [expr {$y + 0.21}]
    square metal3 $x $y 0.21
    square via2 $x $y 0.16
}

proc ota1_draw::via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.25
    square via3 $x $y 0.2
}

# via stack on 1 um pads from metal<low> up to metal<high>, for the channels and the MIM plates
proc ota1_draw::stack {x y low high} {
    for {set level $low} {$level <= $high} {incr level} {
        square metal$level $x $y 0.5
    }
    for {set level $low} {$level < $high} {incr level} {
        square via$level $x $y 0.2
    }
}

# gate pad of a generated MOS with top contacts, as its bottom and top above the diffusion
proc ota1_draw::gate_pad {model} {
    if {[string match *pfet* $model]} {
        return {0.205 0.435}
    }
    return {0.16 0.39}
}

# kit generator cell with its lower-left corner at x y
proc ota1_draw::gencell {model name x y args} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sky130::$model $name {*}$args
}
