# ota1 boostp and boostn: two gain-boost amplifiers per cell, each side drawn in left-half coordinates

namespace eval ota1_boost {
    namespace path ::ota1_draw

    # Guard rings of unequal height must not overlap between subcells, so such neighbours stand apart.
    variable ring_gap 0.5

    # copied from the region in begin
    variable width
    variable height
    variable pmos_top
    variable pmos_left
}

# Starts the cell of a region, whose namespace holds width, height, pmos_top and pmos_left and a
# half proc. half is called with the side (p or n) and its pin edge, draws that side in left-half
# coordinates and returns its pins. Returns the pins of both sides, each with its vdd pin on the rail.
proc ota1_boost::begin {region} {
    foreach name {width height pmos_top pmos_left} {
        variable $name
        set $name [set ::${region}::$name]
    }
    load $region
    substrate_ring

    set pins {}
    foreach side {p n} edge {L R} mirrored {0 1} {
        mirror $mirrored $width
        set drawn [::${region}::half $side $edge]
        lappend drawn [list vdd $edge 0.1 [expr {$pmos_top - 0.5}] 1.3 [expr {$pmos_top + 0.5}]]
        mirror 0
        foreach pin $drawn {
            lassign $pin net edge x1 y1 x2 y2
            if {$mirrored} {
                set pin [list $net $edge [snap [expr {$width - $x2}]] $y1 [snap [expr {$width - $x1}]] $y2]
            }
            lappend pins $pin
        }
    }
    return $pins
}

# vdd rail on the n-tap rings, then the metal2 pins
proc ota1_boost::finish {pins} {
    variable width
    variable pmos_top
    variable pmos_left
    set top $pmos_top
    set left $pmos_left
    rect metal1 [expr {$left + 0.165}] [expr {$top - 0.16}] [expr {$width - $left - 0.165}] [expr {$top + 0.16}]
    rect viali [expr {$left + 0.265}] [expr {$top - 0.085}] [expr {$width - $left - 0.265}] [expr {$top + 0.085}]
    rect metal2 0.1 [expr {$top - 0.2}] [expr {$width - 0.1}] [expr {$top + 0.2}]

    foreach pin $pins {
        lassign $pin net edge x1 y1 x2 y2
        rect metal2 $x1 $y1 $x2 $y2
        label $net FreeSans 0.4 0 0 0 c metal2
    }
    box 0 0 0 0
    return $pins
}

# mcon onto a generator guard ring (0.17 um of li)
proc ota1_boost::ring_contact {x y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    mcon $x $y
}

# metal1 from the vss ring up to top, tied to the guard ring at ring_y
proc ota1_boost::vss_tie {x top ring_y} {
    rect metal1 [expr {$x - 0.115}] 0.3 [expr {$x + 0.115}] $top
    ring_contact $x $ring_y
}

# source strip at x, contacted at y, up to the vdd rail on metal2
proc ota1_boost::vdd_tie {x y} {
    variable pmos_top
    via1 $x $y
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$pmos_top + 0.2}]
    via1 $x $pmos_top
}

# drain strips of a diode-connected device up to its gate pads
proc ota1_boost::diode {device indices} {
    foreach index $indices {
        set x [lindex [dict get $device strips] $index]
        rect metal1 [expr {$x - 0.115}] [dict get $device diff_top] [expr {$x + 0.115}] [dict get $device pad_bottom]
    }
}

# Bias strap across the gate pads of device from left to right, out to a right-edge pin at y.
# reach is how far the pin runs in past the strap end.
proc ota1_boost::strap_pin {net device left right y reach} {
    variable width
    set pad_top [dict get $device pad_top]
    rect metal1 $left [dict get $device pad_bottom] $right $pad_top
    rect metal1 [expr {$right - 0.3}] [expr {$y - 0.3}] $right $pad_top
    via1 [expr {$right - 0.15}] $y
    set pin [list $net R [expr {$right - $reach}] [expr {$y - 0.5}] [expr {$width - 0.1}] [expr {$y + 0.5}]]
    rect metal2 {*}[lrange $pin 2 end]
    return $pin
}

# A MOSFET with its gate contacts on top only, placed by its top guard ring. The generator puts the
# ring centre 0.785 um (nfet) or 0.835 um (pfet) above the diffusion and 0.475 um below it, and the
# first gate 0.715 um in from the ring centre. Returns the geometry in left-half coordinates.
proc ota1_boost::mos {name device w l nf x0 top} {
    set above [expr {[string match *pfet* $device] ? 0.835 : 0.785}]
    set pad [gate_pad $device]
    set pitch [expr {$l + 0.29}]
    set span [expr {$nf * $pitch + 1.14}]
    set y0 [expr {$top - $w - $above - 0.475}]
    gencell $device $name [left_edge $x0 $span] $y0 w $w l $l nf $nf topc 1 botc 0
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
proc ota1_boost::resistor {name l xc y0} {
    set body [expr {($l - 0.16) / 2.0}]
    set half [expr {$body + 2.725}]
    gencell sky130_fd_pr__res_high_po_0p35 $name [left_edge [expr {$xc - 0.74}] 1.48] $y0 w 0.35 l $l
    set yc [expr {$y0 + $half}]
    return [dict create xc $xc ring_bottom $y0 \
                bottom_pad [list [expr {$yc - $body - 2.13}] [expr {$yc - $body - 0.025}]] \
                top_pad [list [expr {$yc + $body + 0.025}] [expr {$yc + $body + 2.13}]]]
}

# MIM capacitor placed by the lower-left of its metal3 plate. The generator puts the via3 strip that
# lifts the bottom plate to metal4 on its right side. strip says where that strip must face, the cell
# middle (inner) or the cell edge (outer), and the copy is flipped where the generator's side is wrong.
proc ota1_boost::mim {name w l x0 y0 strip} {
    set span [expr {$w + 1.86}]
    gencell sky130_fd_pr__cap_mim_m3_1 $name [left_edge $x0 $span] $y0 w $w l $l
    if {$ota1_draw::mirrored != ($strip eq "outer")} {
        select cell $name
        sideways
        select clear
    }
    return [dict create x0 $x0 capm_left [expr {$x0 + 0.2}] top_left [expr {$x0 + 0.395}] \
                top_right [expr {$x0 + $w + 1.465}]]
}

# Substrate ring of p-tap, li, mcon and metal1. The tap sits 0.15 um in from the edge to keep its
# implant inside the bbox, and the li runs out to the edge to set the bbox.
proc ota1_boost::substrate_ring {} {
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
