# HELPERS

proc u {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Cuts are painted last, because metal painted over a cut would split it.
set cuts {}

proc via {level x y} {
    global cuts
    switch $level {
        1 {set lower metal1; set upper metal2; set pad 0.16; set half 0.13; set cut via1}
        2 {set lower metal2; set upper metal3; set pad 0.25; set half 0.14; set cut via2}
        3 {set lower metal3; set upper metal4; set pad 0.25; set half 0.16; set cut via3}
    }
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    lappend cuts [list $cut $x $y $half]
}

proc paint_cuts {} {
    global cuts
    foreach item $cuts {
        lassign $item layer x y half
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Kit device with its origin at (x, y)
proc device {generator x y args} {
    global made
    set key [list $generator {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$generator {*}$args]
    }
    getcell $made($key) child 0 0 parent [u $x]i [u $y]i
}

# Lanes are vertical met3 wires, one for each net and half, that meet the row
# tracks of their net. Bus tracks run along the top of the resistor banks.
proc meet {net y} {
    global points
    dict lappend points $net $y
}

proc reach {net x} {
    global busx
    dict lappend busx $net $x
}

# TRANSISTORS

# One finger group. strips and gates name the net of each diffusion strip and
# gate from left to right, and tracks maps nets to the y of their met2 tracks.
# With dummies set, the outer gates are tied to the outer strips.
# Options: gatetracks (where gates differ from tracks), botc, ring (sides,
# bottom or none), cover (contact coverage in %) and comb (one poly bar and
# contact for all gates, its track at w/2 + 0.29 above the centre).
# Without bottom gate contacts the generator moves the diffusion down, so the
# origin is shifted back to keep cy at the diffusion's centre.
proc mosgroup {type w l cx cy strips gates tracks ringnet dummies args} {
    set options [dict merge {gatetracks {} botc 1 ring sides cover 100 comb 0} $args]
    dict with options {}
    set topc [expr {!$comb}]
    if {$comb} {
        set botc 0
    }
    set nf [llength $gates]
    set pitch [expr {$l + 0.29}]
    if {[string match pfet* $type]} {
        set padlo 0.205; set wellx 0.875; set shift 0.18
    } else {
        set padlo 0.16; set wellx 0.835; set shift 0.155
    }
    set origin [expr {$botc || $comb ? $cy : $cy + $shift}]
    # The ring gets contacts on its sides or at its bottom, never both, because
    # the generator's corner contacts would then break the mcon spacing rule.
    set sides [expr {$ring eq "sides" ? 100 : 0}]
    device sky130_fd_pr__$type $cx $origin w $w l $l nf $nf guard [expr {$ring ne "none"}] topc $topc botc $botc \
        viagb [expr {100 - $sides}] viagl $sides viagr $sides viagt 0 \
        diffcov $cover viasrc $cover viadrn $cover
    set half [expr {$w / 2.0}]
    set band1 [expr {$cy + $half + $padlo}]
    set band2 [expr {$band1 + 0.23}]
    set hx [expr {$nf * $pitch / 2.0 + $wellx}]
    set gatetracks [dict merge $tracks $gatetracks]

    # strips
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        via 1 $x [dict get $tracks [lindex $strips $k]]
    }

    # The bottom gate contacts are left unconnected, and need more met1 area.
    for {set j 0} {$j < $nf * $botc} {incr j} {
        set xg [expr {$cx + ($j + 0.5 - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$xg - 0.12}] [expr {$cy - $half - $padlo - 0.4}] [expr {$xg + 0.12}] [expr {$cy - $half - $padlo}]
    }

    # dummy gates
    set first 0
    set last [expr {$nf - 1}]
    if {$dummies} {
        foreach {j k} [list 0 0 [expr {$nf - 1}] $nf] {
            set xs [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            set xg [expr {$cx + ($j + 0.5 - $nf / 2.0) * $pitch}]
            if {$comb} {
                rect poly [expr {$xg - $l / 2.0}] [expr {$cy + $half}] [expr {$xg + $l / 2.0}] [expr {$cy + $half + 0.46}]
                polycontact $xg [expr {$cy + $half + 0.29}]
                rect metal1 [expr {$xs - 0.13}] $cy [expr {$xs + 0.13}] [expr {$cy + $half + 0.45}]
                rect metal1 $xs [expr {$cy + $half + 0.13}] $xg [expr {$cy + $half + 0.45}]
            } else {
                rect metal1 [expr {$xs - 0.13}] $cy [expr {$xs + 0.13}] $band2
                rect metal1 $xs $band1 [expr {$xg + ($xg > $xs ? 0.1 : -0.1)}] $band2
            }
        }
        set first 1
        set last [expr {$nf - 2}]
    }

    # gate comb
    if {$comb} {
        set x1 [expr {$cx + ($first + 0.5 - $nf / 2.0) * $pitch - $l / 2.0}]
        set x2 [expr {$cx + ($last + 0.5 - $nf / 2.0) * $pitch + $l / 2.0}]
        rect poly $x1 [expr {$cy + $half + 0.1}] $x2 [expr {$cy + $half + 0.46}]
        set xs [expr {($x1 + $x2) / 2.0}]
        polycontact $xs [expr {$cy + $half + 0.29}]
        via 1 $xs [expr {$cy + $half + 0.29}]
        set first $nf
    }

    # gate runs
    set j $first
    while {$j <= $last} {
        set net [lindex $gates $j]
        set end $j
        while {$end < $last && [lindex $gates [expr {$end + 1}]] eq $net} {
            incr end
        }
        set x1 [expr {$cx + ($j + 0.5 - $nf / 2.0) * $pitch}]
        set x2 [expr {$cx + ($end + 0.5 - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$x1 - 0.1}] $band1 [expr {$x2 + 0.1}] $band2
        set xs [expr {($x1 + $x2) / 2.0}]
        set ty [dict get $gatetracks $net]
        vwire metal1 $xs $band1 [expr {$ty + 0.16}] 0.3
        via 1 $xs $ty
        set j [expr {$end + 1}]
    }

    # guard ring
    if {$ring eq "sides"} {
        foreach side {-1 1} {
            via 1 [expr {$cx + $side * ($hx - 0.265)}] [dict get $tracks $ringnet]
        }
    } elseif {$ring eq "bottom"} {
        foreach dx [list [expr {-$hx / 2.0}] 0 [expr {$hx / 2.0}]] {
            via 1 [expr {$cx + $dx}] [dict get $tracks $ringnet]
        }
    }
}

# RESISTORS

# Straight segments in series, joined by met1 at alternate ends, so that both
# free ends lie at the top (or both at the bottom). Returns the x of the first
# and last segments, the y of their free heads and the ring's half width.
proc resistor {width n length cx ybottom ends} {
    if {$width == 1.41} {
        set generator sky130_fd_pr__res_high_po_1p41; set pitch 1.89
    } else {
        set generator sky130_fd_pr__res_high_po_0p35; set pitch 0.83
    }
    set hx [expr {$n * $pitch / 2.0 + 0.59}]
    set hy [expr {$length / 2.0 + 2.91}]
    set cy [expr {$ybottom + $hy}]
    if {$ends eq "top"} {
        set ringvias {viagb 100}
        set sign 1
    } else {
        set ringvias {viagb 0}
        set sign -1
    }
    # The generator draws the body 0.16 um shorter than its l, and the extraction reports l.
    device $generator $cx $cy l $length nx $n guard 1 {*}$ringvias
    set head [expr {$length / 2.0 + 1.08}]
    for {set i 0} {$i < $n - 1} {incr i} {
        set x1 [expr {$cx + ($i - ($n - 1) / 2.0) * $pitch}]
        set side [expr {$i % 2 == 0 ? -$sign : $sign}]
        hwire metal1 $x1 [expr {$x1 + $pitch}] [expr {$cy + $side * $head}] 0.8
    }
    set xa [expr {$cx - ($n - 1) / 2.0 * $pitch}]
    set xb [expr {$cx + ($n - 1) / 2.0 * $pitch}]
    return [list $xa $xb [expr {$cy + $sign * $head}] $hx]
}

# CAPACITORS

# Square MIM. Returns the x of its top plate's centre and of its bottom plate's met4 strip.
proc mim {side cx cy} {
    device sky130_fd_pr__cap_mim_m3_1 $cx $cy w $side l $side
    return [list [expr {$cx - 0.73}] [expr {$cx + $side / 2.0 + 0.67}]]
}

# WELL TAPS

proc ntap {x1 y1 x2 y2} {
    rect nsubdiff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        rect locali [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]
        rect nsubdiffcont [expr {$x1 + 0.2}] [expr {$ym - 0.085}] [expr {$x2 - 0.2}] [expr {$ym + 0.085}]
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        rect locali [expr {$xm - 0.085}] [expr {$y1 + 0.12}] [expr {$xm + 0.085}] [expr {$y2 - 0.12}]
        rect nsubdiffcont [expr {$xm - 0.085}] [expr {$y1 + 0.2}] [expr {$xm + 0.085}] [expr {$y2 - 0.2}]
    }
}

# Poly contact with li and met1 pads
proc polycontact {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.17}] [expr {$x + 0.085}] [expr {$y + 0.17}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc ptap {x1 x2 y} {
    rect psubdiff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect locali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.2}] [expr {$y - 0.16}] [expr {$x2 - 0.2}] [expr {$y + 0.16}]
    rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

proc build {} {
    global points busx
    set points [dict create]
    set busx [dict create]
    cellname create quosam_det
    load quosam_det
    drc off
    units internal

    # FLOORPLAN
    # Lengths in um. The detector lies at x < 0 and the replica at x > 0, and
    # the shared transistor rows are common-centroid about x = 0.
    set lane [dict create sk 7.0 fs 8.2 s4 9.4 d2 10.6 p2 11.8 p3 13.0 p1 14.2 d1 15.4 s1 16.6]
    set vsslane 21.0
    set span 17.2                       ;# half width of the PMOS rows' tracks
    set ym1 0.0
    set ym2 5.24                        ;# between the two Cc plates, above the first row
    set ym4 -18.0
    set ym3 -35.2
    set ym5 [expr {$ym3 - 15.1}]
    set ym6 [expr {$ym5 - 15.1}]
    set ym7 -87.0
    set ybus -98.05
    set busnets {vss s1 d1 p1 p3 p2 d2 s4 fs sk out}
    set ccside 28                       ;# Cc and Ccr, as in the schematic
    set half [expr {$ccside / 2.0}]
    set ycc [expr {$ym1 + 6.9 + $half}] ;# height of both Cc centres
    set ccx [expr {5.6 + $half}]        ;# room for the first-stage PMOS between the plates
    set ybank -170.17                   ;# bottom of the resistor rings

    # FIRST-STAGE NMOS
    # Twelve-finger groups B A A B (A detector, B replica), each with a dummy
    # finger at both ends tied to its source. Every fF on g reaches the tap, so
    # the detector takes the inner groups, the gates share one poly comb, the
    # diffusion contacts are short, and the substrate tap runs 1 um below the
    # row instead of in the generator's ring next to the gate contacts.
    set vssy [expr {$ym1 - 3.6}]
    set m1hx [expr {7 * 0.79 + 0.835}]
    set inner [expr {$m1hx + 0.2}]
    set outer [expr {3 * $m1hx + 0.6}]
    set m1edge [expr {4 * $m1hx + 0.6}]
    set split [expr {2 * $m1hx + 0.4}]
    set yg [expr {$ym1 + 2.79}]
    foreach cx [list -$outer -$inner $inner $outer] r {r "" "" r} {
        set tracks [dict create s1$r [expr {$ym1 - 0.3}] d1$r [expr {$ym1 + 0.3}] vss $vssy g $yg gr $yg]
        set strips [list s1$r]
        for {set k 1} {$k < 14} {incr k} {
            lappend strips [expr {$k % 2 ? "s1$r" : "d1$r"}]
        }
        lappend strips s1$r
        set gates [concat s1$r [lrepeat 12 g$r] s1$r]
        mosgroup nfet_01v8 5 0.5 $cx $ym1 $strips $gates $tracks vss 1 ring none cover 10 comb 1
    }
    ptap -$m1edge $m1edge $vssy
    for {set x [expr {-$m1edge + 1.0}]} {$x < $m1edge} {set x [expr {$x + 4.0}]} {
        via 1 $x $vssy
    }
    foreach x1 [list -$m1edge [expr {-$split + 0.2}] $split] x2 [list -$split [expr {$split - 0.2}] $m1edge] {
        hwire metal2 $x1 $x2 [expr {$ym1 - 0.3}] 0.26
        hwire metal2 $x1 $x2 [expr {$ym1 + 0.3}] 0.26
    }
    hwire metal2 -$m1edge 40.55 $vssy 0.26
    meet vss $vssy
    hwire metal2 [expr {-$inner - 0.3}] [expr {$inner + 0.3}] $yg 0.26
    hwire metal2 -$m1edge -$split $yg 0.26
    hwire metal2 $split $m1edge $yg 0.26

    # Long tracks under the row: the replica's two groups and the detector's lanes
    foreach {net y x1 x2 jog ylocal} [list \
        s1r -4.7 [expr {-$outer - 4.05}] 16.85 [expr {-$outer - 3.8}] -0.3 \
        d1r -5.3 [expr {-$outer - 5.25}] 15.65 [expr {-$outer - 5.0}] 0.3 \
        s1 -5.9 -16.85 [expr {-$inner - 2.25}] [expr {-$inner - 2.5}] -0.3 \
        d1 -6.5 -15.65 [expr {-$inner - 3.45}] [expr {-$inner - 3.7}] 0.3] {
        hwire metal2 $x1 $x2 [expr {$ym1 + $y}] 0.26
        vwire metal3 $jog [expr {$ym1 + $y}] [expr {$ym1 + $ylocal}] 0.5
        via 2 $jog [expr {$ym1 + $y}]
        via 2 $jog [expr {$ym1 + $ylocal}]
        meet $net [expr {$ym1 + $y}]
    }
    meet s1r [expr {$ym1 - 0.3}]
    meet d1r [expr {$ym1 + 0.3}]

    # FIRST-STAGE PMOS
    # Between the plates of Cc, so that its gates reach them directly. Its drains
    # and source go down past the first row over the dummy strips.
    set tracks [dict create p1 [expr {$ym2 - 0.6}] vdd $ym2 p1r [expr {$ym2 + 0.6}] \
        g [expr {$ym2 + 2.4}] gr [expr {$ym2 + 3.0}]]
    mosgroup pfet_01v8_lvt 2 0.35 0 $ym2 {p1 p1 vdd p1r vdd p1 p1} {p1 g gr gr g p1} $tracks vdd 1 botc 0
    foreach net {p1 vdd p1r} {
        hwire metal2 -2.7 2.7 [dict get $tracks $net] 0.26
    }
    hwire metal2 -5.15 1.16 [dict get $tracks g] 0.26
    via 2 -4.9 [dict get $tracks g]
    hwire metal2 -1.16 4.7 [dict get $tracks gr] 0.26
    via 2 4.45 [dict get $tracks gr]
    hwire metal3 4.45 4.9 [dict get $tracks gr] 0.5
    foreach net {p1 p1r} sign {-1 1} y {-11.4 -10.8} {
        set x [expr {$sign * 1.035}]
        vwire metal3 $x $y [dict get $tracks $net] 0.3
        via 2 $x [dict get $tracks $net]
        via 2 $x $y
        hwire metal2 $x [expr {$sign * 14.45}] $y 0.26
        meet $net $y
    }

    # Gate jogs from the first row to the plates of Cc. The replica's left group
    # comes round under the row.
    vwire metal3 -5.5 $yg [expr {$ycc - $half + 0.3}] 0.5
    via 2 -5.5 $yg
    set ygr -7.8
    hwire metal2 -26.0 26.0 $ygr 0.26
    foreach x {-25.75 25.75} {
        vwire metal3 $x $ygr [expr {$x < 0 ? $yg : $ycc - $half + 0.3}] 0.5
        via 2 $x $ygr
        via 2 $x $yg
    }

    # SECOND-STAGE PMOS
    set tracks [dict create p3 [expr {$ym4 - 1.5}] vdd $ym4 p3r [expr {$ym4 + 1.5}] \
        d1 [expr {$ym4 + 3.9}] d1r [expr {$ym4 + 4.5}]]
    mosgroup pfet_01v8_lvt 5 0.35 0 $ym4 {vdd vdd p3 vdd p3r vdd p3r vdd p3 vdd vdd} \
        {vdd d1 d1 d1r d1r d1r d1r d1 d1 vdd} $tracks vdd 1
    foreach net {p3 vdd p3r d1 d1r} {
        hwire metal2 -$span $span [dict get $tracks $net] 0.26
        meet $net [dict get $tracks $net]
    }

    # ISOLATED P-WELLS
    # The bodies on d1, s4 and fs each get a pocket per group, all inside one
    # deep n-well with an n-well grid between the pockets.
    set bighx [expr {5 * 4.29 + 0.835}]
    set smallhx [expr {3 * 2.29 + 0.835}]
    set hy 6.05
    set big [list [expr {-3 * $bighx - 4.5}] [expr {-$bighx - 1.5}] [expr {$bighx + 1.5}] [expr {3 * $bighx + 4.5}]]
    set small [list [expr {-3 * $smallhx - 4.5}] [expr {-$smallhx - 1.5}] [expr {$smallhx + 1.5}] [expr {3 * $smallhx + 4.5}]]
    set edge [expr {4 * $bighx + 4.5}]
    set smalledge [expr {4 * $smallhx + 4.5}]
    set top [expr {$ym3 + $hy + 3.0}]
    set bottom [expr {$ym6 - $hy - 3.0}]
    rect dnwell [expr {-$edge - 3.0}] $bottom [expr {$edge + 3.0}] $top
    rect nwell [expr {-$edge - 3.5}] [expr {$bottom - 0.5}] [expr {$edge + 3.5}] [expr {$top + 0.5}]
    foreach y [list $ym3 $ym5 $ym6] hx [list $bighx $bighx $smallhx] centres [list $big $big $small] {
        foreach cx $centres {
            box values [u [expr {$cx - $hx}]] [u [expr {$y - $hy}]] [u [expr {$cx + $hx}]] [u [expr {$y + $hy}]]
            erase nwell
        }
    }

    # n-well taps
    set ring [expr {$edge + 1.5}]
    set rows [list [expr {$top - 1.5}] [expr {$ym3 - $hy - 1.5}] [expr {$ym5 - $hy - 1.5}] [expr {$bottom + 1.5}]]
    foreach y $rows {
        ntap [expr {-$ring - 0.25}] [expr {$y - 0.25}] [expr {$ring + 0.25}] [expr {$y + 0.25}]
    }
    foreach x [list -$ring $ring] {
        ntap [expr {$x - 0.25}] [expr {[lindex $rows 3] - 0.25}] [expr {$x + 0.25}] [expr {[lindex $rows 0] + 0.25}]
    }
    foreach index {0 1} {
        set y1 [lindex $rows [expr {$index + 1}]]
        set y2 [lindex $rows $index]
        foreach x [list [expr {-2 * $bighx - 3.0}] 0 [expr {2 * $bighx + 3.0}]] {
            ntap [expr {$x - 0.25}] [expr {$y1 - 0.25}] [expr {$x + 0.25}] [expr {$y2 + 0.25}]
        }
    }
    foreach x [list [expr {-$smalledge - 1.5}] [expr {-2 * $smallhx - 3.0}] 0 \
                   [expr {2 * $smallhx + 3.0}] [expr {$smalledge + 1.5}]] {
        ntap [expr {$x - 0.25}] [expr {[lindex $rows 3] - 0.25}] [expr {$x + 0.25}] [expr {[lindex $rows 2] + 0.25}]
    }
    rect metal1 -0.16 [expr {$ym6 - 0.16}] 0.16 [expr {$ym6 + 0.16}]
    rect viali -0.085 [expr {$ym6 - 0.085}] 0.085 [expr {$ym6 + 0.085}]

    # Level diodes M3, body and source on d1, gate on the drain
    set tracks [dict create d1 [expr {$ym3 - 3.0}] p2 [expr {$ym3 - 1.0}] d1r [expr {$ym3 + 1.0}] \
        p2r [expr {$ym3 + 3.0}]]
    set gatetracks [dict create p2 [expr {$ym3 + 6.4}] p2r [expr {$ym3 + 7.0}]]
    foreach cx $big r {"" r r ""} {
        set strips [concat d1$r [lrepeat 4 d1$r p2$r] d1$r d1$r]
        set gates [concat d1$r [lrepeat 8 p2$r] d1$r]
        mosgroup nfet_01v8_lvt 10 4 $cx $ym3 $strips $gates $tracks d1$r 1 gatetracks $gatetracks
    }
    foreach net {d1 p2 d1r p2r} {
        hwire metal2 -$edge $edge [dict get $tracks $net] 0.26
        meet $net [dict get $tracks $net]
    }
    foreach net {p2 p2r} {
        hwire metal2 -$edge $edge [dict get $gatetracks $net] 0.26
        meet $net [dict get $gatetracks $net]
    }

    # Second-stage NMOS M5, body and source on s4
    set tracks [dict create s4 [expr {$ym5 - 3.0}] d2 [expr {$ym5 - 1.0}] s4r [expr {$ym5 + 1.0}] \
        d2r [expr {$ym5 + 3.0}] d1 [expr {$ym5 + 6.4}] d1r [expr {$ym5 + 7.0}]]
    foreach cx $big r {"" r r ""} {
        set strips [concat s4$r [lrepeat 4 s4$r d2$r] s4$r s4$r]
        set gates [concat s4$r [lrepeat 8 d1$r] s4$r]
        mosgroup nfet_01v8_lvt 10 4 $cx $ym5 $strips $gates $tracks s4$r 1
    }
    foreach net {s4 d2 s4r d2r d1 d1r} {
        hwire metal2 -$edge $edge [dict get $tracks $net] 0.26
        meet $net [dict get $tracks $net]
    }

    # Followers M6, body and source on fs
    set tracks [dict create fs [expr {$ym6 - 3.0}] vdd $ym6 fsr [expr {$ym6 + 3.0}] \
        d2 [expr {$ym6 + 6.4}] d2r [expr {$ym6 + 7.0}]]
    foreach cx $small r {"" r r ""} {
        set strips [concat fs$r [lrepeat 2 fs$r vdd] fs$r fs$r]
        set gates [concat fs$r [lrepeat 4 d2$r] fs$r]
        mosgroup nfet_01v8_lvt 10 2 $cx $ym6 $strips $gates $tracks fs$r 1
    }
    foreach net {fs vdd fsr d2 d2r} {
        hwire metal2 -$smalledge $smalledge [dict get $tracks $net] 0.26
        meet $net [dict get $tracks $net]
    }

    # FOLLOWER SINKS
    # One 18 um finger per group, A B B A, with whole dummy devices at the ends.
    set tracks [dict create fs [expr {$ym7 - 4.5}] sk [expr {$ym7 - 1.5}] fsr [expr {$ym7 + 1.5}] \
        skr [expr {$ym7 + 4.5}] vss [expr {$ym7 + 7.5}] ntail [expr {$ym7 + 10.4}]]
    set pitch7 [expr {2 * (6.145 + 0.835) + 0.4}]
    foreach index {-2.5 -1.5 -0.5 0.5 1.5 2.5} kind {D A B B A D} {
        set cx [expr {$index * $pitch7}]
        set r [expr {$kind eq "B" ? "r" : ""}]
        if {$kind eq "D"} {
            mosgroup nfet_01v8 18 12 $cx $ym7 {vss vss} {vss} $tracks vss 1
        } else {
            mosgroup nfet_01v8 18 12 $cx $ym7 [list fs$r sk$r] {ntail} $tracks vss 0
        }
    }
    foreach net {fs sk fsr skr vss} {
        hwire metal2 [expr {-3 * $pitch7}] [expr {3 * $pitch7}] [dict get $tracks $net] 0.26
        meet $net [dict get $tracks $net]
    }
    set yntail [dict get $tracks ntail]
    hwire metal2 [expr {-2 * $pitch7}] [expr {2 * $pitch7}] $yntail 0.26

    # COUPLING CAPACITORS AND GATE RESISTORS
    # The gate jogs reach the bottom plate from below, and the tap is the top
    # plate's met4 itself.
    set yvb [expr {$ycc + $half + 3.0}]
    foreach sign {-1 1} {
        set cx [expr {$sign * $ccx}]
        mim $ccside $cx $ycc
        vwire metal4 [expr {$cx - 0.73}] $ycc [expr {$ycc + $half + 0.9}] 2.0
        lassign [resistor 0.35 4 17.35 [expr {$sign * ($ccx + $half + 4.18)}] [expr {$ycc - 17.35 / 2.0 - 2.91}] top] xa xb yhead
        set inner [expr {$sign < 0 ? $xb : $xa}]
        set outer [expr {$sign < 0 ? $xa : $xb}]
        # The plate's capm is off centre, so the via keeps its own distance on each side.
        set xplate [expr {$sign < 0 ? -$ccx - $half - 1.05 : $ccx + $half + 0.4}]
        via 1 $inner $yhead
        hwire metal2 $inner $xplate $yhead 0.3
        via 2 $xplate $yhead
        vwire metal1 $outer [expr {$yhead - 0.3}] [expr {$yvb + 0.16}] 0.3
        via 1 $outer $yvb
        set vbend $outer
    }
    hwire metal2 -$vbend $vbend $yvb 0.3

    # The replica's top plate goes to vss past the right edge of its MIM.
    set xvss [expr {$ccx + $half + 2.7}]
    hwire metal4 [expr {$ccx - 0.73}] [expr {$xvss + 0.25}] [expr {$ycc + $half + 1.0}] 0.6
    via 3 $xvss [expr {$ycc + $half + 1.0}]
    vwire metal3 $xvss $vssy [expr {$ycc + $half + 1.0}] 0.5
    via 2 $xvss $vssy

    # RESISTOR BANKS
    # Detector and replica banks are mirror images. Each resistor's ends are its
    # inner and outer segments, and the output filters sit outermost because they differ.
    set bank {
        2 1.41 8 54.125 s1 vss
        3 1.41 16 54.2 p1 p2
        4 1.41 12 58.7 p3 d2
        5 1.41 12 55.9833 s4 vss
        6 1.41 2 57.6 sk vss
    }
    foreach sign {-1 1} r {"" r} {
        set position 2.0
        set resistors $bank
        if {$r eq ""} {
            lappend resistors 7 0.35 2 29.65 fs out
        } else {
            lappend resistors 7 0.35 4 37.325 fs out
        }
        foreach {name width n length innernet outernet} $resistors {
            set hx [expr {$n * ($width == 1.41 ? 1.89 : 0.83) / 2.0 + 0.59}]
            set cx [expr {$sign * ($position + $hx)}]
            set position [expr {$position + 2 * $hx + 0.6}]
            lassign [resistor $width $n $length $cx $ybank top] xa xb yhead
            set inner [expr {$sign < 0 ? $xb : $xa}]
            set outer [expr {$sign < 0 ? $xa : $xb}]
            foreach x [list $inner $outer] net [list $innernet $outernet] {
                if {$net ne "vss"} {
                    set net $net$r
                }
                set y [expr {$ybus - 0.7 * [lsearch $busnets [string trimright $net r]]}]
                vwire metal1 $x [expr {$yhead + 0.3}] [expr {$y + 0.16}] 0.3
                via 1 $x $y
                reach $net $x
            }
            foreach dx [list [expr {-$hx / 2.0}] 0 [expr {$hx / 2.0}]] {
                via 1 [expr {$cx + $dx}] [expr {$ybank + 0.265}]
            }
        }
    }

    # Collecting and filter capacitors over the banks, bottom plates on the vss rail
    set ymim [expr {$ybank + 32.0}]
    set yrail [expr {$ybank - 1.0}]
    foreach sign {-1 1} r {"" r} {
        foreach {cx side net} [list 35 22 s1 58 7 d1] {
            lassign [mim $side [expr {$sign * $cx}] $ymim] xtop xbottom
            set y [expr {$ybus - 0.7 * [lsearch $busnets $net]}]
            vwire metal4 $xtop $ymim $y 1.0
            via 2 $xtop $y
            via 3 $xtop $y
            reach $net$r $xtop
            vwire metal4 $xbottom [expr {$ymim - $side / 2.0}] $yrail 0.48
            via 3 $xbottom $yrail
        }
    }
    set yout [expr {$ybus - 0.7 * [lsearch $busnets out]}]
    foreach {side x net} {12 -77 out 32 88 outr} {
        lassign [mim $side $x $ymim] xtop xbottom
        if {$net eq "out"} {
            set xdetout $xtop
        }
        vwire metal4 $xtop $ymim $yout 1.0
        via 2 $xtop $yout
        via 3 $xtop $yout
        reach $net $xtop
        vwire metal4 $xbottom [expr {$ymim - $side / 2.0}] $yrail 0.48
        via 3 $xbottom $yrail
    }

    # vss rail under the banks
    rect metal2 -112 [expr {$ybank - 1.3}] 113 [expr {$ybank + 0.43}]
    hwire metal3 -112 113 $yrail 1.0
    for {set x -110} {$x <= 110} {incr x 20} {
        via 2 $x $yrail
    }

    # LANES
    dict for {net x} $lane {
        foreach sign {-1 1} r {"" r} {
            set ys [dict get $points $net$r]
            set y0 [expr {$ybus - 0.7 * [lsearch $busnets $net]}]
            set ytop [tcl::mathfunc::max {*}$ys]
            vwire metal3 [expr {$sign * $x}] $y0 [expr {$ytop + 0.23}] 0.5
            foreach y [concat $ys $y0] {
                via 2 [expr {$sign * $x}] $y
            }
            reach $net$r [expr {$sign * $x}]
        }
    }
    foreach sign {-1 1} {
        set x [expr {$sign * $vsslane}]
        set ys [dict get $points vss]
        vwire metal3 $x $yrail [expr {$vssy + 0.23}] 0.6
        foreach y [concat $ys $ybus] {
            via 2 $x $y
        }
        reach vss $x
    }
    vwire metal3 0 [expr {$ym6 - 0.23}] [expr {$ym2 + 0.23}] 0.6
    foreach y [list $ym2 $ym4 $ym6] {
        via 2 0 $y
    }
    via 1 0 $ym6

    # BUS TRACKS
    dict for {net xs} $busx {
        set y [expr {$ybus - 0.7 * [lsearch $busnets [string trimright $net r]]}]
        hwire metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] $y 0.3
    }

    paint_cuts

    # PORTS, in the schematic's order
    set index 0
    foreach {name layer x y} [list \
        vdd metal3 0 [expr {$ym4 + 2.0}] \
        vss metal3 0 $yrail \
        tap metal4 [expr {-$ccx - 0.73}] [expr {$ycc + $half + 0.6}] \
        vb metal2 0 $yvb \
        ntail metal2 0 $yntail \
        det_out metal2 [expr {$xdetout - 1.0}] $yout \
        rep_out metal2 [expr {$xtop + 1.0}] $yout] {
        box values [u $x] [u $y] [u $x] [u $y]
        label $name c $layer
        port make [incr index]
    }
}

# BUILD AND WRITE
file delete -force build/layout/quosam_det.gds
if {[catch {build} message]} {
    puts stderr "quosam_det: $message"
    exit 1
}
file mkdir build/layout
select top cell
gds write build/layout/quosam_det.gds
quit -noprompt
