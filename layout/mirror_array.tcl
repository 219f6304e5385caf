# UNIT COUNTS AND SIZES, as in scripts/netlist_gen.py (um)
set comparators 15
set threshold_units 29         ;# threshold master, 1 uA units
set trim_base 100              ;# trim feed base, 0.25 uA units
set trim_bits 5
set copy_w 5;    set copy_l 4  ;# half of an NMOS copy, two halves per device
set bias_w 8;    set bias_l 2  ;# half of a PMOS bias leg
set unit_w 3;    set unit_l 2
set feed_w 1;    set feed_l 4
set switch_w 0.42; set switch_l 0.15
set cascode_l 0.5
set copy_cascode_w 10
set bias_cascode_w 8
set master_cascode_w $threshold_units
set leg_cascode_w 7            ;# plus 2k for leg k

# GRID
set track 160                  ;# channel track pitch, 5 nm units
set shielded_track 200         ;# room for a grounded metal2 line between two tracks
set spine_pitch 200
set gap 120
set apart 100                  ;# ring to ring: wells merge, taps and contacts stay apart
set wells_apart 360            ;# ring to ring in a row of unequal heights, clear of nwell.2a

proc rect {layer x0 y0 x1 y1} {
    box [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc centered {layer x y width height} {
    rect $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

# Via1 is given 0.085 um of metal along one axis as via.5a asks.
proc via1 {x y {along x}} {
    if {$along eq "x"} {set width 64; set height 52} else {set width 52; set height 64}
    centered metal1 $x $y $width $height
    centered metal2 $x $y $width $height
    centered via1 $x $y 52 52
}

proc via2 {x y} {
    centered metal2 $x $y 80 80
    centered metal3 $x $y 80 80
    centered via2 $x $y 56 56
}

# DEVICES FROM THE KIT'S GENERATOR
set devices [dict create]

proc device {kind w l} {
    global devices
    set key "$kind $w $l"
    if {![dict exists $devices $key]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${kind}_01v8 scratch w $w l $l m 1 nf 1 guard 1 \
            topc 0 botc 1 full_metal 1 viagb 100 viagt 100
        select cell scratch
        dict set devices $key [instance list celldef]
        delete
    }
    return [dict get $devices $key]
}

# Offsets of the generator's guard ring, contacts and gate contact, in 5 nm units.
# The diffusion sits above the cell centre by the room that the bottom gate contact takes.
proc shape {kind w l} {
    set lift [expr {$kind eq "pfet" ? 36 : 31}]
    dict create \
        hx [expr {round($l * 100) + 143}] \
        hy [expr {round($w * 100) + ($kind eq "pfet" ? 131 : 126)}] \
        strip [expr {round($l * 100) + 29}] \
        top [expr {round($w * 100) + $lift}] \
        gate [expr {-round($w * 100) + $lift - ($kind eq "pfet" ? 64 : 55)}]
}

# ROWS
# A unit is {w source drain gate}, or {w dummy}. Sources on the ring's own net are tied to
# the top of the ring in metal1, because metal on the ring's sides clashes at its corners.
# Every other source and drain rises in metal3 to its track in the channel above the row,
# and the tracks run right to one metal3 spine per net.
set stubs {}
set taps {}
set shields {}
set ports_below {}

proc row {ybase x0 kind l ring units {gates rail} {space 0} {shielded 0}} {
    global stubs taps shields ports_below track shielded_track gap apart
    if {$space == 0} {set space $apart}
    set first ""
    set tall 0
    set pending {}
    set x $x0

    foreach unit $units {
        set w [lindex $unit 0]
        set s [shape $kind $w $l]
        set hx [dict get $s hx]; set hy [dict get $s hy]
        set cx [expr {$x + $hx}]
        set cy [expr {$ybase + $hy}]
        set tall [expr {max($tall, 2 * $hy)}]
        getcell [device $kind $w $l] child 0 0 parent $cx $cy
        via1 $cx $ybase
        set gy [expr {$cy + [dict get $s gate]}]
        set top [expr {$cy + [dict get $s top]}]
        set strip [dict get $s strip]

        if {[lindex $unit 1] eq "dummy"} {
            foreach side {-1 1} {
                set xs [expr {$cx + $side * $strip}]
                rect metal1 [expr {$xs - 23}] [expr {$top - 40}] [expr {$xs + 23}] [expr {$cy + $hy}]
            }
            rect metal1 [expr {$cx - 30}] $gy [expr {$cx + 30}] $ybase
        } else {
            foreach side {-1 1} net [lrange $unit 1 2] {
                set xs [expr {$cx + $side * $strip}]
                if {$net eq $ring} {
                    rect metal1 [expr {$xs - 23}] [expr {$top - 40}] [expr {$xs + 23}] [expr {$cy + $hy}]
                    continue
                }
                set xv [expr {$cx + $side * max($strip, 110)}]
                set yv [expr {$top + 60}]
                via1 $xs [expr {$top - 32}] y
                rect metal2 [expr {$xs - 26}] [expr {$top - 32}] [expr {$xs + 26}] $yv
                rect metal2 $xs [expr {$yv - 26}] $xv [expr {$yv + 26}]
                via2 $xv $yv
                lappend pending [list $net $xv $yv]
            }
            via1 $cx $gy x
            if {$gates eq "rail"} {
                if {$first eq ""} {set first $cx}
            } else {
                via2 $cx $gy
                lappend ports_below [list [lindex $unit 3] $cx $gy]
            }
        }
        set x [expr {$cx + $hx + $space}]
    }

    # ring and gate rails
    lappend taps [list $ring $x0 $ybase 30]
    if {$first ne ""} {
        set net [lindex [lindex $units [lsearch -index 1 -not $units dummy]] 3]
        lappend taps [list $net $first $gy 32]
    }

    # channel
    set pitch [expr {$shielded ? $shielded_track : $track}]
    set nets {}
    foreach stub $pending {
        set net [lindex $stub 0]
        if {[lsearch $nets $net] < 0} {lappend nets $net}
    }
    set base [expr {$ybase + $tall + $gap}]
    foreach stub $pending {
        lassign $stub net xv yv
        set yt [expr {$base + [lsearch $nets $net] * $pitch}]
        rect metal3 [expr {$xv - 30}] $yv [expr {$xv + 30}] $yt
        via2 $xv $yt
        lappend stubs [list $net $xv $yt]
    }

    # A comparator input swings by most of a volt while its neighbours integrate, so the
    # tracks of the cascode rows get a line on the ring's net between each two.
    if {$shielded} {
        for {set i 1} {$i < [llength $nets]} {incr i} {
            set ys [expr {$base + $i * $pitch - $pitch / 2}]
            lappend taps [list $ring $x0 $ys 20]
            lappend shields [list $ring $ys]
        }
    }
    return [expr {$base + max([llength $nets] * $pitch, 2 * $gap) + $gap}]
}

# A row of dummies only
proc dummies {ybase x0 kind w l ring count} {
    global apart
    row $ybase $x0 $kind $l $ring [lrepeat $count [list $w dummy]]
    return [expr {$ybase + 2 * [dict get [shape $kind $w $l] hy] + $apart}]
}

# COMMON CENTROID
# Cells are paired through the grid's centre. Legs with an odd count put their spare unit
# in the pairs nearest the centre, smallest legs first, and the pairs left over are dealt out
# so that every leg spreads evenly over the grid.
proc centroid {rows cols legs} {
    set cells [expr {$rows * $cols}]
    set half [expr {$cells / 2}]
    set grid [lrepeat $cells dummy]
    set order {}
    for {set i 0} {$i < $half} {incr i} {
        set r [expr {$i / $cols}]; set c [expr {$i % $cols}]
        lappend order [list $i [expr {hypot($r - ($rows - 1) / 2.0, $c - ($cols - 1) / 2.0)}]]
    }
    set order [lmap item [lsort -real -index 1 $order] {lindex $item 0}]

    set spare [lmap leg [lsort -integer -index 1 $legs] {
        if {[lindex $leg 1] % 2} {lindex $leg 0} else continue
    }]
    foreach {a b} $spare {
        set i [lindex $order 0]
        set order [lrange $order 1 end]
        lset grid $i $a
        lset grid [expr {$cells - 1 - $i}] [expr {$b eq "" ? "dummy" : $b}]
    }

    set slots [lsort -integer $order]
    set total [llength $slots]
    set need [dict create dummy $total]
    foreach leg $legs {
        set pairs [expr {[lindex $leg 1] / 2}]
        dict set need [lindex $leg 0] $pairs
        dict incr need dummy [expr {-$pairs}]
    }
    set given [dict map {name n} $need {set n 0}]
    set t 0
    foreach i $slots {
        incr t
        set best ""; set most -1.0
        dict for {name n} $need {
            set lag [expr {$n * double($t) / $total - [dict get $given $name]}]
            if {$lag > $most + 1e-9} {set best $name; set most $lag}
        }
        dict incr given $best
        lset grid $i $best
        lset grid [expr {$cells - 1 - $i}] $best
    }

    set lines {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend lines [lrange $grid [expr {$r * $cols}] [expr {($r + 1) * $cols - 1}]]
    }
    return $lines
}

# A grid of rows with a dummy at each end and a dummy row above and below.
proc block {ybase kind w l ring gate drains pattern} {
    set cols [llength [lindex $pattern 0]]
    set y [dummies $ybase 0 $kind $w $l $ring [expr {$cols + 2}]]
    foreach line $pattern {
        set units [list [list $w dummy]]
        foreach leg $line {
            if {$leg eq "dummy"} {
                lappend units [list $w dummy]
            } else {
                lappend units [list $w $ring [dict get $drains $leg] $gate]
            }
        }
        lappend units [list $w dummy]
        set y [row $y 0 $kind $l $ring $units]
    }
    return [dummies $y 0 $kind $w $l $ring [expr {$cols + 2}]]
}

# DRAWING
load mirror_array
snap internal
tech unlock *

set y 0

# trim switches at the bottom edge, gates down to their pins
# A dummy stands between two switches, because their drain and source vias are closer
# than a metal3 space to the next switch's.
set units {}
for {set bit 0} {$bit < $trim_bits} {incr bit} {
    lappend units [list $switch_w fs$bit vbt trim$bit] [list $switch_w dummy]
}
set y [row $y 0 nfet $switch_l vss $units down]

# trim feed
set legs [list [list vbt $trim_base]]
set drains [dict create vbt vbt]
for {set bit 0} {$bit < $trim_bits} {incr bit} {
    lappend legs [list fs$bit [expr {1 << $bit}]]
    dict set drains fs$bit fs$bit
}
set y [block $y nfet $feed_w $feed_l vss iref $drains [centroid 6 22 $legs]]
set y [expr {$y + $gap}]

# NMOS master and copies, then their cascodes
set legs [list {dm 2}]
set drains [dict create dm dm]
for {set k 1} {$k <= $comparators} {incr k} {
    lappend legs [list c$k 2]
    dict set drains c$k c$k
}
set pattern [centroid 2 [expr {$comparators + 1}] $legs]
set y [block $y nfet $copy_w $copy_l vss gn $drains $pattern]
set units {}
foreach leg [lindex $pattern 0] {
    set out [expr {$leg eq "dm" ? "d" : "in[string range $leg 1 end]"}]
    lappend units [list $copy_cascode_w $leg $out vcn]
}
set y [row [expr {$y + $gap}] 0 nfet $cascode_l vss $units rail 0 1]
set y [expr {$y + 4 * $gap}]

# PMOS cascodes of the bias master, threshold master and legs
set units [list [list $bias_cascode_w bm ibm vcp] [list $master_cascode_w tm vbt vcp]]
for {set k 1} {$k <= $comparators} {incr k} {
    lappend units [list [expr {2 * $k + $leg_cascode_w}] p$k in$k vcp]
}
set y [row $y 0 pfet $cascode_l vdda $units rail $wells_apart 1]
set y [expr {$y + 4 * $gap}]

# PMOS bias master, standing-bias leg and bias-cancel legs
set legs [list {bm 2} {x 2}]
set drains [dict create bm bm x x]
for {set k 1} {$k <= $comparators} {incr k} {
    lappend legs [list p$k 2]
    dict set drains p$k p$k
}
set y [block $y pfet $bias_w $bias_l vdda ibm $drains [centroid 2 [expr {$comparators + 2}] $legs]]
set y [expr {$y + 4 * $gap}]

# threshold master and legs
set legs [list [list tm $threshold_units]]
set drains [dict create tm tm]
for {set k 1} {$k <= $comparators} {incr k} {
    lappend legs [list p$k [expr {2 * $k - 1}]]
    dict set drains p$k p$k
}
set y [block $y pfet $unit_w $unit_l vdda vbt $drains [centroid 8 32 $legs]]

# SPINES
# The comparator inputs get their own spines, two pitches apart, just right of the cascode
# rows that they join. Their tracks stay short and each input couples little to the next.
set spines {}
set inputs [lsearch -all -inline -glob -index 0 $stubs {in[0-9]*}]
set ys [lmap item $inputs {lindex $item 2}]
set low [tcl::mathfunc::min {*}$ys]
set high [tcl::mathfunc::max {*}$ys]
set near 0
foreach item $stubs {
    lassign $item net x y
    if {$y >= $low && $y <= $high} {set near [expr {max($near, $x)}]}
}
foreach item $inputs {
    set net [lindex $item 0]
    if {![dict exists $spines $net]} {
        dict set spines $net [expr {$near + 2 * $spine_pitch * ([dict size $spines] + 1)}]
    }
}

set right [expr {$near + 2 * $spine_pitch * [dict size $spines]}]
foreach item [concat $stubs $taps] {set right [expr {max($right, [lindex $item 1])}]}
set first [dict size $spines]
foreach item [concat $taps $stubs] {
    set net [lindex $item 0]
    if {![dict exists $spines $net]} {
        dict set spines $net [expr {$right + $spine_pitch * (2 + [dict size $spines] - $first)}]
    }
}
set reach [dict map {net x} $spines {list}]
foreach item [concat $stubs $taps] {
    lassign $item net x yt width
    set xs [dict get $spines $net]
    if {$width eq ""} {set width 30}
    rect metal2 $x [expr {$yt - $width}] $xs [expr {$yt + $width}]
    via2 $xs $yt
    dict lappend reach $net $yt
}
dict for {net ys} $reach {
    set xs [dict get $spines $net]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 80}]
    rect metal3 [expr {$xs - 40}] $low [expr {$xs + 40}] [expr {[tcl::mathfunc::max {*}$ys] + 80}]
    set spine_low($net) $low
}

# The input spines run side by side across both cascode rows, so a ground spine stands
# beside each, tied to the shield lines of the NMOS cascode row.
set floor [tcl::mathfunc::min {*}[lmap net [dict keys $spines] {
    expr {[string match {in[0-9]*} $net] ? $spine_low($net) : inf}}]]
set ceiling [tcl::mathfunc::max {*}[lmap item $inputs {expr {[lindex $item 2] + 80}}]]
foreach shield $shields {
    lassign $shield net ys
    if {$net eq "vss"} {set floor [expr {min($floor, $ys - 40)}]}
}
for {set i 0} {$i <= $first} {incr i} {
    set xs [expr {$near + 2 * $spine_pitch * $i + $spine_pitch}]
    rect metal3 [expr {$xs - 40}] $floor [expr {$xs + 40}] $ceiling
    foreach shield $shields {
        lassign $shield net ys
        if {$net eq "vss"} {via2 $xs $ys}
    }
}

# PINS
set pins [list vdda vss x d gn vcn vcp iref ibm]
for {set k 1} {$k <= $comparators} {incr k} {lappend pins in$k}
foreach net $pins {
    box [expr {[dict get $spines $net] - 40}] $spine_low($net) [expr {[dict get $spines $net] + 40}] [expr {$spine_low($net) + 80}]
    label $net c metal3
    port make
}
set bottom -400
foreach pin $ports_below {
    lassign $pin net x gy
    rect metal3 [expr {$x - 30}] $gy [expr {$x + 30}] $bottom
    box [expr {$x - 30}] $bottom [expr {$x + 30}] [expr {$bottom + 60}]
    label $net c metal3
    port make
}

# OUTPUT
select top cell
file mkdir build/layout
cd build/layout
writeall force mirror_array
gds write mirror_array.gds
quit -noprompt
