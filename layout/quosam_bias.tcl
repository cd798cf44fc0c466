if {[catch {

# SETUP
cellname create quosam_bias
load quosam_bias
units internal
snap internal
set top 122.0                     ;# upper edge of the resistor heads
set vss_y 123.0
set vdd_y 204.5
array set dev {}

# HELPERS
proc grid {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}

# Magic only prints a warning for an unknown layer, so the name is checked first.
proc rect {layer x1 y1 x2 y2} {
    if {[tech layers $layer] eq ""} {error "unknown layer $layer"}
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc box_at {x y size} {
    set half [expr {$size / 2.0}]
    box [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
}

proc mcon {x y} {box_at $x $y 0.17; sky130::mcon_draw}
proc via1 {x y} {box_at $x $y 0.26; sky130::via1_draw}
proc via2 {x y} {box_at $x $y 0.28; sky130::via2_draw}
proc via3 {x y} {box_at $x $y 0.32; sky130::via3_draw}
proc stack {x y} {via1 $x $y; via2 $x $y}
proc m4_to_m2 {x y} {
    via3 $x $y
    via2 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# The generators draw whatever they are given, out of range or misspelt, so every request goes
# through the kit's own check first and any value it would change stops the build.
proc device {name model x y args} {
    set generator sky130_fd_pr__$model
    set defaults [sky130::${generator}_defaults]
    set checked [sky130::${generator}_check [dict merge $defaults $args]]
    foreach {key value} $args {
        if {![dict exists $defaults $key]} {error "$generator has no parameter $key ($name)"}
        if {[dict get $checked $key] != $value} {
            error "$generator would draw $key [dict get $checked $key] instead of $value ($name)"
        }
    }
    set cell [magic::gencell_makecell sky130::$generator {*}$args]
    box 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select cell $name
    if {[box width] == 0} {error "the generator drew nothing for $name"}
    select clear
}

# MOS DEVICES
# Gate pads are used on the side facing the routing channel: top for NMOS, bottom for PMOS.
proc mos {name model x y w l nf} {
    global dev
    set type [string index $model 0]
    set ring [expr {$type eq "n" ? "viagb" : "viagt"}]
    device $name $model $x $y w $w l $l nf $nf guard 1 $ring 100
    set dev($name) [list $x $y $w $l $nf $type]
}

proc strip {name k} {
    lassign $::dev($name) x y w l nf
    grid [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# index lists
proc every {from to {step 2}} {
    set found {}
    for {set k $from} {$k <= $to} {incr k $step} {lappend found $k}
    return $found
}

proc finger {name f} {grid [expr {([strip $name $f] + [strip $name [expr {$f + 1}]]) / 2.0}]}

proc gate_y {name} {
    lassign $::dev($name) x y w l nf type
    grid [expr {$type eq "n" ? $y + $w / 2.0 + 0.275 : $y - $w / 2.0 - 0.32}]
}

proc end_y {name} {
    lassign $::dev($name) x y w l nf type
    grid [expr {$type eq "n" ? $y + $w / 2.0 : $y - $w / 2.0}]
}

proc guard_y {name} {
    lassign $::dev($name) x y w l nf type
    grid [expr {$type eq "n" ? $y - $w / 2.0 - 0.785 : $y + $w / 2.0 + 0.83}]
}

proc gate_bar {name f0 f1} {
    set gy [gate_y $name]
    rect m1 [expr {[strip $name $f0] + 0.165}] [expr {$gy - 0.115}] \
        [expr {[strip $name [expr {$f1 + 1}]] - 0.165}] [expr {$gy + 0.115}]
}

proc to_gate {name k} {
    set sx [strip $name $k]
    set gy [gate_y $name]
    rect m1 [expr {$sx - 0.115}] [end_y $name] [expr {$sx + 0.115}] $gy
    rect m1 [expr {$sx - 0.2}] [expr {$gy - 0.115}] [expr {$sx + 0.2}] [expr {$gy + 0.115}]
}

# A dummy finger has its gate pad tied to the outer strip next to it.
proc dummy_gate {name f k} {
    set gy [gate_y $name]
    to_gate $name $k
    set left [expr {min([strip $name $k] - 0.115, [strip $name $f] + 0.165)}]
    set right [expr {max([strip $name $k] + 0.115, [strip $name [expr {$f + 1}]] - 0.165)}]
    rect m1 $left [expr {$gy - 0.115}] $right [expr {$gy + 0.115}]
}

proc strap {name strips y} {
    foreach k $strips {via1 [strip $name $k] $y}
    hwire m2 $y [strip $name [lindex $strips 0]] [strip $name [lindex $strips end]]
}

# RESISTOR CHAINS
# Segments hang from one top edge, so every chain of an even count ends at the top.
# Chains strapped on m2 use the upper via row of a head and chains on m3 the lower one.
proc chain {name model l xs layer} {
    global top
    set half [expr {$l / 2.0 + 2.08}]
    set bottom [expr {$top - 2.0 * $half}]
    if {$layer eq "m2"} {
        set upper [expr {$top - 0.6}]
        set lower [expr {$bottom + 1.6}]
    } else {
        set upper [expr {$top - 1.7}]
        set lower [expr {$bottom + 0.55}]
    }
    set i 0
    foreach x $xs {
        device ${name}_$i res_high_po_$model $x [expr {$top - $half}] l $l nx 1 guard 0
        incr i
    }
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set y [expr {$i % 2 == 0 ? $lower : $upper}]
        set x0 [lindex $xs $i]
        set x1 [lindex $xs [expr {$i + 1}]]
        foreach x [list $x0 $x1] {
            via1 $x $y
            if {$layer eq "m3"} {via2 $x $y}
        }
        hwire $layer $y $x0 $x1 [expr {$layer eq "m2" ? 0.3 : 0.4}]
    }
    foreach x [list [lindex $xs 0] [lindex $xs end]] {
        via1 $x $upper
        if {$layer eq "m3"} {via2 $x $upper}
    }
    return [list $upper $lower]
}

proc wide_column {i} {grid [expr {5.0 + 1.89 * $i}]}
proc wide_columns {from to {step 1}} {
    set xs {}
    for {set i $from} {$i <= $to} {incr i $step} {lappend xs [wide_column $i]}
    return $xs
}
proc narrow_column {j} {grid [expr {83.0 + 1.2 * $j}]}
proc narrow_columns {from to} {
    set xs {}
    for {set j $from} {$j <= $to} {incr j} {lappend xs [narrow_column $j]}
    return $xs
}

# RESISTOR ARRAY
lassign [chain r1 1p41 108.4 [wide_columns 0 7] m2] r1_upper
lassign [chain r2 1p41 112.08 [wide_columns 10 32 2] m2] r2_upper
lassign [chain r3 1p41 112.08 [wide_columns 11 33 2] m3] r3_upper
lassign [chain r4 1p41 108.25 [wide_columns 36 39] m2] r4_upper
lassign [chain r5 0p35 83.0 [narrow_columns 0 5] m2] r5_upper
lassign [chain r6 0p35 86.33 [narrow_columns 7 12] m2] r6_upper
lassign [chain r7 0p35 39.95 [narrow_columns 14 15] m2] r7_upper
lassign [chain r10 0p35 107.5 [narrow_columns 17 36] m2] r10_upper

# dummies beside R2 and R3
foreach i {9 34} {
    set x [wide_column $i]
    set half [expr {112.08 / 2.0 + 2.08}]
    device dummy_$i res_high_po_1p41 $x [expr {$top - $half}] l 112.08 nx 1 guard 0
    set low [expr {$top - 2.0 * $half + 1.6}]
    via1 $x $low
    via1 $x $r2_upper
    via1 $x $vss_y
    vwire m2 $x $low $vss_y 0.3
}

# LEVEL BRANCH POCKETS
# One deep n-well holds three p-wells, for the bodies y (M2), s4 (M3) and s4m (M4).
box 4um 136um 102um 178um
sky130::deep_nwell_draw
rect nwell 52 136 54 153
rect nwell 4 151 102 153

# M2 spans both lower pockets, centred on the axis between M3 and M4. The n-well is filled in
# up to 0.87 um from its guard ring, because a larger pocket would hang more junction on y.
set m2_x 53.0
set m2_y 160.0
set reach [expr {9 * 4.29 + 1.65}]
rect nwell 4 153 [expr {$m2_x - $reach}] 178
rect nwell [expr {$m2_x + $reach}] 153 102 178
rect nwell 4 [expr {$m2_y + 7.0}] 102 178

# Each row has one dummy finger at either end, gate tied to the outer source strip.
mos m3 nfet_01v8_lvt 28.9 144 10 4 10
mos m4 nfet_01v8_lvt 77.1 144 10 4 10
mos m2 nfet_01v8_lvt $m2_x $m2_y 10 4 18
set source_y(m3) 141.5
set source_y(m4) 141.5
set source_y(m2) [expr {$m2_y - 3.0}]
foreach name {m2 m3 m4} {
    set nf [lindex $dev($name) 4]
    gate_bar $name 1 [expr {$nf - 2}]
    dummy_gate $name 0 0
    dummy_gate $name [expr {$nf - 1}] $nf
}

# diodes M2 and M3
foreach name {m2 m3} {
    foreach k [every 2 [expr {[lindex $dev($name) 4] - 2}]] {to_gate $name $k}
}

# sources and bodies tied
foreach {name k} {m3 0 m4 10 m2 0} {
    set nf [lindex $dev($name) 4]
    strap $name [list 0 {*}[every 1 [expr {$nf - 1}]] $nf] $source_y($name)
    set x [strip $name $k]
    via1 $x [guard_y $name]
    vwire m2 $x [guard_y $name] $source_y($name) 0.3
}

# M4 drain
strap m4 {2 4 6 8} 146.5

# TAIL AND START-UP NMOS
mos m7 nfet_01v8 122 168 4 0.5 28
mos m13 nfet_01v8 145 166 12 12 1
mos m8 nfet_01v8 112 147 4 1 1
mos m9 nfet_01v8 117 147 4 1 1
mos m10 nfet_01v8 122 147 4 1 1
mos m15 nfet_01v8_lvt 128 147 1 1 1
mos m16 nfet_01v8 132.5 147 2 0.5 1
mos m27 nfet_01v8 136.5 147 1 0.5 1
mos m18 nfet_01v8_lvt 140 147 1 1 1
mos m19 nfet_01v8 146 147 2 0.5 1
mos m22 nfet_01v8 151 147 1 0.5 1
mos m23 nfet_01v8 155 147 1 0.5 1
mos m25 nfet_01v8 161.5 147 0.42 4 1
foreach name {m7 m13 m8 m9 m10 m15 m16 m27 m18 m19 m22 m23 m25} {
    gate_bar $name 0 [expr {[lindex $dev($name) 4] - 1}]
}
for {set k 1} {$k < 28} {incr k 2} {to_gate m7 $k}
set evens {}
for {set k 0} {$k <= 28} {incr k 2} {lappend evens $k}
strap m7 $evens 166.5
foreach name {m13 m8 m9} {to_gate $name 1}

# MIRRORS AND START-UP PMOS
# M5/M6 share one row as D A B D, and M11/M12 another as D B A A B D with A for M11.
# Each row shares one source strip between its devices, so the end dummies sit on the drains
# next to them (pd and vbd, ntail). M12 takes the ends because ntail is heavily loaded and pb is not.
mos m1 pfet_01v8_lvt 6 200 4 0.35 1
mos m56 pfet_01v8_lvt 40 197 8 4 4
mos m1112 pfet_01v8_lvt 80 199 4 2 6
mos m14 pfet_01v8 108.5 200 0.42 20 1
mos m17 pfet_01v8 132.355 200 0.42 20 1
mos m26 pfet_01v8_lvt 147.5 200 0.42 4 1
mos m20 pfet_01v8 153.5 200 0.42 1 1
mos m21 pfet_01v8 157.5 200 0.42 1 1
mos m24 pfet_01v8 163.5 200 0.42 4 1
# The start PMOS sit closer than the n-well spacing, so one well covers them.
rect nwell 143.0 198.695 166.48 201.305
foreach {name diodes drains sources} {m56 1 {3 4} 2 m1112 3 {0 1 5 6} {2 4}} {
    set nf [lindex $dev($name) 4]
    gate_bar $name 1 [expr {$nf - 2}]
    dummy_gate $name 0 0
    dummy_gate $name [expr {$nf - 1}] $nf
    foreach k $diodes {to_gate $name $k}
    strap $name $drains [expr {[end_y $name] + 0.8}]
    foreach k $sources {
        via1 [strip $name $k] 200.3
        via1 [strip $name $k] [guard_y $name]
        vwire m2 [strip $name $k] 200.3 [guard_y $name] 0.3
    }
}
foreach name {m1 m14 m17 m26 m20 m21 m24} {gate_bar $name 0 0}
# The unused upper gate pad of the short M1 is below the minimum m1 area on its own.
rect m1 5.78 202.205 6.22 202.435
foreach name {m1 m14 m17 m26 m24} {
    set x [strip $name 0]
    set y [expr {$name eq "m1" ? 201.4 : 200.0}]
    via1 $x $y
    via1 $x [guard_y $name]
    vwire m2 $x $y [guard_y $name] 0.3
}

# FILTER CAPACITORS
# C1 is wider than the generator's dialog allows, so its limits are raised for this cell.
# It lies over the narrow resistors and R10, with its bottom plate on vss between them and vb.
device c1 cap_mim_m3_1 118.5 82 w 70 l 70 wmax 70 lmax 70
device c2 cap_mim_m3_1 165.5 100 w 16 l 16
device c3 cap_mim_m3_1 165.5 74 w 16 l 16

# SUPPLY RAILS
hwire m1 $vss_y 3 173.5 0.5
hwire m1 $vdd_y 3 167 1.0
foreach name {m1 m56 m1112 m14 m17 m26 m20 m21 m24} {
    set x [strip $name 0]
    rect m1 [expr {$x - 0.3}] [guard_y $name] [expr {$x + 0.3}] $vdd_y
}

# VSS
foreach x [list [wide_column 32] [wide_column 36] [narrow_column 7] [narrow_column 14]] {
    vwire m2 $x $r2_upper $vss_y 0.3
    via1 $x $vss_y
}
set x [wide_column 11]
vwire m3 $x $r3_upper $vss_y
stack $x $vss_y

# capacitor bottom plates
vwire m3 150 116 $vss_y
stack 150 $vss_y
vwire m3 173 107 $vss_y
stack 173 $vss_y
vwire m3 173 81 93

set bus_y 143.3
vwire m3 106 $vss_y 181
stack 106 $vss_y
via2 106 $bus_y
hwire m2 $bus_y 106 163.645
foreach {name x} {m8 111 m9 118 m10 123 m15 128.9 m16 133.1 m27 137.1 m18 141 m19 146.6} {
    via1 $x [guard_y $name]
    vwire m2 $x $bus_y [guard_y $name] 0.3
}
foreach {name y} {m9 145.5 m15 146.9 m18 146.9} {
    set x [strip $name 0]
    via1 $x $y
    vwire m2 $x $bus_y $y 0.3
}
foreach {name k} {m22 0 m23 1 m25 0} {
    set x [strip $name $k]
    via1 $x [guard_y $name]
    via1 $x 146.9
    vwire m2 $x $bus_y 146.9 0.3
}
via2 106 [guard_y m7]
hwire m2 [guard_y m7] 106 112.5
via1 112.5 [guard_y m7]
via2 106 [guard_y m13]
hwire m2 [guard_y m13] 106 139.5
via1 139.5 [guard_y m13]

set vss_track 181
via2 106 $vss_track
hwire m2 $vss_track 105 124
foreach name {m14 m17} x {105 124} {
    stack $x [gate_y $name]
    vwire m3 $x [gate_y $name] $vss_track
    via2 $x $vss_track
}

# VDD
mcon 64.5 178.03
stack 64.5 178.03
vwire m3 64.5 178.03 $vdd_y
stack 64.5 $vdd_y
vwire m3 [narrow_column 5] $r5_upper $vdd_y
via2 [narrow_column 5] $r5_upper
stack [narrow_column 5] $vdd_y
foreach {name y} {m16 147.5 m19 147.0} {
    set x [strip $name 1]
    stack $x $y
    vwire m3 $x $y $vdd_y
    stack $x $vdd_y
}

# P1 AND P2
set x [wide_column 0]
via2 $x $r1_upper
vwire m3 $x $r1_upper 200.5
via2 $x 200.5
hwire m2 200.5 $x [strip m1 1]
via1 [strip m1 1] 200.5
# The riser lands beside the dummy gate of M2 and reaches the gate bar on m2.
set x [wide_column 7]
via2 $x $r1_upper
vwire m3 $x $r1_upper [gate_y m2]
via2 $x [gate_y m2]
hwire m2 [gate_y m2] $x [finger m2 1]
via1 [finger m2 1] [gate_y m2]

# Y, S4 AND S4M
set x [wide_column 10]
via2 $x $r2_upper
vwire m3 $x $r2_upper [guard_y m3]
stack $x [guard_y m3]
set x [wide_column 33]
vwire m3 $x $r3_upper [guard_y m4]
stack $x [guard_y m4]
set x [finger m3 6]
stack $x [gate_y m3]
hwire m2 [gate_y m3] $x [finger m4 1]
via1 [finger m4 1] [gate_y m4]
vwire m3 $x [gate_y m3] $source_y(m2)
via2 $x $source_y(m2)

# CHANNEL TRACKS
set track(s1) 125.0
set track(na) 126.5
set track(nb) 128.0
set track(nt) 129.5
set track(run) 178.0
set track(nst) 182.0
set track(nsb) 183.0
set track(ntail) 184.0
set track(pb) 185.0
set track(pd) 186.0
set track(vbd) 187.0

# terminal to track
proc feed {x0 y0 net x1} {
    set y $::track($net)
    via2 $x0 $y0
    vwire m3 $x0 $y0 $y
    via2 $x0 $y
    hwire m2 $y $x0 $x1
    via2 $x1 $y
}

# pin to track
proc to_track {net x y} {
    vwire m3 $x $y $::track($net)
    via2 $x $::track($net)
}

# S1
feed [wide_column 39] $r4_upper s1 113.9
vwire m3 113.9 $track(s1) 166.5
via2 113.9 166.5

# NA, NM AND NB
set x [finger m8 0]
feed [narrow_column 0] $r5_upper na $x
vwire m3 $x $track(na) [gate_y m8]
stack $x [gate_y m8]
hwire m2 [gate_y m8] $x [finger m10 0]
via1 [finger m10 0] [gate_y m10]
via1 [strip m8 0] 146.7
via1 [strip m9 1] 146.7
hwire m2 146.7 [strip m8 0] [strip m9 1]
feed [narrow_column 12] $r6_upper nb [strip m10 0]
vwire m3 [strip m10 0] $track(nb) 146
stack [strip m10 0] 146

# NT
feed [narrow_column 15] $r7_upper nt [strip m13 0]
vwire m3 [strip m13 0] $track(nt) 164
stack [strip m13 0] 164

# PB
stack [strip m10 1] 148
to_track pb [strip m10 1] 148
set x [finger m1112 3]
stack $x [gate_y m1112]
to_track pb $x [gate_y m1112]
stack [finger m26 0] [gate_y m26]
to_track pb [finger m26 0] [gate_y m26]
hwire m2 $track(pb) $x [finger m26 0]

# PD
set x [finger m4 6]
via2 $x 146.5
to_track pd $x 146.5
stack [finger m56 1] [gate_y m56]
to_track pd [finger m56 1] [gate_y m56]
hwire m2 $track(pd) [finger m56 1] $x

# VBD
# The tap on the gate bar of M7 keeps the via clear of the drain pads beside it.
set x [expr {[strip m7 23] + 0.47}]
stack $x [gate_y m7]
to_track vbd $x [gate_y m7]
set x [narrow_column 17]
via2 $x $r10_upper
to_track vbd $x $r10_upper
stack [strip m27 1] 147.1
to_track vbd [strip m27 1] 147.1
stack [finger m1 0] [gate_y m1]
to_track vbd [finger m1 0] [gate_y m1]
set y [expr {[end_y m56] + 0.8}]
via2 [strip m56 3] $y
to_track vbd [strip m56 3] $y
hwire m2 $track(vbd) [finger m1 0] [strip m27 1]

# VB
# vb stays below the row, from R10 and C1 up one m4 riser to M16 and M27, clear of the start nets.
set vb_x 134.5
set vb_y 146.8
set x [narrow_column 36]
m4_to_m2 $x $r10_upper
hwire m4 $r10_upper $x $vb_x 0.4
rect m4 [expr {$vb_x - 0.2}] 116 [expr {$vb_x + 0.2}] $vb_y
m4_to_m2 $vb_x $vb_y
via1 [strip m16 0] $vb_y
via1 [strip m27 0] $vb_y
hwire m2 $vb_y [strip m16 0] [strip m27 0]
via1 [finger m15 0] [gate_y m15]
vwire m2 [strip m16 0] $vb_y [gate_y m15] 0.3
hwire m2 [gate_y m15] [finger m15 0] [strip m16 0]

# NTAIL
set x [finger m18 0]
stack $x [gate_y m18]
to_track ntail $x [gate_y m18]
stack $x [gate_y m13]
stack [strip m19 0] 147.0
to_track ntail [strip m19 0] 147.0
set y [expr {[end_y m1112] + 0.8}]
via2 [strip m1112 1] $y
to_track ntail [strip m1112 1] $y
rect m4 167.8 99 168.2 $track(ntail)
m4_to_m2 168 $track(ntail)
hwire m2 $track(ntail) [strip m1112 1] 168

# NSB
set x [strip m15 1]
stack $x 146.8
to_track nsb $x 146.8
via1 [finger m16 0] [gate_y m16]
hwire m2 148.4 $x [finger m16 0]
via2 $x 148.4
stack [strip m14 1] 200
to_track nsb [strip m14 1] 200
stack [finger m22 0] [gate_y m22]
to_track nsb [finger m22 0] [gate_y m22]
stack [finger m20 0] [gate_y m20]
to_track nsb [finger m20 0] [gate_y m20]
hwire m2 $track(nsb) [strip m14 1] [finger m20 0]

# NST
# The drain of M18 leaves its strip on m2, because the strip cannot pass the gate pads beside it.
set stub 142.5
via1 [strip m18 1] 147.0
hwire m2 147.0 [strip m18 1] $stub
via1 [finger m19 0] [gate_y m19]
hwire m2 [gate_y m19] $stub [finger m19 0]
via2 $stub 147.0
via2 $stub [gate_y m19]
vwire m3 $stub 147.0 200
stack $stub 200
via2 $stub $track(nst)
# M21 and M23 share one riser, reached on m2 from the gate of M21.
set x [finger m23 0]
stack $x [gate_y m23]
vwire m3 $x [gate_y m23] [gate_y m21]
via2 $x [gate_y m21]
via1 [finger m21 0] [gate_y m21]
hwire m2 [gate_y m21] $x [finger m21 0]
via2 $x $track(nst)
hwire m2 $track(nst) $stub $x

# NC AND NR
hwire m1 200 [strip m26 1] [strip m20 0] 0.23
hwire m1 200 [strip m20 1] [strip m21 0] 0.23

# RUN
set run_x 153
via1 [strip m22 1] 146.7
via1 [strip m23 0] 146.7
hwire m2 146.7 [strip m22 1] [strip m23 0]
m4_to_m2 $run_x 146.7
to_track run $run_x 146.7
rect m4 155.5 74 158 74.4
rect m4 155.5 74 155.9 120.2
rect m4 [expr {$run_x - 0.2}] 119.8 155.9 120.2
rect m4 [expr {$run_x - 0.2}] 119.8 [expr {$run_x + 0.2}] 146.7
set x 160.5
stack $x [gate_y m25]
to_track run $x [gate_y m25]
stack [strip m21 1] 200
to_track run [strip m21 1] 200
stack [finger m24 0] [gate_y m24]
to_track run [finger m24 0] [gate_y m24]
hwire m2 $track(run) $run_x [finger m24 0]

# START
set start_y 151.0
via1 [finger m27 0] [gate_y m27]
vwire m2 [finger m27 0] [gate_y m27] $start_y 0.3
via1 [strip m25 1] 147.0
vwire m2 [strip m25 1] 147.0 $start_y 0.3
set x [strip m24 1]
stack $x 200
vwire m3 $x $start_y 200
via2 $x $start_y
hwire m2 $start_y [finger m27 0] $x

# PORTS
foreach {name layer x y index} [list vdd m1 4 $vdd_y 1 vss m1 4 $vss_y 2 vb m2 133.5 $vb_y 3 \
        ntail m2 82 $track(ntail) 4 start m2 158 $start_y 5] {
    box_at $x $y 0.1
    label $name c $layer
    port make $index
}

# OUTPUT
file mkdir build/layout
gds write build/layout/quosam_bias.gds

} message]} {
    puts stderr "quosam_bias layout failed: $message"
    exit 1
}
quit -noprompt
