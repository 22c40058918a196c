# ota1 input pair, tail source and input chopper

namespace eval ota1_pair {
    namespace path ::ota1_draw

    variable width 52.26
    variable height 40.0

    # columns
    variable ring 0.5
    variable edge 0.15
    variable pin_x1 0.3
    variable pin_x2 1.5
    variable center 26.13
    variable chop_left 3.6
    variable chop_right 48.66
    variable tail_left 5.0
    variable well_left 5.75
    variable tap_left 5.93
    variable dummy_left 7.765
    variable units {13.215 21.825 30.435 39.045}
    variable dummy_right 44.495
    variable tap_right 45.83
    variable well_right 46.51
    variable tail_right 46.76

    # rows
    variable row1 5.0
    variable row2 11.26
    variable chop_mid 8.13
    variable tail_mid 26.88
    variable vdd_bars {17.0 22.0 27.0 32.0}

    variable pins {}

    # via1 on a 0.23 um device strip at x, inside the metal2 bar y1..y2
    proc strip_via {x y1 y2} {
        via1_box [expr {$x - 0.13}] [expr {$y1 + 0.13}] [expr {$x + 0.13}] [expr {$y2 - 0.13}]
    }

    proc tap {kind x1 y1 x2 y2 {metal 1}} {
        set inset 0.165
        rect ${kind}diff $x1 $y1 $x2 $y2
        set cx1 [expr {$x1 + $inset}]
        set cy1 [expr {$y1 + $inset}]
        set cx2 [expr {$x2 - $inset}]
        set cy2 [expr {$y2 - $inset}]
        rect ${kind}diffcont $cx1 $cy1 $cx2 $cy2
        rect locali $x1 $y1 $x2 $y2
        if {$metal} {
            rect viali $cx1 $cy1 $cx2 $cy2
            rect metal1 $x1 $y1 $x2 $y2
        }
    }

    proc pin {net side x1 y1 x2 y2} {
        variable pins
        rect metal2 $x1 $y1 $x2 $y2
        box $x1 $y1 $x2 $y2
        label $net FreeSans 0.4 0 0 0 c metal2
        lappend pins [list $net $side $x1 $y1 $x2 $y2]
    }

    # metal1 riser from x1 to x2 joining the drain bars of both rows
    proc riser {x1 x2 bar1 bar2} {
        lassign $bar1 p1 p2
        lassign $bar2 q1 q2
        rect metal1 $x1 $p1 $x2 $q2
        via1_box $x1 [expr {$p1 + 0.13}] $x2 [expr {$p2 - 0.13}]
        via1_box $x1 [expr {$q1 + 0.13}] $x2 [expr {$q2 - 0.13}]
    }

    proc draw {} {
        foreach name {width height ring edge pin_x1 pin_x2 center chop_left chop_right tail_left well_left
            tap_left dummy_left units dummy_right tap_right well_right tail_right row1 row2 chop_mid
            tail_mid vdd_bars} {
            variable $name
        }
        variable pins

        load ota1_pair
        set pfet sky130_fd_pr__pfet_01v8_lvt
        set nfet sky130_fd_pr__nfet_01v8
        set pins {}
        set right_pin1 [expr {$width - $pin_x2}]
        set right_pin2 [expr {$width - $pin_x1}]

        # vss substrate ring
        # The tap diffusion is held 0.15 um off the edge because GDS output grows the p+ implant
        # 0.125 um beyond it. Its metal1 runs out to the edge to set the bounding box.
        set r1 $edge
        set r2 [expr {$edge + $ring}]
        set r3 [expr {$width - $edge - $ring}]
        set r4 [expr {$width - $edge}]
        set r5 [expr {$height - $edge - $ring}]
        set r6 [expr {$height - $edge}]
        tap psub $r1 $r1 $r4 $r2
        tap psub $r1 $r5 $r4 $r6
        tap psub $r1 $r1 $r2 $r6
        tap psub $r3 $r1 $r4 $r6
        rect metal1 0 0 $width $r2
        rect metal1 0 $r5 $width $height
        rect metal1 0 0 $r2 $height
        rect metal1 $r3 0 $width $height

        # input pair, ABBA over BAAB, A = Xpinp, B = Xpinn
        set pattern1 {A B B A}
        set pattern2 {B A A B}
        foreach x $units index {1 2 3 4} {
            gencell $pfet Xpair_r1_$index [expr {$x - 4.275}] [expr {$row1 - 2.24}] \
                w 3.5 l 0.5 nf 10 guard 0 topc 1 botc 0
        }
        foreach x $units index {1 2 3 4} {
            gencell $pfet Xpair_r2_$index [expr {$x - 4.275}] [expr {$row2 - 2.07}] \
                w 3.5 l 0.5 nf 10 guard 0 topc 0 botc 1
        }
        foreach x [list $dummy_left $dummy_right] side {l r} {
            gencell $pfet Xdummy_r1_$side [expr {$x - 1.115}] [expr {$row1 - 2.24}] \
                w 3.5 l 0.5 nf 2 guard 0 topc 1 botc 0
            gencell $pfet Xdummy_r2_$side [expr {$x - 1.115}] [expr {$row2 - 2.07}] \
                w 3.5 l 0.5 nf 2 guard 0 topc 0 botc 1
        }

        # pair well and its tail tap ring
        set pair_bottom [expr {$row1 - 3.03}]
        set pair_top [expr {$row2 + 3.03}]
        rect nwell $well_left $pair_bottom $well_right $pair_top
        set bus1 [expr {$row1 - 2.85}]
        set bus2 [expr {$row2 + 2.35}]
        set tap_width 0.5
        tap nsub $tap_left $bus1 [expr {$tap_right + $tap_width}] [expr {$bus1 + $tap_width}]
        tap nsub $tap_left $bus2 [expr {$tap_right + $tap_width}] [expr {$bus2 + $tap_width}]
        # The side taps stay on locali so that the sink risers can run over them. The tail
        # risers sit outside the well, between the chopper and the sink risers, to keep the
        # inner chopper strip (gaten) from seeing one drain more than gatep does.
        tap nsub $tap_left $bus1 [expr {$tap_left + $tap_width}] [expr {$bus2 + $tap_width}] 0
        tap nsub $tap_right $bus1 [expr {$tap_right + $tap_width}] [expr {$bus2 + $tap_width}] 0
        set tail_left2 [expr {$tail_left + 0.5}]
        set tail_right2 [expr {$tail_right + 0.5}]
        rect metal1 $tail_left $bus1 $tail_right2 [expr {$bus1 + $tap_width}]
        rect metal1 $tail_left $bus2 $tail_right2 [expr {$bus2 + $tap_width}]
        rect metal1 $tail_left $bus1 $tail_left2 [expr {$bus2 + $tap_width}]
        rect metal1 $tail_right $bus1 $tail_right2 [expr {$bus2 + $tap_width}]

        # drain bars, sinkp low and sinkn high in each row
        set bar(1,sinkp) [list [expr {$row1 - 1.73}] [expr {$row1 - 0.73}]]
        set bar(1,sinkn) [list [expr {$row1 - 0.23}] [expr {$row1 + 0.77}]]
        set bar(2,sinkp) [list [expr {$row2 - 0.77}] [expr {$row2 + 0.23}]]
        set bar(2,sinkn) [list [expr {$row2 + 0.73}] [expr {$row2 + 1.73}]]
        set bars_x1 [expr {[lindex $units 0] - 4.1}]
        set bars_x2 [expr {[lindex $units end] + 4.1}]

        # gate lines in the channel
        set gaten_line [list [expr {$row1 + 2.33}] [expr {$row1 + 2.93}]]
        set gatep_line [list [expr {$row1 + 3.33}] [expr {$row1 + 3.93}]]
        set net_drain(A) sinkn
        set net_drain(B) sinkp
        set net_gate(A) gatep_line
        set net_gate(B) gaten_line

        foreach row {1 2} y [list $row1 $row2] pattern [list $pattern1 $pattern2] {
            if {$row == 1} {
                set diff1 [expr {$y - 1.93}]
                set diff2 [expr {$y + 1.57}]
                set gate1 [expr {$y + 1.775}]
                set gate2 [expr {$y + 2.005}]
                set stub_offset -1.2
            } else {
                set diff1 [expr {$y - 1.57}]
                set diff2 [expr {$y + 1.93}]
                set gate1 [expr {$y - 2.005}]
                set gate2 [expr {$y - 1.775}]
                set stub_offset 0.8
            }
            set bus_top [expr {$bus1 + $tap_width}]

            foreach x $units type $pattern {
                # sources to the tail bus, drains to their sink bar
                for {set k 0} {$k <= 10} {incr k} {
                    set xs [expr {$x - 3.95 + 0.79 * $k}]
                    if {$k % 2 == 0} {
                        if {$row == 1} {
                            rect metal1 [expr {$xs - 0.115}] $bus_top [expr {$xs + 0.115}] $diff1
                        } else {
                            rect metal1 [expr {$xs - 0.115}] $diff2 [expr {$xs + 0.115}] $bus2
                        }
                    } else {
                        lassign $bar($row,$net_drain($type)) b1 b2
                        strip_via $xs $b1 $b2
                    }
                }

                # gate bar and stub to gatep or gaten
                rect metal1 [expr {$x - 3.785}] $gate1 [expr {$x + 3.785}] $gate2
                lassign [set $net_gate($type)] l1 l2
                set sx1 [expr {$x + $stub_offset}]
                set sx2 [expr {$sx1 + 0.4}]
                if {$row == 1} {
                    rect metal1 $sx1 $gate1 $sx2 [expr {$l2 - 0.1}]
                } else {
                    rect metal1 $sx1 [expr {$l1 + 0.1}] $sx2 $gate2
                }
                via1_box [expr {$sx1 + 0.07}] [expr {$l1 + 0.13}] [expr {$sx2 - 0.07}] [expr {$l2 - 0.13}]
            }

            # dummies: every terminal on tail
            foreach x [list $dummy_left $dummy_right] {
                foreach k {-1 0 1} {
                    set xs [expr {$x + 0.79 * $k}]
                    if {$row == 1} {
                        rect metal1 [expr {$xs - 0.115}] $bus_top [expr {$xs + 0.115}] $diff1
                    } else {
                        rect metal1 [expr {$xs - 0.115}] $diff2 [expr {$xs + 0.115}] $bus2
                    }
                }
                if {$row == 1} {
                    rect metal1 [expr {$x - 0.905}] $diff2 [expr {$x + 0.905}] $gate2
                } else {
                    rect metal1 [expr {$x - 0.905}] $gate1 [expr {$x + 0.905}] $diff1
                }
            }
        }

        # sinkp: row 1 bar out to the left pin, row 2 bar joined by a metal1 riser
        lassign $bar(1,sinkp) p1 p2
        lassign $bar(2,sinkp) q1 q2
        set riser2 [expr {$tap_left + $tap_width}]
        rect metal2 $pin_x1 $p1 $bars_x2 $p2
        rect metal2 $tap_left $q1 $bars_x2 $q2
        riser $tap_left $riser2 $bar(1,sinkp) $bar(2,sinkp)
        pin sinkp L $pin_x1 $p1 $pin_x2 $p2

        # sinkn: mirror image, row 2 bar out to the right pin
        lassign $bar(1,sinkn) p1 p2
        lassign $bar(2,sinkn) q1 q2
        set riser2 [expr {$tap_right + $tap_width}]
        rect metal2 $bars_x1 $p1 $riser2 $p2
        rect metal2 $bars_x1 $q1 $right_pin2 $q2
        riser $tap_right $riser2 $bar(1,sinkn) $bar(2,sinkn)
        pin sinkn R $right_pin1 $q1 $right_pin2 $q2

        # input chopper, one two-finger cell per side sharing the input as source
        # The generator staggers the l = 0.15 gate contacts, so finger 0 is reached
        # from below (pcb) and finger 1 from above (pc) on both sides.
        set chop_bottom [expr {$chop_mid - 5.44}]
        gencell $nfet Xchop_l [expr {$chop_left - 0.625}] $chop_bottom w 10 l 0.15 nf 2 guard 0
        gencell $nfet Xchop_r [expr {$chop_right - 0.625}] $chop_bottom w 10 l 0.15 nf 2 guard 0

        # gaten on the inner strips, gatep on the outer strips
        lassign $gaten_line g1 g2
        rect metal2 [expr {$chop_left + 0.35}] $g1 [expr {$chop_right - 0.35}] $g2
        strip_via [expr {$chop_left + 0.48}] $g1 $g2
        strip_via [expr {$chop_right - 0.48}] $g1 $g2
        lassign $gatep_line g1 g2
        rect metal2 [expr {$chop_left - 0.61}] $g1 [expr {$chop_right + 0.61}] $g2
        strip_via [expr {$chop_left - 0.48}] $g1 $g2
        strip_via [expr {$chop_right + 0.48}] $g1 $g2

        # inn and inp taps, point symmetric about the channel
        set inn1 11.0
        set inn2 12.0
        set inp1 [expr {2 * $chop_mid - $inn2}]
        set inp2 [expr {2 * $chop_mid - $inn1}]
        rect metal2 $pin_x1 $inn1 [expr {$chop_left + 0.13}] $inn2
        strip_via $chop_left $inn1 $inn2
        pin inn L $pin_x1 $inn1 $pin_x2 $inn2
        rect metal2 [expr {$chop_right - 0.13}] $inp1 $right_pin2 $inp2
        strip_via $chop_right $inp1 $inp2
        pin inp R $right_pin1 $inp1 $right_pin2 $inp2

        # pcb along the bottom
        set pcb1 1.1
        set pcb2 1.7
        set pad_bottom [expr {$chop_mid - 5.39}]
        rect metal2 [expr {$chop_left - 0.385}] $pcb1 $right_pin2 $pcb2
        foreach x [list $chop_left $chop_right] {
            set x1 [expr {$x - 0.385}]
            set x2 [expr {$x - 0.095}]
            rect metal1 $x1 $pcb1 $x2 [expr {$pad_bottom + 0.23}]
            via1_box [expr {$x1 + 0.015}] [expr {$pcb1 + 0.13}] [expr {$x2 - 0.015}] [expr {$pcb2 - 0.13}]
        }
        pin pcb R $right_pin1 [expr {$pcb1 - 0.3}] $right_pin2 [expr {$pcb2 + 0.1}]

        # pc between the pair and the tail source
        set pc1 14.6
        set pc2 15.2
        set pad_top [expr {$chop_mid + 5.39}]
        rect metal2 $pin_x1 $pc1 [expr {$chop_right + 0.385}] $pc2
        foreach x [list $chop_left $chop_right] {
            set x1 [expr {$x + 0.095}]
            set x2 [expr {$x + 0.385}]
            rect metal1 $x1 [expr {$pad_top - 0.23}] $x2 $pc2
            via1_box [expr {$x1 + 0.015}] [expr {$pc1 + 0.13}] [expr {$x2 - 0.015}] [expr {$pc2 - 0.13}]
        }
        pin pc L $pin_x1 [expr {$pc1 - 0.25}] $pin_x2 [expr {$pc2 + 0.15}]

        # tail source in its own vdd well
        gencell $pfet Xptail [expr {$center - 19.675}] [expr {$tail_mid - 10.49}] \
            w 20 l 1 nf 30 guard 0 topc 1 botc 0
        set tail_diff1 [expr {$tail_mid - 10.18}]
        set tail_tap_left [expr {$center - 19.495 - 0.92}]
        set tail_tap_right [expr {$center + 19.495 + 0.42}]
        set tail_tap_bottom [expr {$tail_diff1 - 0.92}]
        set tail_tap_top [expr {$tail_mid + 10.72}]
        rect nwell [expr {$tail_tap_left - 0.18}] [expr {$tail_tap_bottom - 0.18}] \
            [expr {$tail_tap_right + $tap_width + 0.18}] [expr {$tail_tap_top + $tap_width + 0.18}]
        tap nsub $tail_tap_left $tail_tap_top [expr {$tail_tap_right + $tap_width}] [expr {$tail_tap_top + $tap_width}]
        tap nsub $tail_tap_left $tail_tap_bottom [expr {$tail_tap_left + $tap_width}] [expr {$tail_tap_top + $tap_width}]
        tap nsub $tail_tap_right $tail_tap_bottom [expr {$tail_tap_right + $tap_width}] [expr {$tail_tap_top + $tap_width}]
        # The bottom tap stays on locali because the tail drains cross it in metal1.
        tap nsub $tail_tap_left $tail_tap_bottom [expr {$tail_tap_right + $tap_width}] [expr {$tail_tap_bottom + $tap_width}] 0

        # tail drains straight down onto the pair bus, sources up to the vdd bars
        for {set k 0} {$k <= 30} {incr k} {
            set xs [expr {$center - 19.35 + 1.29 * $k}]
            if {$k % 2 == 1} {
                rect metal1 [expr {$xs - 0.115}] $bus2 [expr {$xs + 0.115}] $tail_diff1
            } else {
                foreach b $vdd_bars {
                    strip_via $xs $b [expr {$b + 2.5}]
                }
            }
        }

        # vdd bars, each one a pin on both sides
        foreach b $vdd_bars {
            set b2 [expr {$b + 2.5}]
            rect metal2 $pin_x1 $b $right_pin2 $b2
            via1_box [expr {$tail_tap_left + 0.12}] [expr {$b + 0.13}] [expr {$tail_tap_left + 0.38}] [expr {$b2 - 0.13}]
            via1_box [expr {$tail_tap_right + 0.12}] [expr {$b + 0.13}] [expr {$tail_tap_right + 0.38}] [expr {$b2 - 0.13}]
            pin vdd L $pin_x1 $b $pin_x2 $b2
            pin vdd R $right_pin1 $b $right_pin2 $b2
        }

        # ibias gate bar, widened to carry its vias
        set gate1 [expr {$tail_mid + 10.025}]
        set gate2 [expr {$tail_mid + 10.43}]
        rect metal1 [expr {$center - 19.185}] $gate1 [expr {$center + 19.185}] $gate2
        set ibias1 [expr {$gate1 - 0.15}]
        set ibias2 [expr {$gate2 + 0.05}]
        rect metal2 $pin_x1 $ibias1 [expr {$center + 19.0}] $ibias2
        for {set x [expr {$center - 19.0}]} {$x < $center + 19.0} {set x [expr {$x + 4.0}]} {
            via1_box $x [expr {$gate1 + 0.07}] [expr {$x + 0.26}] [expr {$gate2 - 0.07}]
        }
        pin ibias L $pin_x1 [expr {$ibias1 - 0.2}] $pin_x2 [expr {$ibias2 + 0.2}]

        # vss pins on the ring
        pin vss L $pin_x1 0.15 $pin_x2 1.55
        via1_box $pin_x1 [expr {$r1 + 0.12}] $pin_x2 [expr {$r2 - 0.12}]
        pin vss R $right_pin1 [expr {$height - 1.55}] $right_pin2 [expr {$height - 0.15}]
        via1_box $right_pin1 [expr {$r5 + 0.12}] $right_pin2 [expr {$r6 - 0.12}]

        set rounded {}
        foreach pin $pins {
            lassign $pin net side x1 y1 x2 y2
            lappend rounded [list $net $side {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3f $v}]]
        }
        return $rounded
    }
}

proc ota1_pair {} {
    return [ota1_pair::draw]
}
