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
    lappend cuts [list $cut $x $y $half $lower $upper $pad]
}

# Two pads on one track that nearly touch leave a notch, so the gap between
# them is filled.
proc paint_cuts {} {
    global cuts
    foreach layer {metal1 metal2 metal3 metal4} {
        set pads {}
        foreach item $cuts {
            lassign $item cut x y half lower upper pad
            if {$lower eq $layer || $upper eq $layer} {
                lappend pads [list $x $y $pad]
            }
        }
        set pads [lsort -unique $pads]
        foreach first $pads {
            foreach second $pads {
                lassign $first x1 y1 pad1
                lassign $second x2 y2 pad2
                if {$x1 < $x2 && abs($y1 - $y2) < 0.001 && $x2 - $x1 < $pad1 + $pad2 + 0.14} {
                    set pad [expr {max($pad1, $pad2)}]
                    rect $layer [expr {$x1 - $pad1}] [expr {$y1 - $pad}] [expr {$x2 + $pad2}] [expr {$y1 + $pad}]
                }
            }
        }
    }
    foreach item $cuts {
        lassign $item layer x y half
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Kit device with its origin at (x, y). The generators only print a refusal and
# then draw a clamped value, so every request goes through the kit's own check
# first and any change stops the build.
proc device {generator x y args} {
    global made
    set key [list $generator {*}$args]
    if {![info exists made($key)]} {
        set parameters [magic::gencell_defaults $generator sky130 [dict create {*}$args]]
        set checked [sky130::${generator}_check $parameters]
        foreach {name value} $args {
            if {![dict exists $checked $name] || [dict get $checked $name] != $value} {
                error "$generator would draw $name [dict get $checked $name] instead of $value"
            }
        }
        set made($key) [magic::gencell_makecell sky130::$generator {*}$args]
    }
    getcell $made($key) child 0 0 parent [u $x]i [u $y]i
    lassign [box values] x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "$generator drew nothing for $args"
    }
}

# Lanes are vertical met3 wires, one for each net, that meet the row tracks of
# their net. Bus tracks run along the top of the resistor banks, one for each net.
proc meet {net y} {
    global points
    dict lappend points $net $y
}

proc reach {net x} {
    global busx
    dict lappend busx $net $x
}

proc bus {net} {
    global busnets ybus
    set index [lsearch -exact $busnets $net]
    if {$index < 0} {
        error "no bus track for $net"
    }
    return [expr {$ybus - 0.7 * $index}]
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
# free ends lie at the top. Returns the x of the first and last segments, the y
# of their free heads and the ring's half width. A width that no generator
# offers is drawn by the widest one below it, with its limits moved.
proc resistor {width n length cx ybottom} {
    switch -- $width {
        0.35 {set generator sky130_fd_pr__res_high_po_0p35; set extra {}}
        1.41 {set generator sky130_fd_pr__res_high_po_1p41; set extra {}}
        default {
            set generator sky130_fd_pr__res_high_po_2p85
            set extra [list w $width wmin $width wmax $width]
        }
    }
    set pitch [expr {$width + 0.48}]
    set hx [expr {$n * $pitch / 2.0 + 0.59}]
    set hy [expr {$length / 2.0 + 2.91}]
    set cy [expr {$ybottom + $hy}]
    # The generator draws the body 0.16 um shorter than its l, and the extraction reports l.
    device $generator $cx $cy {*}$extra l $length nx $n guard 1 viagb 100
    set head [expr {$length / 2.0 + 1.08}]
    for {set i 0} {$i < $n - 1} {incr i} {
        set x1 [expr {$cx + ($i - ($n - 1) / 2.0) * $pitch}]
        set side [expr {$i % 2 == 0 ? -1 : 1}]
        hwire metal1 $x1 [expr {$x1 + $pitch}] [expr {$cy + $side * $head}] 0.8
    }
    set xa [expr {$cx - ($n - 1) / 2.0 * $pitch}]
    set xb [expr {$cx + ($n - 1) / 2.0 * $pitch}]
    return [list $xa $xb [expr {$cy + $head}] $hx]
}

proc rwidth {width n} {
    return [expr {$n * ($width + 0.48) + 1.18}]
}

# CAPACITORS

# Square MIM. Returns the x of its top plate's centre and of its bottom plate's
# met4 strip. Sides over 30 um move the generator's limits.
proc mim {side cx cy} {
    if {$side > 30} {
        device sky130_fd_pr__cap_mim_m3_1 $cx $cy w $side l $side wmax $side lmax $side
    } else {
        device sky130_fd_pr__cap_mim_m3_1 $cx $cy w $side l $side
    }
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
    global points busx busnets ybus
    set points [dict create]
    set busx [dict create]
    cellname create quosam_det
    load quosam_det
    drc off
    units internal

    # FLOORPLAN
    # Lengths in um. The detector lies at x < 0 and the replica at x > 0, and
    # the shared rows are common-centroid about x = 0.
    set lane [dict create sk 7.0 fs 8.2 s4 9.4 d2 10.6 p2 11.8 p3 13.0 p1 14.2 d1 15.4 s1 16.6]
    set vsslane 21.0
    set busnets {vdd vss s1 s1r d1 d1r p1 p1r p2 p2r r3mid p3 p3r d2 d2r s4 s4r fs fsr sk skr det_out rep_out}
    set ybus -146.0
    set ym1 0.0
    set ym2 6.24                        ;# between the two Cc plates, above the first row
    set ym4 -18.0
    set ym7 -133.0
    set ccside 27.4
    set half [expr {$ccside / 2.0}]
    set ycc [expr {$ym1 + 6.9 + $half}]
    set ccx [expr {5.6 + $half}]        ;# room for the first-stage PMOS between the plates
    set ybank -285.5                    ;# bottom of the resistor rings

    # FIRST-STAGE NMOS
    # Six groups of 14 fingers, B B A A B B (A detector, B replica), each with
    # a dummy finger at both ends tied to its source. Every fF on g reaches the
    # tap, so the detector takes the inner groups, the gates of a group share
    # one poly comb, the diffusion contacts are short, and the substrate tap
    # runs below the row instead of in a ring next to the gate contacts.
    set w1 4
    set m1hx [expr {16 * 0.79 / 2.0 + 0.835}]
    set inner [expr {$m1hx + 0.2}]
    set split [expr {2 * $m1hx + 0.4}]
    set m1edge [expr {6 * $m1hx + 1.0}]
    set vssy [expr {$ym1 - $w1 / 2.0 - 1.1}]
    set yg [expr {$ym1 + $w1 / 2.0 + 0.29}]
    set centres {}
    foreach k {-5 -3 -1 1 3 5} {
        lappend centres [expr {$k * $m1hx + ($k < 0 ? -1 : 1) * (abs($k) + 1) * 0.1}]
    }
    foreach cx $centres r {r r "" "" r r} {
        set tracks [dict create s1$r [expr {$ym1 - 0.3}] d1$r [expr {$ym1 + 0.3}] vss $vssy g $yg gr $yg]
        set strips [list s1$r]
        for {set k 1} {$k < 16} {incr k} {
            lappend strips [expr {$k % 2 ? "s1$r" : "d1$r"}]
        }
        lappend strips s1$r
        set gates [concat s1$r [lrepeat 14 g$r] s1$r]
        mosgroup nfet_01v8 $w1 0.5 $cx $ym1 $strips $gates $tracks vss 1 ring none cover 20 comb 1
    }
    ptap -$m1edge $m1edge $vssy
    for {set x [expr {-$m1edge + 1.0}]} {$x < $m1edge} {set x [expr {$x + 4.0}]} {
        via 1 $x $vssy
    }
    foreach x1 [list -$m1edge [expr {-$split + 0.2}] $split] x2 [list -$split [expr {$split - 0.2}] $m1edge] {
        hwire metal2 $x1 $x2 [expr {$ym1 - 0.3}] 0.26
        hwire metal2 $x1 $x2 [expr {$ym1 + 0.3}] 0.26
    }
    meet vss $vssy
    hwire metal2 [expr {-$inner - 0.3}] [expr {$inner + 0.3}] $yg 0.26
    hwire metal2 -$m1edge -$split $yg 0.26
    hwire metal2 $split $m1edge $yg 0.26

    # Long tracks under the row: the replica's left pair and the detector's lanes
    set pair [expr {-4 * $m1hx - 0.8}]
    foreach {net y x1 x2 jog ylocal} [list \
        s1r -4.7 [expr {$pair + 0.35}] 16.85 [expr {$pair + 0.6}] -0.3 \
        d1r -5.3 [expr {$pair - 0.85}] 15.65 [expr {$pair - 0.6}] 0.3 \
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
    # One diffusion between the plates of Cc, so that its gates reach them
    # directly, with 4 um fingers as p1-dummy g gr gr vdd-dummy. The drain of
    # M2's single finger can share no strip with M2r, so the dummy on that end
    # is tied to p1 and the two centroids lie 0.96 um apart. The drains go
    # down past the first row over the dummy strips.
    set tracks [dict create p1 [expr {$ym2 - 0.6}] vdd $ym2 p1r [expr {$ym2 + 0.6}] \
        g [expr {$ym2 + 3.4}] gr [expr {$ym2 + 4.0}]]
    mosgroup pfet_01v8_lvt 4 0.35 0 $ym2 {p1 p1 vdd p1r vdd vdd} {p1 g gr gr vdd} $tracks vdd 1 botc 0
    hwire metal2 -2.5 2.5 $ym2 0.26
    hwire metal2 -1.76 -0.8 [dict get $tracks p1] 0.26
    hwire metal2 0.16 1.2 [dict get $tracks p1r] 0.26
    hwire metal2 -5.15 -0.48 [dict get $tracks g] 0.26
    via 2 -4.9 [dict get $tracks g]
    hwire metal2 0.16 4.7 [dict get $tracks gr] 0.26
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

    # Gate jogs from the first row to the plates of Cc. The replica's left pair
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
    # Pairs of fingers sharing a drain, A B A A A B A, between vdd dummies.
    set tracks [dict create p3 [expr {$ym4 - 1.5}] vdd $ym4 p3r [expr {$ym4 + 1.5}] \
        d1 [expr {$ym4 + 3.9}] d1r [expr {$ym4 + 4.5}]]
    mosgroup pfet_01v8_lvt 5 0.35 0 $ym4 \
        {vdd vdd p3 vdd p3r vdd p3 vdd p3 vdd p3 vdd p3r vdd p3 vdd vdd} \
        {vdd d1 d1 d1r d1r d1 d1 d1 d1 d1 d1 d1r d1r d1 d1 vdd} $tracks vdd 1
    foreach net {p3 vdd p3r d1 d1r} {
        hwire metal2 -17.2 17.2 [dict get $tracks $net] 0.26
        meet $net [dict get $tracks $net]
    }

    # ISOLATED P-WELLS
    # M3, M5 and M6 have their bodies on their sources, so every group is a
    # pocket of p-well in one deep n-well, with an n-well grid between the
    # pockets. Each pair takes two rows: M3 B A B twice, M5 A B A twice and M6
    # A B over B A. Pockets hold 8, 10 or 5 fingers and a dummy at each end.
    set hy 6.05
    set big [expr {10 * 4.29 / 2.0 + 0.835}]
    set wide [expr {12 * 4.29 / 2.0 + 0.835}]
    set follower [expr {7 * 6.29 / 2.0 + 0.835}]
    set ym3 -35.2
    set rows {}
    foreach index {0 1 2 3 4 5} kind {m3 m3 m5 m5 m6 m6} {
        set y [expr {$ym3 - 15.1 * $index}]
        switch $kind {
            m3 {
                set step [expr {2 * $big + 3.0}]
                set pockets [list [expr {-$step}] $big r 0 $big "" $step $big r]
            }
            m5 {
                set step [expr {$big + $wide + 3.0}]
                set pockets [list [expr {-$step}] $wide "" 0 $big r $step $wide ""]
            }
            m6 {
                set step [expr {$follower + 1.5}]
                if {$index == 4} {
                    set pockets [list [expr {-$step}] $follower "" $step $follower r]
                } else {
                    set pockets [list [expr {-$step}] $follower r $step $follower ""]
                }
            }
        }
        lappend rows [list $kind $y $pockets]
    }
    set edge [expr {$big + $wide + 3.0 + $wide}]
    set top [expr {$ym3 + $hy + 3.0}]
    set bottom [expr {$ym3 - 15.1 * 5 - $hy - 3.0}]
    rect dnwell [expr {-$edge - 3.0}] $bottom [expr {$edge + 3.0}] $top
    rect nwell [expr {-$edge - 3.5}] [expr {$bottom - 0.5}] [expr {$edge + 3.5}] [expr {$top + 0.5}]
    foreach row $rows {
        lassign $row kind y pockets
        foreach {cx hx r} $pockets {
            box values [u [expr {$cx - $hx}]] [u [expr {$y - $hy}]] [u [expr {$cx + $hx}]] [u [expr {$y + $hy}]]
            erase nwell
        }
    }

    # n-well taps
    set ring [expr {$edge + 1.5}]
    set ylines [list [expr {$top - 1.5}]]
    foreach row $rows {
        lappend ylines [expr {[lindex $row 1] - $hy - 1.5}]
    }
    foreach y $ylines {
        ntap [expr {-$ring - 0.25}] [expr {$y - 0.25}] [expr {$ring + 0.25}] [expr {$y + 0.25}]
    }
    foreach x [list -$ring $ring] {
        ntap [expr {$x - 0.25}] [expr {[lindex $ylines end] - 0.25}] [expr {$x + 0.25}] [expr {[lindex $ylines 0] + 0.25}]
    }
    foreach row $rows {
        lassign $row kind y pockets
        set y1 [expr {$y - $hy - 1.75}]
        set y2 [expr {$y + $hy + 1.75}]
        foreach {cx hx r} [lrange $pockets 0 end-3] {
            set x [expr {$cx + $hx + 1.5}]
            ntap [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
        }
    }
    set ym6 [expr {$ym3 - 15.1 * 4}]
    rect metal1 -0.16 [expr {$ym6 - 0.16}] 0.16 [expr {$ym6 + 0.16}]
    rect viali -0.085 [expr {$ym6 - 0.085}] 0.085 [expr {$ym6 + 0.085}]

    # Pocket rows
    set vddys {}
    foreach row $rows {
        lassign $row kind y pockets
        switch $kind {
            m3 {
                # Level diodes M3, body and source on d1, gate on the drain
                set tracks [dict create d1 [expr {$y - 3.0}] p2 [expr {$y - 1.0}] d1r [expr {$y + 1.0}] \
                    p2r [expr {$y + 3.0}]]
                set gatetracks [dict create p2 [expr {$y + 6.4}] p2r [expr {$y + 7.0}]]
                foreach {cx hx r} $pockets {
                    set strips [concat d1$r [lrepeat 4 d1$r p2$r] d1$r d1$r]
                    set gates [concat d1$r [lrepeat 8 p2$r] d1$r]
                    mosgroup nfet_01v8_lvt 10 4 $cx $y $strips $gates $tracks d1$r 1 gatetracks $gatetracks
                }
                set tracks [dict merge $tracks [dict create p2g [expr {$y + 6.4}] p2rg [expr {$y + 7.0}]]]
                set span [expr {2 * $big + 3.0 + $big}]
            }
            m5 {
                # Second-stage NMOS M5, body and source on s4
                set tracks [dict create s4 [expr {$y - 3.0}] d2 [expr {$y - 1.0}] s4r [expr {$y + 1.0}] \
                    d2r [expr {$y + 3.0}] d1 [expr {$y + 6.4}] d1r [expr {$y + 7.0}]]
                foreach {cx hx r} $pockets {
                    set count [expr {$r eq "" ? 5 : 4}]
                    set strips [concat s4$r [lrepeat $count s4$r d2$r] s4$r s4$r]
                    set gates [concat s4$r [lrepeat [expr {2 * $count}] d1$r] s4$r]
                    mosgroup nfet_01v8_lvt 10 4 $cx $y $strips $gates $tracks s4$r 1
                }
                set span $edge
            }
            m6 {
                # Followers M6, body and source on fs
                set tracks [dict create fs [expr {$y - 3.0}] vdd $y fsr [expr {$y + 3.0}] \
                    d2 [expr {$y + 6.4}] d2r [expr {$y + 7.0}]]
                foreach {cx hx r} $pockets {
                    set strips [list fs$r fs$r vdd fs$r vdd fs$r vdd vdd]
                    set gates [concat fs$r [lrepeat 5 d2$r] vdd]
                    mosgroup nfet_01v8_lvt 10 6 $cx $y $strips $gates $tracks fs$r 1
                }
                lappend vddys $y
                set span [expr {2 * $follower + 1.5}]
            }
        }
        dict for {net ytrack} $tracks {
            hwire metal2 -$span $span $ytrack 0.26
            meet [string map {p2g p2 p2rg p2r} $net] $ytrack
        }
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
    foreach net {fs sk skr vss} {
        hwire metal2 [expr {-3 * $pitch7}] [expr {3 * $pitch7}] [dict get $tracks $net] 0.26
        meet $net [dict get $tracks $net]
    }
    set yntail [dict get $tracks ntail]
    hwire metal2 [expr {-2 * $pitch7}] [expr {2 * $pitch7}] $yntail 0.26

    # REPLICA BYPASS
    # M8r sits at the end of the sink row, its drain on the fsr track.
    set x8 [expr {3 * $pitch7 + 5.0}]
    set y8 [expr {$ym7 + 1.2}]
    set ystart [expr {$ym7 + 2.9}]
    set tracks [dict create fsr [expr {$y8 + 0.3}] rep_out [expr {$y8 - 0.3}] start $ystart vss $y8]
    mosgroup nfet_01v8_lvt 1 0.5 $x8 $y8 {fsr rep_out} {start} $tracks vss 0 ring none
    hwire metal2 [expr {-3 * $pitch7}] [expr {$x8 - 0.15}] [dict get $tracks fsr] 0.26
    meet fsr [dict get $tracks fsr]
    set xbypass [expr {$x8 + 2.3}]
    hwire metal2 [expr {$x8 + 0.25}] [expr {$xbypass + 0.25}] [dict get $tracks rep_out] 0.26
    via 2 $xbypass [dict get $tracks rep_out]
    vwire metal3 $xbypass [bus rep_out] [dict get $tracks rep_out] 0.5
    via 2 $xbypass [bus rep_out]
    reach rep_out $xbypass
    set xstart [expr {$x8 + 5.0}]
    hwire metal2 $x8 $xstart $ystart 0.26

    # COUPLING CAPACITORS AND GATE RESISTORS
    # The gate jogs reach the bottom plate from below, and the tap is the top
    # plate's met4 itself.
    set yvb [expr {$ycc + $half + 3.0}]
    foreach sign {-1 1} {
        set cx [expr {$sign * $ccx}]
        mim $ccside $cx $ycc
        vwire metal4 [expr {$cx - 0.73}] $ycc [expr {$ycc + $half + 0.9}] 2.0
        set length 17.35
        lassign [resistor 0.35 4 $length [expr {$sign * ($ccx + $half + 4.18)}] [expr {$ycc - $length / 2.0 - 2.91}]] \
            xa xb yhead
        set near [expr {$sign < 0 ? $xb : $xa}]
        set far [expr {$sign < 0 ? $xa : $xb}]
        # The plate's capm is off centre, so the via keeps its own distance on each side.
        set xplate [expr {$sign < 0 ? -$ccx - $half - 1.05 : $ccx + $half + 0.4}]
        via 1 $near $yhead
        hwire metal2 $near $xplate $yhead 0.3
        via 2 $xplate $yhead
        vwire metal1 $far [expr {$yhead - 0.3}] [expr {$yvb + 0.16}] 0.3
        via 1 $far $yvb
        set vbend $far
    }
    hwire metal2 -$vbend $vbend $yvb 0.3

    # The replica's top plate goes to vss past the end of the first row.
    set xvss [expr {$m1edge + 1.5}]
    set yrvss [expr {$ycc + $half + 1.0}]
    hwire metal4 [expr {$ccx - 0.73}] [expr {$xvss + 0.25}] $yrvss 0.6
    via 3 $xvss $yrvss
    vwire metal3 $xvss $vssy $yrvss 0.5
    via 2 $xvss $vssy

    # SOURCE CAPACITORS
    # C2 and C2r beside the first row. Their top plates reach the s1 lanes
    # below the plates, clear of the bottom plate's strip, and their bottom
    # plates reach the substrate tap's track.
    set c2side 45
    set yc2 9.0
    set ystrap [expr {$yc2 - $c2side / 2.0 - 1.2}]
    set vssx {}
    foreach sign {-1 1} {
        lassign [mim $c2side [expr {$sign * 72.0}] $yc2] xtop xbottom
        set xlane [expr {$sign * [dict get $lane s1]}]
        vwire metal4 $xtop $yc2 $ystrap 1.0
        hwire metal4 $xtop $xlane $ystrap 1.0
        via 3 $xlane $ystrap
        via 2 $xbottom $vssy
        lappend vssx $xbottom
    }
    hwire metal2 [expr {[lindex $vssx 0] - 0.25}] [expr {[lindex $vssx 1] + 0.25}] $vssy 0.26

    # RESISTOR BANKS
    # R2 with R2r and R2r2, and R3 in two halves with R3r and R3r2, are
    # mirrored about the axis. The other resistors follow outward, the
    # detector's to the left and the replica's to the right.
    set centre {
        R3r 1.41 8 108.4 p2r p1r
        R2r 1.41 4 108.25 vss s1r
        R3a 1.41 4 108.4 p1 r3mid
        R2 1.41 4 108.25 s1 vss
        R3b 1.41 4 108.4 r3mid p2
        R2r2 1.41 4 108.25 s1r vss
        R3r2 1.41 8 108.4 p1r p2r
    }
    set left {
        R4 3.525 6 117.4 d2 p3
        R5 3.525 8 83.975 s4 vss
        R6 1.41 2 57.6 sk vss
        R7 0.35 2 29.65 det_out fs
    }
    set right {
        R4r 1.41 6 117.4 p3r d2r
        R5r 1.41 8 83.975 vss s4r
        R6r 1.41 2 57.6 vss skr
        R7r 0.35 10 99.3 fsr rep_out
    }
    set gap 0.6
    set total [expr {-$gap}]
    foreach {name width n length a b} $centre {
        set total [expr {$total + [rwidth $width $n] + $gap}]
    }
    set placed {}
    set x [expr {-$total / 2.0}]
    foreach {name width n length a b} $centre {
        lappend placed $x $width $n $length $a $b
        set x [expr {$x + [rwidth $width $n] + $gap}]
    }
    foreach {name width n length a b} $right {
        lappend placed $x $width $n $length $a $b
        set x [expr {$x + [rwidth $width $n] + $gap}]
    }
    set xright [expr {$x - $gap}]
    set x [expr {-$total / 2.0 - $gap}]
    foreach {b a length n width name} [lreverse $left] {
        set x [expr {$x - [rwidth $width $n]}]
        lappend placed $x $width $n $length $a $b
        set x [expr {$x - $gap}]
    }
    set xleft [expr {$x + $gap}]
    foreach {x1 width n length a b} $placed {
        set hx [expr {[rwidth $width $n] / 2.0}]
        set cx [expr {$x1 + $hx}]
        lassign [resistor $width $n $length $cx $ybank] xa xb yhead
        foreach xend [list $xa $xb] net [list $a $b] {
            set y [bus $net]
            vwire metal1 $xend [expr {$yhead + 0.3}] [expr {$y + 0.16}] 0.3
            via 1 $xend $y
            reach $net $xend
        }
        foreach dx [list [expr {-$hx / 2.0}] 0 [expr {$hx / 2.0}]] {
            via 1 [expr {$cx + $dx}] [expr {$ybank + 0.265}]
        }
    }

    # Collecting and filter capacitors over the banks
    set ymim -163.5
    foreach {side cx topnet bottomnet} {
        12 -90 det_out vss
        7 -70 d1 vdd
        38 -38 vdd rep_out
        7 30 d1r vdd
        42 60 rep_out vss
    } {
        set cy [expr {$ymim - $side / 2.0}]
        lassign [mim $side $cx $cy] xtop xbottom
        foreach x [list $xtop $xbottom] net [list $topnet $bottomnet] width {1.0 0.48} {
            set y [bus $net]
            vwire metal4 $x $cy $y $width
            via 3 $x $y
            via 2 $x $y
            reach $net $x
        }
    }

    # vss rail under the banks, joined to the vss track at both ends
    set yrail [expr {$ybank - 1.0}]
    rect metal2 [expr {$xleft - 1.5}] [expr {$ybank - 1.3}] [expr {$xright + 1.5}] [expr {$ybank + 0.43}]
    hwire metal3 [expr {$xleft - 1.5}] [expr {$xright + 1.5}] $yrail 1.0
    for {set x [expr {$xleft + 2.0}]} {$x < $xright} {set x [expr {$x + 20.0}]} {
        via 2 $x $yrail
    }
    foreach x [list [expr {$xleft - 1.0}] [expr {$xright + 1.0}]] {
        vwire metal3 $x $yrail [bus vss] 0.5
        via 2 $x $yrail
        via 2 $x [bus vss]
        reach vss $x
    }

    # LANES
    dict for {net x} $lane {
        foreach sign {-1 1} r {"" r} {
            set ys [dict get $points $net$r]
            set y0 [bus $net$r]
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
        vwire metal3 $x [bus vss] [expr {$vssy + 0.23}] 0.6
        foreach y [concat [dict get $points vss] [bus vss]] {
            via 2 $x $y
        }
        reach vss $x
    }
    vwire metal3 0 [bus vdd] [expr {$ym2 + 0.23}] 0.6
    foreach y [concat $ym2 $ym4 $vddys [bus vdd]] {
        via 2 0 $y
    }
    reach vdd 0
    via 1 0 $ym6

    # BUS TRACKS
    dict for {net xs} $busx {
        hwire metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [bus $net] 0.3
    }

    paint_cuts

    # PORTS, in the schematic's order
    set index 0
    set outs [dict get $busx det_out]
    set reps [dict get $busx rep_out]
    foreach {name layer x y} [list \
        vdd metal3 0 [expr {$ym4 + 2.0}] \
        vss metal3 0 $yrail \
        tap metal4 [expr {-$ccx - 0.73}] [expr {$ycc + $half + 0.6}] \
        vb metal2 0 $yvb \
        ntail metal2 0 $yntail \
        start metal2 $xstart $ystart \
        det_out metal2 [tcl::mathfunc::min {*}$outs] [bus det_out] \
        rep_out metal2 [tcl::mathfunc::max {*}$reps] [bus rep_out]] {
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
