# slab_opamp layout, sized from xschem/opamp_sizes.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root xschem opamp_sizes.tcl]
set out [file join $root build layout]
file mkdir $out

# tallest strip, wider devices are folded
set row_height 50.0

# tallest source copy, each side takes an even number of copies for its ABBA turns
set source_height 35.0

# strip rules (um)
set contact_width 0.29
set spacer 0.25
set bar_gap 0.2
set bar_height 0.45
set endcap 0.13
set track_pitch 0.7
set group_gap 2.0

# supply rails
set bus_width 2.0
set supply_width 3.0

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

# We draw every device as a vertical strip, in four rows (NMOS, cascodes with Cc, PMOS,
# RD resistors) with a routing channel under and over each. A terminal drops on metal1
# to its net's metal2 track in the channel, and metal3 spines join the channels.
# A block is a dict of rects {layer x1 y1 x2 y2} and terminals {net x y dir layer ?channel?},
# where the terminal's stub leaves (x, y) going dir (up or down) on layer (m1 or m3).
# Rects on mark:* layers are not painted and only carry positions.
proc block {{rects {}} {terms {}}} {
    return [dict create rects $rects terms $terms]
}

proc bbox {blk} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r [dict get $blk rects] {
        lassign $r layer a b c d
        if {[string match mark* $layer]} continue
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc shift {blk dx dy} {
    set rects {}
    foreach r [dict get $blk rects] {
        lassign $r layer a b c d
        lappend rects [list $layer [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
    }
    set terms {}
    foreach t [dict get $blk terms] {
        lassign $t net x y dir
        lappend terms [list $net [expr {$x + $dx}] [expr {$y + $dy}] $dir {*}[lrange $t 4 end]]
    }
    return [block $rects $terms]
}

# mirror about y = 0
proc flip {blk} {
    set rects {}
    foreach r [dict get $blk rects] {
        lassign $r layer a b c d
        lappend rects [list $layer $a [expr {-$d}] $c [expr {-$b}]]
    }
    set terms {}
    foreach t [dict get $blk terms] {
        lassign $t net x y dir
        lappend terms [list $net $x [expr {-$y}] [expr {$dir eq "up" ? "down" : "up"}] {*}[lrange $t 4 end]]
    }
    return [block $rects $terms]
}

proc merge {args} {
    set rects {}; set terms {}
    foreach blk $args {
        lappend rects {*}[dict get $blk rects]
        lappend terms {*}[dict get $blk terms]
    }
    return [block $rects $terms]
}

# Give the terminals facing dir, not yet given one, the channel name
proc tag {blk dir name} {
    set terms {}
    foreach t [dict get $blk terms] {
        if {[llength $t] == 5 && [lindex $t 3] eq $dir} {
            lappend t $name
        }
        lappend terms $t
    }
    return [block [dict get $blk rects] $terms]
}

proc tagged {blk name} {
    set terms {}
    foreach t [dict get $blk terms] {
        if {[lindex $t 5] eq $name} {
            lappend terms $t
        }
    }
    return $terms
}

# A named mark at the centre of the block's box
proc marked {blk name} {
    lassign [bbox $blk] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    return [merge $blk [block [list [list mark:$name $x $y $x $y]]]]
}

proc mark {blk name} {
    foreach r [dict get $blk rects] {
        if {[lindex $r 0] eq "mark:$name"} {
            return [lrange $r 1 end]
        }
    }
    error "no mark $name"
}

# Blocks left to right with gap between their boxes, tops (align top) or bottoms level
proc hrow {gap align blocks} {
    set x 0
    set result [block]
    foreach blk $blocks {
        lassign [bbox $blk] x1 y1 x2 y2
        set dy [expr {$align eq "top" ? -$y2 : -$y1}]
        set result [merge $result [shift $blk [expr {$x - $x1}] $dy]]
        set x [expr {$x + $x2 - $x1 + $gap}]
    }
    return $result
}

# MOS strip from a token list: {c NET} contact, {g NET} gate, {s} uncontacted gap.
# Diffusion spans y 0..w, the gate bars sit above it and S/D terminals leave downwards.
proc strip {kind w l tokens} {
    global contact_width spacer bar_gap bar_height endcap
    switch $kind {
        n    { set diff ndiff; set cont ndiffc; set fet nfet }
        lvt  { set diff ndiff; set cont ndiffc; set fet nfetlvt }
        p    { set diff pdiff; set cont pdiffc; set fet pfet }
        plvt { set diff pdiff; set cont pdiffc; set fet pfetlvt }
    }
    set rects {}; set terms {}; set gates {}
    set x 0
    foreach token $tokens {
        lassign $token type net
        switch $type {
            c {
                set a [expr {$x + 0.06}]; set b [expr {$x + 0.23}]
                lappend rects [list $cont $a 0.06 $b [expr {$w - 0.06}]]
                lappend rects [list li $a -0.02 $b [expr {$w + 0.02}]]
                lappend rects [list viali $a 0.06 $b [expr {$w - 0.06}]]
                lappend rects [list m1 [expr {$x + 0.03}] 0 [expr {$x + 0.26}] $w]
                lappend terms [list $net [expr {$x + 0.145}] 0 down m1]
                set x [expr {$x + $contact_width}]
            }
            g {
                lappend rects [list $fet $x 0 [expr {$x + $l}] $w]
                lappend rects [list poly $x -$endcap [expr {$x + $l}] 0]
                lappend rects [list poly $x $w [expr {$x + $l}] [expr {$w + $bar_gap}]]
                lappend gates [list $net $x [expr {$x + $l}]]
                set x [expr {$x + $l}]
            }
            s { set x [expr {$x + $spacer}] }
        }
    }
    set rects [linsert $rects 0 [list $diff 0 0 $x $w]]

    # one bar for each run of gates on the same net
    set runs {}
    foreach gate $gates {
        lassign $gate net a b
        if {[llength $runs] && [lindex $runs end 0] eq $net} {
            lset runs end 2 $b
        } else {
            lappend runs $gate
        }
    }
    set y1 [expr {$w + $bar_gap}]
    set y2 [expr {$y1 + $bar_height}]
    foreach run $runs {
        lassign $run net a b
        lappend rects [list poly $a $y1 $b $y2]
        set c1 [expr {$y1 + 0.08}]; set c2 [expr {$c1 + 0.17}]
        lappend rects [list pc [expr {$a + 0.05}] $c1 [expr {$b - 0.05}] $c2]
        lappend rects [list li [expr {$a - 0.03}] $c1 [expr {$b + 0.03}] $c2]
        lappend rects [list viali [expr {$a + 0.05}] $c1 [expr {$b - 0.05}] $c2]
        lappend rects [list m1 [expr {$a - 0.01}] [expr {$c1 - 0.03}] [expr {$b + 0.01}] [expr {$c2 + 0.03}]]
        lappend terms [list $net [expr {($a + $b) / 2.0}] [expr {$c2 + 0.03}] up m1]
    }
    return [block $rects $terms]
}

# Tokens of a series stack along nets (top ... bottom), folded into fold copies that
# alternate in direction and share their end contacts. Inner nodes of a folded stack
# are contacted, so that the copies can be joined on tracks.
proc stack_tokens {gate nets fold {inner 0}} {
    set tokens {}
    for {set copy 0} {$copy < $fold} {incr copy} {
        set order [expr {$copy % 2 ? [lreverse $nets] : $nets}]
        set last [expr {[llength $order] - 1}]
        for {set i 0} {$i <= $last} {incr i} {
            set net [lindex $order $i]
            if {$i == 0 || $i == $last || $fold > 1 || $inner} {
                if {!($copy > 0 && $i == 0)} {
                    lappend tokens [list c $net]
                }
            } else {
                lappend tokens s
            }
            if {$i < $last} {
                lappend tokens [list g $gate]
            }
        }
    }
    return $tokens
}

# Nets of a stack, inner ones named after the instance prefix (mbd_1 ...)
proc chain_nets {prefix count top bottom} {
    set nets [list $top]
    for {set i 1} {$i < $count} {incr i} {
        lappend nets [string tolower $prefix]_$i
    }
    lappend nets $bottom
    return $nets
}

proc folds {w} {
    global row_height
    return [expr {int(ceil($w / $row_height - 1e-9))}]
}

proc stack {kind w l gate nets {fold ""}} {
    if {$fold eq ""} { set fold [folds $w] }
    return [strip $kind [grid [expr {double($w) / $fold}]] $l [stack_tokens $gate $nets $fold]]
}

# Off device at a row end with every node on net
proc dummy {kind w l net gates} {
    set tokens [list [list c $net]]
    for {set i 0} {$i < $gates} {incr i} {
        lappend tokens [list g $net] [list c $net]
    }
    return [strip $kind [grid $w] $l $tokens]
}

# res_high_po with a contact head at each end. Magic reports l as the drawn body plus
# 0.16, so we draw the body that much shorter. A vertical one has its terminals leave
# its ends, a horizontal one has both leave downwards.
set head 2.16
proc resistor {w l top bottom} {
    global head
    set body [expr {$l - 0.16}]
    set rects [list [list ppolyres 0 0 $w $body]]
    foreach {y1 y2} [list -$head 0 $body [expr {$body + $head}]] {
        lappend rects [list xpc 0 $y1 $w $y2]
        lappend rects [list viali 0.08 [expr {$y1 + 0.085}] [expr {$w - 0.08}] [expr {$y2 - 0.085}]]
        lappend rects [list m1 0.05 [expr {$y1 + 0.025}] [expr {$w - 0.05}] [expr {$y2 - 0.025}]]
    }
    set terms [list [list $bottom [expr {$w / 2.0}] [expr {0.025 - $head}] down m1] \
        [list $top [expr {$w / 2.0}] [expr {$body + $head - 0.025}] up m1]]
    return [block $rects $terms]
}

proc resistor_across {w l left right} {
    global head
    set body [expr {$l - 0.16}]
    set rects [list [list ppolyres 0 0 $body $w]]
    set terms {}
    foreach {x1 x2} [list -$head 0 $body [expr {$body + $head}]] net [list $left $right] {
        lappend rects [list xpc $x1 0 $x2 $w]
        lappend rects [list viali [expr {$x1 + 0.085}] 0.08 [expr {$x2 - 0.085}] [expr {$w - 0.08}]]
        lappend rects [list m1 [expr {$x1 + 0.025}] 0.05 [expr {$x2 - 0.025}] [expr {$w - 0.05}]]
        lappend terms [list $net [expr {($x1 + $x2) / 2.0}] 0.05 down m1]
    }
    return [block $rects $terms]
}

# Unit i (from 0) of a chain along nets, turned so that a chain started on side first
# zigzags between the two channels
proc chain_unit {w l nets i first} {
    set a [lindex $nets $i]; set b [lindex $nets [expr {$i + 1}]]
    set upward [expr {($i % 2 == 0) == ($first eq "bottom")}]
    return [expr {$upward ? [resistor $w $l $b $a] : [resistor $w $l $a $b]}]
}

# MIM capacitor. The top plate leaves through a metal4 strap and via3 to a metal3 island
# under the bottom plate, and both plates drop on metal3 to their tracks.
proc capacitor {w l top bottom} {
    set rects [list [list m3 -0.2 -0.2 [expr {$w + 0.2}] [expr {$l + 0.2}]] \
        [list mimcap 0 0 $w $l] \
        [list mimcapcontact 0.2 0.2 [expr {$w - 0.2}] [expr {$l - 0.2}]] \
        [list m4 0.195 0.195 [expr {$w - 0.195}] [expr {$l - 0.195}]] \
        [list m4 0.5 -2.1 1.1 1.0] \
        [list via3 0.64 -1.96 0.96 -1.64] \
        [list m3 0.5 -2.1 1.1 -1.5]]
    set terms [list [list $top 0.8 -2.1 down m3] [list $bottom [expr {$w - 1.0}] [expr {$l + 0.2}] up m3]]
    return [block $rects $terms]
}

# Tap ring around a box, band 0.41 wide, with one metal1 tie on its left side
proc ring {tap box margin net tiedir} {
    lassign $box x1 y1 x2 y2
    set x1 [expr {$x1 - $margin - 0.41}]; set y1 [expr {$y1 - $margin - 0.41}]
    set x2 [expr {$x2 + $margin + 0.41}]; set y2 [expr {$y2 + $margin + 0.41}]
    set diff [expr {$tap eq "p" ? "psd" : "nsd"}]
    set cont [expr {$tap eq "p" ? "psc" : "nsc"}]
    set rects {}
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.41}] $x1 [expr {$y2 - 0.41}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.41}] $y2 [expr {$x2 - 0.41}] $y1 $x2 $y2] {
        lappend rects [list $diff $a $b $c $d]
    }
    set i1 [expr {$x1 + 0.12}]; set i2 [expr {$x2 - 0.12}]
    set j1 [expr {$y1 + 0.12}]; set j2 [expr {$y2 - 0.12}]
    foreach {a b c d} [list [expr {$i1 + 0.41}] $j1 [expr {$i2 - 0.41}] [expr {$j1 + 0.17}] \
                           [expr {$i1 + 0.41}] [expr {$j2 - 0.17}] [expr {$i2 - 0.41}] $j2 \
                           $i1 [expr {$j1 + 0.41}] [expr {$i1 + 0.17}] [expr {$j2 - 0.41}] \
                           [expr {$i2 - 0.17}] [expr {$j1 + 0.41}] $i2 [expr {$j2 - 0.41}]] {
        lappend rects [list $cont $a $b $c $d]
    }
    foreach {a b c d} [list $i1 $j1 $i2 [expr {$j1 + 0.17}] $i1 [expr {$j2 - 0.17}] $i2 $j2 \
                           $i1 $j1 [expr {$i1 + 0.17}] $j2 [expr {$i2 - 0.17}] $j1 $i2 $j2] {
        lappend rects [list li $a $b $c $d]
    }

    # tie at the left end of the top or bottom side
    set tx [expr {$i1 + 0.7}]
    set ty [expr {$tiedir eq "up" ? $j2 - 0.085 : $j1 + 0.085}]
    lappend rects [list viali [expr {$tx - 0.085}] [expr {$ty - 0.085}] [expr {$tx + 0.085}] [expr {$ty + 0.085}]]
    lappend rects [list m1 [expr {$tx - 0.115}] [expr {$ty - 0.145}] [expr {$tx + 0.115}] [expr {$ty + 0.145}]]
    set edge [expr {$tiedir eq "up" ? $ty + 0.145 : $ty - 0.145}]
    return [block $rects [list [list $net $tx $edge $tiedir m1]]]
}

# Tap column beside tall strips, for the latch-up distance rule
proc tap_column {tap h} {
    set diff [expr {$tap eq "p" ? "psd" : "nsd"}]
    set cont [expr {$tap eq "p" ? "psc" : "nsc"}]
    return [block [list [list $diff 0 0 0.41 $h] [list $cont 0.12 0.12 0.29 [expr {$h - 0.12}]] \
        [list li 0.12 0.04 0.29 [expr {$h - 0.04}]]]]
}

proc height_of {blk} {
    lassign [bbox $blk] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

proc ringed {blk tap margin net tiedir} {
    return [merge $blk [ring $tap [bbox $blk] $margin $net $tiedir]]
}

# n-well over a ringed PMOS block
proc welled {blk} {
    lassign [bbox $blk] x1 y1 x2 y2
    return [merge $blk [block [list [list nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]]]]]
}

# Channel tracks for the terminals that face it, from below (dir up) on the lower
# tracks and from above (dir down) on the upper ones. A net seen from both sides gets a
# track on each, joined by its spine. The bus net runs on one wide track between the
# two groups, so that stubs from either side reach it without crossing the other's.
# extent holds extra x that a net's track must reach (its spine). Returns {height tracks}
# with tracks {net y x1 x2 width} measured from the channel's bottom.
proc channel {terms extent {bus ""}} {
    global track_pitch bus_width
    foreach t $terms {
        lassign $t net x y dir
        lappend xs($net,$dir) $x
    }
    set bus_xs {}
    foreach key [array names xs] {
        lassign [split $key ,] net dir
        if {[dict exists $extent $net]} {
            lappend xs($key) {*}[dict get $extent $net]
        }
        if {$net eq $bus} {
            lappend bus_xs {*}$xs($key)
            continue
        }
        set class [expr {$dir eq "up" ? 0 : 1}]
        lappend nets($class) [list $net [tcl::mathfunc::min {*}$xs($key)] [tcl::mathfunc::max {*}$xs($key)]]
    }

    # left-edge packing within each class, edges of the metal2 counted from the bottom
    set wire 0.32
    set space [expr {$track_pitch - $wire}]
    set cursor [expr {$track_pitch - $wire / 2.0}]
    set tracks {}
    foreach class {0 bus 1} {
        if {$class eq "bus"} {
            if {[llength $bus_xs]} {
                lappend tracks [list $bus [expr {$cursor + $bus_width / 2.0}] \
                    [tcl::mathfunc::min {*}$bus_xs] [tcl::mathfunc::max {*}$bus_xs] $bus_width]
                set cursor [expr {$cursor + $bus_width + $space}]
            }
            continue
        }
        if {![info exists nets($class)]} continue
        set ends {}
        set rows {}
        foreach item [lsort -real -index 1 $nets($class)] {
            lassign $item net x1 x2
            set row -1
            for {set i 0} {$i < [llength $ends]} {incr i} {
                if {[lindex $ends $i] < $x1 - 1.0} { set row $i; break }
            }
            if {$row < 0} {
                set row [llength $ends]
                lappend ends $x2
            } else {
                lset ends $row $x2
            }
            lappend rows [list $net $row $x1 $x2]
        }
        foreach item $rows {
            lassign $item net row x1 x2
            lappend tracks [list $net [expr {$cursor + $row * $track_pitch + $wire / 2.0}] $x1 $x2 $wire]
        }
        set cursor [expr {$cursor + [llength $ends] * $track_pitch}]
    }
    return [list [expr {$cursor - $space + $track_pitch - $wire / 2.0}] $tracks]
}

proc via2 {x y} {
    return [list [list m2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]] \
                [list via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]] \
                [list m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]]
}

# Metal stubs, vias and metal2 tracks of one channel placed at base
proc wire_channel {terms tracks base} {
    set rects {}
    foreach track $tracks {
        lassign $track net y x1 x2 width
        set y [expr {$base + $y}]
        set half [expr {$width / 2.0}]
        lappend rects [list m2 [expr {$x1 - 0.2}] [expr {$y - $half}] [expr {$x2 + 0.2}] [expr {$y + $half}]]
        lappend at($net) [list $y $x1 $x2]
    }
    foreach t $terms {
        lassign $t net x y dir layer
        # the net's track whose span holds x, on the terminal's side first
        set best {}
        foreach candidate $at($net) {
            lassign $candidate ty x1 x2
            if {$x >= $x1 - 1e-6 && $x <= $x2 + 1e-6} {
                if {$best eq "" || abs($ty - $y) < abs([lindex $best 0] - $y)} { set best $candidate }
            }
        }
        set ty [lindex $best 0]
        set a [expr {min($y, $ty)}]; set b [expr {max($y, $ty)}]
        if {$layer eq "m3"} {
            lappend rects [list m3 [expr {$x - 0.2}] $a [expr {$x + 0.2}] $b]
            lappend rects {*}[via2 $x $ty]
        } else {
            lappend rects [list m1 [expr {$x - 0.115}] $a [expr {$x + 0.115}] $b]
            lappend rects [list m1 [expr {$x - 0.13}] [expr {$ty - 0.16}] [expr {$x + 0.13}] [expr {$ty + 0.16}]]
            lappend rects [list via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]]
        }
    }
    return $rects
}

proc paint_rects {rects} {
    foreach r $rects {
        lassign $r layer x1 y1 x2 y2
        if {[string match mark* $layer]} continue
        box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
        paint $layer
    }
}

# ---------------------------------------------------------------- NMOS row

# G6 bias diode, sinks and tail. The tail is split into separate stacks of about the
# diode's width, joined node by node on tracks, and these alternate with the others.
set others {}
foreach {name top} {MBD IB MBS PB MCS PC MLS PO} {
    lappend others [stack n $p(bias_w) $p(bias_l) IB [chain_nets $name $p(bias_n) $top VSS]]
}
set parts [expr {max([folds $p(tail_w)], round(double($p(tail_w)) / $p(bias_w)))}]
set part [strip n [grid [expr {double($p(tail_w)) / $parts}]] $p(tail_l) \
    [stack_tokens IB [chain_nets MT $p(bias_n) TAIL VSS] 1 [expr {$parts > 1}]]]
set order {}
for {set i 0} {$i < max($parts, [llength $others])} {incr i} {
    if {$i < $parts} { lappend order $part }
    if {$i < [llength $others]} { lappend order [lindex $others $i] }
}
set bias_dummy [dummy n $p(bias_w) $p(bias_l) VSS 2]
set order [list $bias_dummy {*}$order $bias_dummy]

# a tap column after every three strips
set tall 0
foreach item $order {
    set tall [expr {max($tall, [height_of $item])}]
}
set bias {}
foreach item $order {
    if {[llength $bias] % 4 == 3} {
        lappend bias [tap_column p $tall]
    }
    lappend bias $item
}
set bias [hrow 0.6 top $bias]

# G1 pair as a cross-quad of fingers, ABBA over BAAB, lvt dummies at the row ends. Every
# finger has its drain on one side and TAIL on the other, so a row reads A B B A A B B A
# for two fingers a device.
set pair_fingers [expr {int(ceil($p(pair_w) / 18.0 - 1e-9))}]
proc pair_row {first second} {
    global p pair_fingers
    set w [grid [expr {double($p(pair_w)) / $pair_fingers}]]
    set letters {}
    for {set i 0} {$i < 4 * $pair_fingers} {incr i} {
        lappend letters [expr {$i % 4 == 0 || $i % 4 == 3 ? $first : $second}]
    }
    set tokens [list [list c [lindex $letters 0 0]]]
    set i 0
    foreach device $letters {
        lassign $device drain gate
        lappend tokens [list g $gate] [list c [expr {$i % 2 ? $drain : "TAIL"}]]
        incr i
    }
    set core [strip lvt $w $p(pair_l) $tokens]
    set dummy [dummy lvt $w $p(pair_l) VSS 1]
    return [hrow 0.6 bottom [list $dummy $core $dummy]]
}
set quad_lower [tag [pair_row {TA INP} {TB INN}] up quad]
set quad_upper [tag [flip [pair_row {TB INN} {TA INP}]] down quad]

# Inner channel of the quad, sized as if its tracks reached the left edge
set port_nets {VDD VSS INP INN OUT IB TA TB}
set reach {}
foreach net $port_nets {
    dict set reach $net -1e5
}
set quad_gap [lindex [channel [concat [tagged $quad_lower quad] [tagged $quad_upper quad]] $reach] 0]
set quad_top [lindex [bbox $quad_lower] 3]
set quad_upper [shift $quad_upper 0 [expr {$quad_top + $quad_gap - [lindex [bbox $quad_upper] 1]}]]
lassign [bbox $quad_lower] x1 y1 x2 y2

# A tap bar across the middle of the inner channel holds the fingers within the
# latch-up distance of a tap. It reaches the ring on both sides, and the gate stubs
# cross it on metal1.
set bar_y [expr {$quad_top + $quad_gap / 2.0}]
set tap_bar [list [list psd [expr {$x1 - 0.9}] [expr {$bar_y - 0.205}] [expr {$x2 + 0.9}] [expr {$bar_y + 0.205}]] \
    [list psc [expr {$x1 + 0.3}] [expr {$bar_y - 0.085}] [expr {$x2 - 0.3}] [expr {$bar_y + 0.085}]] \
    [list li [expr {$x1 + 0.2}] [expr {$bar_y - 0.085}] [expr {$x2 - 0.2}] [expr {$bar_y + 0.085}]]]
set quad [merge $quad_lower $quad_upper [block [concat $tap_bar [list [list mark:quad 0 $quad_top 0 $quad_top]]]]]
set quad [marked [ringed $quad p 0.8 VSS down] axis]

# G5 mirror, ABBA with dummies, each stack over its own degeneration
set mirror {}
foreach {name drain} {MMA1 FA MMB1 FB MMB2 FB MMA2 FA} {
    lappend mirror [stack n $p(mirror_w) $p(mirror_l) FB [chain_nets $name $p(mirror_n) $drain [string tolower $name]]]
}
set mirror_dummy [dummy n $p(mirror_w) $p(mirror_l) VSS 2]
set mirror [hrow 0.6 top [list $mirror_dummy {*}$mirror $mirror_dummy]]
set mirror [ringed $mirror p 0.8 VSS down]

# Degeneration, unit by unit in ABBA and BAAB turns, with VSS dummies at the ends.
# Each chain starts at its stack's source on the lower channel. The unit is the
# project's res_high_po unit, as in xschem/schematic.tcl.
set unit_w 2.0
set unit_l 29.6
set unit_gap 0.6
set unit_dummy [resistor $unit_w $unit_l VSS VSS]
set degeneration [list $unit_dummy]
for {set i 0} {$i < $p(mirror_r)} {incr i} {
    set turn [expr {$i % 2 ? {MMA2 MMB2 MMB1 MMA1} : {MMA1 MMB1 MMB2 MMA2}}]
    foreach name $turn {
        set source [string tolower $name]
        set nets [chain_nets R[string range $name 1 end] $p(mirror_r) $source VSS]
        lappend degeneration [chain_unit $unit_w $unit_l $nets $i bottom]
    }
}
lappend degeneration $unit_dummy
set degeneration [hrow $unit_gap top $degeneration]

# second stage, parallel devices as alternate fingers
set fingers [expr {$p(out_count) * [folds $p(out_w)]}]
set tokens {{c OUT}}
for {set i 0} {$i < $fingers} {incr i} {
    lappend tokens {g FA} [list c [expr {$i % 2 ? "OUT" : "VSS"}]]
}
set second [strip n [grid [expr {double($p(out_w)) * $p(out_count) / $fingers}]] $p(out_l) $tokens]

set tall 0
foreach item [list $bias $quad $mirror $degeneration $second] {
    set tall [expr {max($tall, [height_of $item])}]
}
set ptap [tap_column p $tall]
set nmos [hrow $group_gap top [list $bias $ptap $quad $ptap $mirror $degeneration $ptap $second]]
set nmos [ringed $nmos p 0.8 VSS down]
set nmos [tag [tag $nmos up C0] down CB]

# ---------------------------------------------------------------- cascode row

# G5a cascodes, two fingers each, MCB the mirror image of MCA
set half [grid [expr {$p(casc_w) / 2.0}]]
set mca [strip plvt $half $p(casc_l) {{c TA} {g PC} {c FA} {g PC} {c TA}}]
set mcb [strip plvt $half $p(casc_l) {{c TB} {g PC} {c FB} {g PC} {c TB}}]
set cascodes [welled [ringed [hrow 1.0 bottom [list $mca $mcb]] n 0.8 VDD up]]
set cascodes [marked $cascodes axis]

set rz [resistor_across $unit_w $p(rz_l) FA cz]
set cc [capacitor $p(cc_w) $p(cc_l) cz OUT]
set middle [hrow 3.0 bottom [list $cascodes $rz $cc]]
set middle [tag [tag $middle up C1] down C0]

# ---------------------------------------------------------------- PMOS row

# G4 sources, copies of each side's stack in ABBA turns with the PB diode at the centre
# and VDD dummies at the ends. Copies side by side share their end contact. The tap
# columns beside the diode keep every source within the latch-up distance of a tap.
set copies [expr {2 * int(ceil($p(source_w) / (2.0 * $source_height) - 1e-9))}]
set copy_w [grid [expr {double($p(source_w)) / $copies}]]
set letters {}
for {set j 0} {$j < 2 * $copies} {incr j} {
    if {$j == $copies} { lappend letters P }
    lappend letters [expr {$j % 4 == 0 || $j % 4 == 3 ? "A" : "B"}]
}
set source_nets(A) [chain_nets MSA $p(pdiode_n) rsa TA]
set source_nets(B) [chain_nets MSB $p(pdiode_n) rsb TB]
set source_dummy [dummy p $copy_w $p(source_l) VDD 2]
set sources [list $source_dummy]
set run {}
foreach letter [concat $letters END] {
    if {[llength $run] && [lindex $run 0] ne $letter} {
        set kind [lindex $run 0]
        if {$kind eq "P"} {
            set pdiode [marked [stack p $p(pdiode_w) $p(pdiode_l) PB [chain_nets MPB $p(pdiode_n) rdb PB]] axis]
            lappend sources [tap_column n $row_height] $pdiode [tap_column n $row_height]
        } else {
            lappend sources [strip p $copy_w $p(source_l) [stack_tokens PB $source_nets($kind) [llength $run] 1]]
        }
        set run {}
    }
    lappend run $letter
}
lappend sources $source_dummy
set sources [hrow 0.6 bottom $sources]

# cascode gate diode
set cdiode [strip plvt [grid $p(cdiode_w)] $p(cdiode_l) {{c rdc} {g PC} {c PC}}]

# output load, a strip for each stack with the diode in the middle and tap columns between
set loads {}
for {set k 1} {$k <= $p(load_count)} {incr k} {
    lappend loads [stack p $p(load_w) $p(load_l) PO [chain_nets MLO$k $p(load_n) VDD OUT]]
}
set ldiode [stack p $p(ldiode_w) $p(load_l) PO [chain_nets MLD $p(load_n) VDD PO]]
set loads [linsert $loads [expr {$p(load_count) / 2}] $ldiode]
set ntap [tap_column n $row_height]
set load {}
foreach item $loads {
    if {[llength $load]} { lappend load $ntap }
    lappend load $item
}
set load [hrow 0.6 bottom $load]

set pmos [hrow $group_gap bottom [list $cdiode $ntap $sources $ntap $load]]
set pmos [welled [ringed $pmos n 0.8 VDD down]]
set pmos [tag [tag $pmos up C2] down C1]

# ---------------------------------------------------------------- RD row

# Source RD units in ABBA turns, each side's units taken chain by chain, with the PB
# diode's chain at the centre, the cascode diode's at the left and VSS dummies at the
# ends. Every chain starts at VDD on the upper channel.
proc rd_units {prefix top bottom} {
    global p unit_w unit_l
    set nets [chain_nets $prefix $p(rd_n) $top $bottom]
    set units {}
    for {set i 0} {$i < $p(rd_n)} {incr i} {
        lappend units [chain_unit $unit_w $unit_l $nets $i top]
    }
    return $units
}
foreach side {A B} {
    set pool($side) {}
    for {set k 1} {$k <= $p(source_par)} {incr k} {
        lappend pool($side) {*}[rd_units RS$side$k VDD rs[string tolower $side]]
    }
}
set count [expr {2 * $p(source_par) * $p(rd_n)}]
set rd [list $unit_dummy {*}[rd_units RDC VDD rdc]]
for {set j 0} {$j < $count} {incr j} {
    if {$j == $count / 2} {
        lappend rd [marked [hrow $unit_gap bottom [rd_units RDB VDD rdb]] axis]
    }
    set side [expr {$j % 4 == 0 || $j % 4 == 3 ? "A" : "B"}]
    lappend rd [lindex $pool($side) 0]
    set pool($side) [lrange $pool($side) 1 end]
}
lappend rd $unit_dummy
set rd [hrow $unit_gap bottom $rd]
set rd [ringed $rd p 1.0 VSS up]
set rd [tag [tag $rd up CT] down C2]

# ---------------------------------------------------------------- placement

# rows on the pair's axis
set axis [lindex [mark $nmos axis] 0]
set rows [list $nmos]
foreach blk [list $middle $pmos $rd] {
    lappend rows [shift $blk [expr {$axis - [lindex [mark $blk axis] 0]}] 0]
}
lassign $rows nmos middle pmos rd

set left 1e9
set right -1e9
foreach blk $rows {
    lassign [bbox $blk] x1 y1 x2 y2
    set left [expr {min($left, $x1)}]
    set right [expr {max($right, $x2)}]
}

# Spines in metal3: IB and the inputs at the left edge, the supplies outermost and wide,
# OUT at the right edge beside its load, and every other net that meets more than one
# channel over its own terminals. TA and TB stay over the pair, since a long track there
# loads the folding node.
set spine_x [dict create OUT [expr {$right + 2.0}]]
set i 0
foreach net {IB INP INN} {
    dict set spine_x $net [expr {$left - 2.0 - $i}]
    incr i
}
dict set spine_x VDD [expr {$left - 2.0 - $i - $supply_width / 2.0}]
dict set spine_x VSS [expr {$left - 2.0 - $i - 1.5 * $supply_width - 1.0}]
set width_of [dict create VDD $supply_width VSS $supply_width]

set channels {CB quad C0 C1 C2 CT}
set terms {}
foreach name $channels {
    dict set terms $name {}
    foreach blk $rows {
        dict lappend terms $name {*}[tagged $blk $name]
    }
}
foreach name $channels {
    foreach t [dict get $terms $name] {
        lassign $t net x
        dict set seen $net $name 1
        dict lappend xs $net $x
    }
}

# Cc keeps metal3 to itself
foreach r [dict get $middle rects] {
    if {[lindex $r 0] eq "mimcap"} {
        lassign $r layer cc_left cc_bottom cc_right cc_top
    }
}
set avoid [list [list [expr {$cc_left - 2.0}] [expr {$cc_right + 2.0}]]]

set taken [dict values $spine_x]
foreach net [lsort [dict keys $seen]] {
    if {[dict exists $spine_x $net] || ([dict size [dict get $seen $net]] < 2 && $net ni $port_nets)} continue
    set want [lindex [lsort -real [dict get $xs $net]] [expr {[llength [dict get $xs $net]] / 2}]]
    for {set k 0} {1} {incr k} {
        set x [grid [expr {$want + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.5}]]
        set free [expr {$x > $left + 1.0 && $x < $right - 1.0}]
        foreach other $taken {
            if {abs($x - $other) < 1.0} { set free 0 }
        }
        foreach span $avoid {
            if {$x > [lindex $span 0] && $x < [lindex $span 1]} { set free 0 }
        }
        if {$free} break
    }
    dict set spine_x $net $x
    lappend taken $x
}

set extent {}
dict for {net x} $spine_x {
    set w [expr {[dict exists $width_of $net] ? [dict get $width_of $net] : 0.0}]
    dict set extent $net [list [expr {$x - $w / 2.0}] [expr {$x + $w / 2.0}]]
}
set buses {CB VSS C1 VDD CT VDD}
foreach name $channels {
    set bus [expr {[dict exists $buses $name] ? [dict get $buses $name] : ""}]
    set route($name) [channel [dict get $terms $name] $extent $bus]
}

# rows upwards, each above its channel
set clearance 0.3
set y 0
set placed {}
foreach {name blk} [list CB $nmos C0 $middle C1 $pmos C2 $rd CT {}] {
    set base($name) $y
    set y [expr {$y + [lindex $route($name) 0] + $clearance}]
    if {$blk ne ""} {
        lassign [bbox $blk] x1 y1 x2 y2
        lappend placed [shift $blk 0 [expr {$y - $y1}]]
        set y [expr {$y + $y2 - $y1 + $clearance}]
    }
}
set cell [merge {*}$placed]
set base(quad) [lindex [mark $cell quad] 1]

# ---------------------------------------------------------------- wiring

set rects [dict get $cell rects]
set tracks {}
foreach name $channels {
    lassign $route($name) h list
    lappend rects {*}[wire_channel [tagged $cell $name] $list $base($name)]
    foreach track $list {
        lassign $track net ty a b width
        lappend tracks [list $net [expr {$base($name) + $ty}] $width]
    }
}

# spines, with a row of via2 across a wide spine
dict for {net x} $spine_x {
    set found [lsearch -all -inline -exact -index 0 $tracks $net]
    if {[llength $found] == 0} continue
    set w [expr {[dict exists $width_of $net] ? [dict get $width_of $net] : 0.4}]
    set low 1e9; set high -1e9
    foreach track $found {
        lassign $track net ty tw
        set low [expr {min($low, $ty - max($tw / 2.0, 0.2))}]
        set high [expr {max($high, $ty + max($tw / 2.0, 0.2))}]
        if {$w > 0.4} {
            set vy [expr {$tw / 2.0 - 0.02}]
            lappend rects [list via2 [expr {$x - $w / 2.0 + 0.2}] [expr {$ty - $vy}] [expr {$x + $w / 2.0 - 0.2}] [expr {$ty + $vy}]]
        } else {
            lappend rects {*}[via2 $x $ty]
        }
    }
    dict set spine_low $net $low
    lappend rects [list m3 [expr {$x - $w / 2.0}] $low [expr {$x + $w / 2.0}] $high]
}

# ---------------------------------------------------------------- cell

cellname rename (UNNAMED) slab_opamp
load slab_opamp
paint_rects $rects

# ports on metal, in the schematic's order
proc port_label {name index layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port $name make $index
}
set index 0
foreach net $port_nets {
    incr index
    port_label $net $index metal3 [dict get $spine_x $net] [expr {[dict get $spine_low $net] + 0.03}]
}

select top cell
puts "slab_opamp bbox [box values]"
cd $out
save slab_opamp
gds write slab_opamp
quit -noprompt
