# ota1 switched-capacitor common-mode feedback: sense and refresh capacitors, ground capacitor, switches

namespace eval ota1_cmfb {
    namespace path ::ota1_draw

    variable width 70.0

    # columns of transmission gates: name, NMOS w, PMOS w, left net, right net, phase
    variable gates {
        Xsotp 1 2 outp cmtp p2
        Xsrtp 1 2 cmtp vocm p1
        Xsrbp 2 4 vbn cmbp p1
        Xsobp 2 4 cmbp cmfb p2
        Xsobn 2 4 cmfb cmbn p2
        Xsrbn 2 4 cmbn vbn p1
        Xsrtn 1 2 vocm cmtn p1
        Xsotn 1 2 cmtn outn p2
    }

    # rows, in um
    variable yn 5.9
    variable yp 24.5
    variable ycap 33.0
    variable pitch 3.4

    # horizontal met2 tracks between the rows, low to high
    variable tracks {vbn vocm outp cmtp cmbp cmfb cmbn cmtn outn}

    # via1 with its metal 0.03 um beyond the cut on every side
    proc via1 {x y} {
        square metal1 $x $y 0.16
        square metal2 $x $y 0.16
        square via1 $x $y 0.13
    }

    # a kit device centred at x y
    proc device {name model x y args} {
        gencell $model $name 0 0 {*}$args
        select cell $name
        lassign [box values] x1 y1 x2 y2
        set dx [expr {$x - ($x1 + $x2) / 2.0}]
        set dy [expr {$y - ($y1 + $y2) / 2.0}]
        if {$dx >= 0} {move e $dx} else {move w [expr {-$dx}]}
        if {$dy >= 0} {move n $dy} else {move s [expr {-$dy}]}
        select clear
    }

    proc track_y {net} {
        variable tracks
        return [expr {8.5 + 1.4 * [lsearch $tracks $net]}]
    }

    # met2 track with a via1 at each x of xs
    proc track {net x1 x2 xs} {
        set y [track_y $net]
        rect metal2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        foreach x $xs {via1 $x $y}
        label_at $net metal2 [expr {($x1 + $x2) / 2.0}] $y
    }

    proc label_at {net layer x y} {
        box $x $y $x $y
        label $net FreeSans 0.3 0 0 0 c $layer
    }

    # met3 line from a track up to y2
    proc uplink {net x y2} {
        set y [track_y $net]
        stack $x $y 2 3
        rect metal3 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $y2
    }

    # MIM capacitor with its lower-left corner at x y
    proc capacitor {name x y side} {
        gencell sky130_fd_pr__cap_mim_m3_1 $name $x $y w $side l $side
    }
}

proc ota1_cmfb::draw {} {
    foreach name {width gates yn yp ycap pitch} {
        variable $name
    }
    load ota1_cmfb
    set pins {}
    set half [expr {$width / 2.0}]

    # switch columns
    set column 0
    set xs {}
    foreach {name wn wp left right phase} $gates {
        set x [expr {$half + ($column - 3.5) * $pitch}]
        lappend xs $x
        device ${name}_n sky130_fd_pr__nfet_01v8_lvt $x $yn w $wn l 0.15 nf 1 topc 0 botc 1
        device ${name}_p sky130_fd_pr__pfet_01v8_lvt $x $yp w $wp l 0.35 nf 1 topc 1 botc 0
        set nhalf [expr {$wn / 2.0}]
        set phalf [expr {$wp / 2.0}]

        # source and drain straps, NMOS to PMOS
        set ntop [expr {$yn + $nhalf + 0.155}]
        set pbottom [expr {$yp - $phalf - 0.18}]
        rect metal1 [expr {$x - 0.435}] [expr {$ntop - 0.2}] [expr {$x - 0.105}] [expr {$pbottom + 0.2}]
        rect metal1 [expr {$x + 0.105}] [expr {$ntop - 0.2}] [expr {$x + 0.435}] [expr {$pbottom + 0.2}]

        # gates: p1 on the met1 rails, p2 through met2
        set ngate [expr {$yn - $nhalf - 0.12}]
        set pgate [expr {$yp + $phalf + 0.14}]
        if {$phase eq "p1"} {
            rect metal1 [expr {$x - 0.145}] 3.7 [expr {$x + 0.145}] $ngate
            rect metal1 [expr {$x - 0.145}] $pgate [expr {$x + 0.145}] 28.3
        } else {
            rect metal1 [expr {$x - 0.16}] 4.2 [expr {$x + 0.16}] $ngate
            via1 $x 4.36
            rect metal2 [expr {$x - 0.16}] 2.1 [expr {$x + 0.16}] 4.36
            rect metal1 [expr {$x - 0.16}] $pgate [expr {$x + 0.16}] 27.52
            via1 $x 27.36
            rect metal2 [expr {$x - 0.16}] 27.36 [expr {$x + 0.16}] 29.7
        }

        # guard rings to the rails
        set nring [expr {$yn - $nhalf - 0.63 - 0.085}]
        rect locali [expr {$x + 0.705}] 0.3 [expr {$x + 0.875}] [expr {$nring + 0.17}]
        mcon [expr {$x + 0.79}] 0.5
        set pring [expr {$yp + $phalf + 0.655 + 0.085}]
        rect locali [expr {$x + 0.805}] [expr {$pring - 0.17}] [expr {$x + 0.975}] 31.5
        mcon [expr {$x + 0.89}] 31.3
        incr column
    }
    set first [lindex $xs 0]
    set last [lindex $xs end]

    # PMOS row in one well
    rect nwell [expr {$first - 1.4}] 21.45 [expr {$last + 1.4}] 27.6

    # neighbouring columns that share a net
    foreach column {0 2 3 4 6} {
        set x [lindex $xs $column]
        set next [lindex $xs [expr {$column + 1}]]
        rect metal1 [expr {$x + 0.105}] 7.9 [expr {$next - 0.105}] 8.2
    }

    # rails
    rect metal1 0.5 0 [expr {$width - 0.5}] 1.0
    rect metal2 0.5 2.0 [expr {$last + 0.5}] 2.4
    rect metal1 0.5 3.6 [expr {$last + 0.5}] 4.0
    rect metal1 [expr {$first - 0.5}] 28.0 [expr {$width - 0.5}] 28.4
    rect metal2 [expr {$first - 0.5}] 29.4 [expr {$width - 0.5}] 29.8
    rect metal1 0.5 30.8 [expr {$width - 0.5}] 31.8

    # tracks
    lassign $xs x0 x1 x2 x3 x4 x5 x6 x7
    set l {{x} {expr {$x - 0.27}}}
    set r {{x} {expr {$x + 0.27}}}
    # capacitors 1.5 um apart, so that each plate clears its neighbour's capm by 1.34 um
    set ccp 4.5
    set csp [expr {$ccp + 8.93 + 1.5}]
    set cmg [expr {$csp + 8.93 + 1.5}]
    set csn [expr {$cmg + 19.18 + 1.5}]
    set ccn [expr {$csn + 8.93 + 1.5}]
    track vbn 0.5 [apply $r $x5] [list [apply $l $x2] [apply $r $x5]]
    track vocm 0.5 [apply $l $x6] [list [apply $r $x1] [apply $l $x6]]
    track outp 0.5 [apply $l $x0] [list [apply $l $x0]]
    track cmtp [expr {$csp + 2.0}] [apply $l $x1] [list [apply $l $x1]]
    track cmbp [expr {$csp + 6.0}] [apply $l $x3] [list [apply $l $x3]]
    track cmfb [expr {$ccp + 6.0}] [expr {$width - 0.5}] [list [apply $r $x3]]
    track cmbn [apply $r $x4] [expr {$csn + 7.0}] [list [apply $r $x4]]
    track cmtn [apply $r $x6] [expr {$csn + 3.0}] [list [apply $r $x6]]
    track outn [apply $r $x7] [expr {$width - 0.5}] [list [apply $r $x7]]

    # capacitors: sense, refresh, ground, refresh, sense
    capacitor Xccp $ccp $ycap 7.07
    capacitor Xcsp $csp $ycap 7.07
    capacitor Xcmg $cmg $ycap 17.32
    capacitor Xcsn $csn $ycap 7.07
    capacitor Xccn $ccn $ycap 7.07

    # top plates: a met4 tab below each capacitor down to a via3, 1.34 um clear of the capm
    set tabs [list outp [expr {$ccp + 2.5}] cmtp [expr {$csp + 2.5}] cmfb [expr {$cmg + 2.5}] \
        cmtn [expr {$csn + 2.5}] outn [expr {$ccn + 2.5}]]
    foreach {net x} $tabs {
        rect metal4 [expr {$x - 0.5}] [expr {$ycap - 2.5}] [expr {$x + 0.5}] [expr {$ycap + 1.0}]
        stack $x [expr {$ycap - 2.0}] 3 4
        uplink $net $x [expr {$ycap - 2.0}]
    }

    # bottom plates: met3 straight into the plate
    foreach {net x} [list cmfb [expr {$ccp + 6.0}] cmbp [expr {$csp + 6.0}] cmbn [expr {$csn + 7.0}] \
        cmfb [expr {$ccn + 1.0}]] {
        uplink $net $x [expr {$ycap + 0.5}]
    }
    track cmfb [expr {$ccp + 6.0}] [expr {$width - 0.5}] [list]

    # ground capacitor bottom plate to vss
    set x [expr {$cmg + 10.0}]
    rect metal3 [expr {$x - 0.3}] 0.5 [expr {$x + 0.3}] [expr {$ycap + 0.5}]
    stack $x 0.5 2 3
    via1 $x 0.5

    # pins
    foreach {net side x y layer} [list \
        vss L 1.0 0.5 metal1 vss R [expr {$width - 1.0}] 0.5 metal1 \
        vdd L 1.0 31.3 metal1 vdd R [expr {$width - 1.0}] 31.3 metal1 \
        p2 L 1.0 2.2 metal2 p1 L 1.0 3.8 metal1 \
        p1b R [expr {$width - 1.0}] 28.2 metal1 p2b R [expr {$width - 1.0}] 29.6 metal2 \
        vbn L 1.0 [track_y vbn] metal2 vocm L 1.0 [track_y vocm] metal2 \
        outp L 1.0 [track_y outp] metal2 \
        cmfb R [expr {$width - 1.0}] [track_y cmfb] metal2 \
        outn R [expr {$width - 1.0}] [track_y outn] metal2] {
        set x1 [expr {$x - 0.5}]
        set y1 [expr {$y - 0.5}]
        set x2 [expr {$x + 0.5}]
        set y2 [expr {$y + 0.5}]
        rect metal2 $x1 $y1 $x2 $y2
        if {$layer eq "metal1"} {
            rect metal1 $x1 $y1 $x2 $y2
            via1 [expr {$x - 0.25}] $y
            via1 [expr {$x + 0.25}] $y
        }
        box $x1 $y1 $x2 $y2
        label $net FreeSans 0.4 0 0 0 c metal2
        lappend pins [list $net $side $x1 $y1 $x2 $y2]
    }
    return $pins
}

proc ota1_cmfb {} {
    return [ota1_cmfb::draw]
}
