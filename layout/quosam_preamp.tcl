# HELPERS
proc um {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

proc cut {kind x y size} {
    set half [expr {$size / 2.0}]
    box values [um [expr {$x - $half}]]um [um [expr {$y - $half}]]um \
        [um [expr {$x + $half}]]um [um [expr {$y + $half}]]um
    sky130::${kind}_draw
}

proc via1 {x y} { cut via1 $x $y 0.26 }
proc via2 {x y} { cut via2 $x $y 0.28 }
proc via3 {x y} { cut via3 $x $y 0.32 }

# The generators only print their errors and quietly clamp a value they refuse, so both are caught here.
proc device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    set cell [instance list celldef $name]
    if {$cell eq ""} {
        error "generator drew no $type for $name"
    }
    set drawn [cellname list property $cell parameters]
    foreach {key value} $args {
        if {![dict exists $drawn $key] || [dict get $drawn $key] != $value} {
            error "generator changed $key of $name to [dict get $drawn $key]"
        }
    }
    select cell $name
    lassign [box values] llx lly urx ury
    if {$urx <= $llx || $ury <= $lly} {
        error "generator drew an empty $type for $name"
    }
    set fixed [cellname list property $cell FIXED_BBOX]
    set dx [expr {round($x * 200) + [lindex $fixed 0]}]
    set dy [expr {round($y * 200) + [lindex $fixed 1]}]
    move to [expr {$llx + $dx}]i [expr {$lly + $dy}]i
    select clear
}

# Two vias side by side, so that via1 and via2 never stack. The second one goes toward the axis.
proc climb {x y side} {
    set first [expr {$x - 0.3 * $side}]
    set second [expr {$x + 0.3 * $side}]
    rect m2 [expr {min($first, $second) - 0.2}] [expr {$y - 0.19}] \
        [expr {max($first, $second) + 0.2}] [expr {$y + 0.19}]
    via1 $first $y
    via2 $second $y
    return $second
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    label $name c $layer
    port make $index
}

proc draw {} {
    # INPUT PAIR
    # Four isolated pockets A B B A share one deep n-well. Each holds ten fingers between two dummies.
    set pitch 2.29
    set pockets {-46.875 A -15.625 B 15.625 B 46.875 A}
    set track(on) {2.6 3.8}
    set track(op) {0.6 1.8}
    set track(sp) {-2.1 -0.9}
    set track(sn) {-4.1 -2.9}
    set index 0
    foreach {center kind} $pockets {
        device pocket$index nfet_01v8_lvt $center 0 w 10 l 2 nf 12 guard 1 botc 0 viagb 100
        if {$kind eq "A"} {
            set drain on
            set source sp
            set gate_top 11.0
        } else {
            set drain op
            set source sn
            set gate_top 9.4
        }
        for {set strip 0} {$strip <= 12} {incr strip} {
            set x [expr {$center + ($strip - 6) * $pitch}]
            if {$strip % 2 == 0 && $strip > 0 && $strip < 12} {
                via1 $x [expr {([lindex $track($drain) 0] + [lindex $track($drain) 1]) / 2}]
            } else {
                rect m1 [expr {$x - 0.115}] -5.6 [expr {$x + 0.115}] -5.1
                via1 $x [expr {([lindex $track($source) 0] + [lindex $track($source) 1]) / 2}]
            }
        }

        # gates of the ten fingers, dummies tied to the source
        rect m1 [expr {$center - 11.285}] 5.005 [expr {$center + 11.285}] 5.235
        rect m1 [expr {$center - 0.3}] 5.005 [expr {$center + 0.3}] 5.5
        via1 $center 5.23
        rect m2 [expr {$center - 0.3}] 5.0 [expr {$center + 0.3}] $gate_top
        rect m1 [expr {$center - 13.855}] 4.7 [expr {$center - 13.4}] 5.235
        rect m1 [expr {$center + 13.4}] 4.7 [expr {$center + 13.855}] 5.235
        incr index
    }

    # pocket wells
    box values -62.78um -7.225um 62.78um 7.225um
    sky130::deep_nwell_draw
    foreach x {-31.25 0 31.25} {
        rect nwell [expr {$x - 0.75}] -6.3 [expr {$x + 0.75}] 6.3
    }

    # pair tracks
    rect m2 -66.8 2.6 61.5 3.8
    rect m2 -61.5 0.6 66.8 1.8
    rect m2 -61.5 -2.1 61.5 -0.9
    rect m2 -61.5 -4.1 61.5 -2.9
    rect m2 -60.0 10.2 47.175 11.0
    rect m2 -15.925 8.6 15.925 9.4

    # n-well ring to vdd
    box values -62.895um -5.0um -62.725um -1.0um
    sky130::mcon_draw vert
    rect m1 -63.0 -4.5 -62.62 -3.9
    via1 -62.81 -4.2
    rect m2 -63.11 -4.4 -62.51 -3.0
    via2 -62.81 -3.3

    # LOADS AND DEGENERATION
    # R1 (A) and R2 (B) alternate in two mirrored groups with R3 between them.
    set rows 33.28
    device loads_left res_high_po_1p41 -17.66 $rows l 36.04 nx 10 guard 1 viagl 100
    device degeneration res_high_po_1p41 0 $rows l 31.32 nx 8 guard 1
    device loads_right res_high_po_1p41 17.66 $rows l 36.04 nx 10 guard 1 viagr 100
    for {set strip 0} {$strip < 28} {incr strip} {
        if {$strip < 10} {
            set column($strip) [expr {-17.66 + ($strip - 4.5) * 1.89}]
        } elseif {$strip < 18} {
            set column($strip) [expr {($strip - 13.5) * 1.89}]
        } else {
            set column($strip) [expr {17.66 + ($strip - 22.5) * 1.89}]
        }
    }
    set upper_a [expr {$rows + 19.55}]
    set upper_b [expr {$rows + 18.45}]
    set lower_a [expr {$rows - 19.55}]
    set lower_b [expr {$rows - 18.45}]
    foreach {from to y} [list \
            1 3 $upper_a 5 7 $upper_a 9 19 $upper_a 21 23 $upper_a \
            3 5 $lower_a 7 9 $lower_a 19 21 $lower_a 23 25 $lower_a \
            26 24 $upper_b 22 20 $upper_b 18 8 $upper_b 6 4 $upper_b \
            24 22 $lower_b 20 18 $lower_b 8 6 $lower_b 4 2 $lower_b] {
        set left [expr {min($column($from), $column($to))}]
        set right [expr {max($column($from), $column($to))}]
        rect m2 [expr {$left - 0.3}] [expr {$y - 0.25}] [expr {$right + 0.3}] [expr {$y + 0.25}]
        via1 $column($from) $y
        via1 $column($to) $y
    }
    foreach {from to} {10 11 12 13 14 15 16 17} {
        rect m1 $column($from) [expr {$rows + 15.8}] $column($to) [expr {$rows + 17.5}]
    }
    foreach {from to} {11 12 13 14 15 16} {
        rect m1 $column($from) [expr {$rows - 17.5}] $column($to) [expr {$rows - 15.8}]
    }

    # dummy strips to the ring
    foreach y [list [expr {$rows + 18.2}] [expr {$rows - 19.8}]] {
        rect m1 -27.4 $y -26.5 [expr {$y + 1.6}]
        rect m1 26.5 $y 27.4 [expr {$y + 1.6}]
    }

    # supply ends and drops to the pair
    set vdd_left [climb $column(2) $upper_b 1]
    set vdd_right [climb $column(25) $upper_a -1]
    rect m3 -63.11 55.5 23.0 57.0
    rect m3 -63.11 -3.6 -62.51 57.0
    rect m3 [expr {$vdd_left - 0.3}] $upper_b [expr {$vdd_left + 0.3}] 56.0
    rect m3 [expr {$vdd_right - 0.3}] $upper_a [expr {$vdd_right + 0.3}] 56.0
    set drop_on [climb $column(1) [expr {$rows - 19.0}] 1]
    set drop_op [climb $column(26) [expr {$rows - 19.0}] -1]
    set drop_sp [climb $column(10) [expr {$rows - 16.6}] 1]
    set drop_sn [climb $column(17) [expr {$rows - 16.6}] -1]
    rect m3 [expr {$drop_on - 0.3}] 3.0 [expr {$drop_on + 0.3}] [expr {$rows - 18.8}]
    via2 $drop_on 3.2
    rect m3 [expr {$drop_op - 0.3}] 1.0 [expr {$drop_op + 0.3}] [expr {$rows - 18.8}]
    via2 $drop_op 1.2
    via2 $drop_sp -1.5
    via2 $drop_sn -3.5

    # ring to vss on both sides
    foreach side {1 -1} {
        rect m1 [expr {min(27.25 * $side, 27.62 * $side)}] [expr {$rows - 0.4}] \
            [expr {max(27.25 * $side, 27.62 * $side)}] [expr {$rows + 0.4}]
        via1 [expr {27.435 * $side}] $rows
        rect m2 [expr {min(27.2 * $side, 74.3 * $side)}] [expr {$rows - 0.3}] \
            [expr {max(27.2 * $side, 74.3 * $side)}] [expr {$rows + 0.3}]
        via2 [expr {74.0 * $side}] $rows
    }

    # TAILS
    # M3 (A) and M4 (B) form a cross quad over two rows.
    set top_row -18.0
    set bottom_row -31.26
    set groups [list \
            $top_row A 2 -38.01 $top_row B 4 0 $top_row A 2 38.01 \
            $bottom_row B 2 -38.01 $bottom_row A 4 0 $bottom_row B 2 38.01]
    set index 0
    foreach {row kind fingers center} $groups {
        set options [list w 12 l 12 nf $fingers guard 1 botc 0]
        if {$row == $bottom_row} {
            lappend options viagb 100
        }
        device tail$index nfet_01v8 $center $row {*}$options
        if {$kind eq "A"} {
            set drain 3.9
            set source -2.1
        } else {
            set drain 1.9
            set source -4.1
        }
        for {set strip 0} {$strip <= $fingers} {incr strip} {
            set xs [expr {$center + ($strip - $fingers / 2.0) * 12.29}]
            if {$strip % 2} {
                via1 $xs [expr {$row + $drain}]
            } else {
                via1 $xs [expr {$row + $source}]
            }
        }
        set reach [expr {($fingers - 1) / 2.0 * 12.29 + 5.98}]
        rect m1 [expr {$center - $reach}] [expr {$row + 6.005}] [expr {$center + $reach}] [expr {$row + 6.45}]
        for {set finger 0} {$finger < $fingers} {incr finger} {
            via1 [expr {$center + ($finger - ($fingers - 1) / 2.0) * 12.29}] [expr {$row + 6.25}]
        }
        incr index
    }
    foreach row [list $top_row $bottom_row] {
        foreach {low high} {3.4 4.4 1.4 2.4 -2.6 -1.6 -4.6 -3.6} {
            rect m2 -51.5 [expr {$row + $low}] 51.5 [expr {$row + $high}]
        }
        rect m2 -53.0 [expr {$row + 6.0}] 51.5 [expr {$row + 6.6}]
        via2 -52.7 [expr {$row + 6.3}]
        via2 $drop_sp [expr {$row + 3.9}]
        via2 $drop_sn [expr {$row + 1.9}]
    }
    rect m3 -53.0 [expr {$bottom_row + 6.0}] -52.4 [expr {$top_row + 6.6}]
    rect m3 [expr {$drop_sp - 0.3}] [expr {$bottom_row + 3.7}] [expr {$drop_sp + 0.3}] [expr {$rows - 16.4}]
    rect m3 [expr {$drop_sn - 0.3}] [expr {$bottom_row + 1.7}] [expr {$drop_sn + 0.3}] [expr {$rows - 16.4}]

    # tail rings to vss
    rect m1 -50.845 [expr {$bottom_row - 6.745}] 50.845 [expr {$bottom_row - 6.515}]
    via1 50.0 [expr {$bottom_row - 6.63}]
    rect m2 49.8 [expr {$bottom_row - 6.93}] 74.3 [expr {$bottom_row - 6.33}]
    via2 74.0 [expr {$bottom_row - 6.63}]

    # TAIL RESISTORS
    # R4 (A) and R5 (B) as A B B A A B B A between two dummies, with both ends of each chain at the top.
    set array -62.8
    device sources res_high_po_5p73 0 $array w 5 wmin 5 wmax 5 l 38.2 nx 10 guard 1 viagt 100 viagb 100
    for {set strip 0} {$strip < 10} {incr strip} {
        set xr($strip) [expr {($strip - 4.5) * 5.48}]
    }
    set upper_a [expr {$array + 20.55}]
    set upper_b [expr {$array + 19.6}]
    set lower_a [expr {$array - 20.55}]
    set lower_b [expr {$array - 19.6}]
    foreach {from to y} [list 4 5 $upper_a 3 6 $upper_b 1 4 $lower_a 5 8 $lower_a 2 3 $lower_b 6 7 $lower_b] {
        rect m2 [expr {$xr($from) - 0.3}] [expr {$y - 0.25}] [expr {$xr($to) + 0.3}] [expr {$y + 0.25}]
        via1 $xr($from) $y
        via1 $xr($to) $y
    }
    foreach strip {0 2 8 9} {
        rect m1 [expr {$xr($strip) - 0.5}] [expr {$array + 21.0}] [expr {$xr($strip) + 0.5}] [expr {$array + 21.75}]
    }
    foreach strip {0 9} {
        rect m1 [expr {$xr($strip) - 0.5}] [expr {$array - 21.75}] [expr {$xr($strip) + 0.5}] [expr {$array - 21.0}]
    }
    set drop_tp [climb $xr(1) [expr {$array + 20.1}] 1]
    set drop_tn [climb $xr(7) [expr {$array + 20.1}] -1]
    rect m3 [expr {$drop_tp - 0.3}] [expr {$array + 19.9}] [expr {$drop_tp + 0.3}] [expr {$top_row - 1.9}]
    rect m3 [expr {$drop_tn - 0.3}] [expr {$array + 19.9}] [expr {$drop_tn + 0.3}] [expr {$top_row - 3.9}]
    foreach row [list $top_row $bottom_row] {
        via2 $drop_tp [expr {$row - 2.1}]
        via2 $drop_tn [expr {$row - 4.1}]
    }

    # vss rail
    rect m2 -75.0 -86.5 75.0 -85.0
    foreach xv {-20 0 20} {
        rect m1 [expr {$xv - 0.2}] -86.3 [expr {$xv + 0.2}] -84.5
        via1 $xv -85.75
    }
    foreach xv {-74.0 74.0} {
        via2 $xv -85.75
    }
    rect m3 73.7 -86.2 74.3 [expr {$rows + 0.3}]
    rect m3 -74.3 -86.2 -73.7 [expr {$rows + 0.3}]

    # OUTPUT FILTERS
    # R6 and C1 sit right of the loads, R7 and C2 mirror them on the left.
    set filter_x 66.5
    set filter_y 7.0
    set hold_x 45.07
    set hold_y 28.0
    device filter_p res_high_po_0p35 $filter_x $filter_y l 9.1 guard 1
    device filter_n res_high_po_0p35 -$filter_x $filter_y l 9.1 guard 1
    device hold_p cap_mim_m3_1 $hold_x $hold_y w 30 l 30
    device hold_n cap_mim_m3_1 -$hold_x $hold_y w 30 l 30

    # The generator puts the bottom plate's contact on the right edge, so C1 is flipped to
    # keep that contact toward the loads and its top plate toward R6.
    select cell hold_p
    sideways
    select clear

    # lower heads to op and on
    rect m1 [expr {$filter_x - 0.2}] [expr {$filter_y - 6.5}] [expr {$filter_x + 0.2}] [expr {$filter_y - 4.6}]
    via1 $filter_x 1.2
    rect m1 [expr {-$filter_x - 0.2}] [expr {$filter_y - 6.5}] [expr {-$filter_x + 0.2}] 3.5
    via1 -$filter_x 3.2

    # upper heads to the top plates
    foreach side {1 -1} {
        set xf [expr {$filter_x * $side}]
        rect m1 [expr {$xf - 0.2}] [expr {$filter_y + 4.6}] [expr {$xf + 0.2}] [expr {$filter_y + 6.5}]
        via1 $xf [expr {$filter_y + 5.0}]
        rect m2 [expr {$xf - 0.2}] [expr {$filter_y + 4.7}] [expr {$xf + 0.2}] [expr {$filter_y + 7.5}]
        via2 $xf [expr {$filter_y + 7.2}]
        rect m3 [expr {$xf - 0.3}] [expr {$filter_y + 6.9}] [expr {$xf + 0.3}] [expr {$filter_y + 9.0}]
        via3 $xf [expr {$filter_y + 8.6}]
        set plate [expr {($hold_x + 15.0) * $side}]
        rect m4 [expr {min($plate, $xf) - 0.4}] [expr {$filter_y + 8.0}] \
            [expr {max($plate, $xf) + 0.4}] [expr {$filter_y + 9.2}]
    }

    # bottom plates to the vss straps
    foreach side {1 -1} {
        set xb [expr {($hold_x - 14.85) * $side}]
        rect m2 [expr {$xb - 0.3}] [expr {$rows - 1.4}] [expr {$xb + 0.3}] [expr {$rows + 1.4}]
        foreach dy {-1.0 0 1.0} {
            via2 $xb [expr {$rows + $dy}]
        }
    }

    # PORTS
    port_label vdd metal3 -62.0 55.5 -60.0 57.0 1
    port_label vss metal2 -10.0 -86.5 10.0 -85.0 2
    port_label inp metal2 -60.0 10.2 -58.0 11.0 3
    port_label inn metal2 -2.0 8.6 2.0 9.4 4
    port_label ntail metal3 -53.0 -22.0 -52.4 -20.0 5
    port_label pre_p metal4 62.0 15.0 64.0 16.2 6
    port_label pre_n metal4 -64.0 15.0 -62.0 16.2 7
}

# BUILD
# A GDS left from an earlier run must not pass for this one.
file delete -force build/layout/quosam_preamp.gds
if {[catch {
    drc off
    load quosam_preamp -silent
    draw
    select top cell
    file mkdir build/layout
    gds write build/layout/quosam_preamp.gds
} problem]} {
    puts stderr "quosam_preamp: $problem"
    exit 1
}
if {![file exists build/layout/quosam_preamp.gds]} {
    puts stderr "quosam_preamp: no GDS written"
    exit 1
}
quit -noprompt
