# slab_opamp layout, sized from xschem/opamp_sizes.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root xschem opamp_sizes.tcl]
set out [file join $root build layout]
file mkdir $out

# tallest strip, wider devices are folded
set row_height 50.0

# strip rules (um)
set contact_width 0.29
set spacer 0.25
set bar_gap 0.2
set bar_height 0.45
set endcap 0.13
set track_pitch 0.7
set group_gap 2.0

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

# We draw every device as a vertical strip, in three rows (NMOS, resistors, PMOS) with a
# routing channel under and over each. A terminal drops on metal1 to its net's metal2
# track in the channel, and metal3 spines at the left edge join the channels.
# A block is a dict of rects {layer x1 y1 x2 y2} and terminals {net x y dir ?channel?},
# where the terminal's stub leaves (x, y) going dir (up or down).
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
        if {[llength $t] == 4 && [lindex $t 3] eq $dir} {
            lappend t $name
        }
        lappend terms $t
    }
    return [block [dict get $blk rects] $terms]
}

proc tagged {blk name} {
    set terms {}
    foreach t [dict get $blk terms] {
        if {[lindex $t 4] eq $name} {
            lappend terms $t
        }
    }
    return $terms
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
        n   { set diff ndiff; set cont ndiffc; set fet nfet }
        lvt { set diff ndiff; set cont ndiffc; set fet nfetlvt }
        p   { set diff pdiff; set cont pdiffc; set fet pfet }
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
                lappend terms [list $net [expr {$x + 0.145}] 0 down]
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
        lappend terms [list $net [expr {($a + $b) / 2.0}] [expr {$c2 + 0.03}] up]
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

# Nets of a stack as opamp.tcl names them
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

proc stack {kind w l gate nets} {
    set fold [folds $w]
    return [strip $kind [grid [expr {double($w) / $fold}]] $l [stack_tokens $gate $nets $fold]]
}

# Vertical res_high_po with its heads at the top and bottom. Magic reports l as the
# drawn body plus 0.16, so we draw the body that much shorter.
proc resistor {w l top bottom} {
    set body [expr {$l - 0.16}]
    set head 2.16
    set rects [list [list ppolyres 0 0 $w $body]]
    foreach {y1 y2} [list -$head 0 $body [expr {$body + $head}]] {
        lappend rects [list xpc 0 $y1 $w $y2]
        lappend rects [list viali 0.08 [expr {$y1 + 0.085}] [expr {$w - 0.08}] [expr {$y2 - 0.085}]]
        lappend rects [list m1 0.05 [expr {$y1 + 0.025}] [expr {$w - 0.05}] [expr {$y2 - 0.025}]]
    }
    set terms [list [list $bottom [expr {$w / 2.0}] [expr {0.025 - $head}] down] \
        [list $top [expr {$w / 2.0}] [expr {$body + $head - 0.025}] up]]
    return [block $rects $terms]
}

# Resistor units of a chain along nets, the first one's start on side first (top or bottom)
proc rchain {w l nets first} {
    set units {}
    for {set i 0} {$i < [llength $nets] - 1} {incr i} {
        set a [lindex $nets $i]; set b [lindex $nets [expr {$i + 1}]]
        set upward [expr {($i % 2 == 0) == ($first eq "bottom")}]
        lappend units [expr {$upward ? [resistor $w $l $b $a] : [resistor $w $l $a $b]}]
    }
    return $units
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
    return [block $rects [list [list $net $tx $edge $tiedir]]]
}

# Tap column beside tall strips, for the latch-up distance rule
proc tap_column {tap h} {
    set diff [expr {$tap eq "p" ? "psd" : "nsd"}]
    set cont [expr {$tap eq "p" ? "psc" : "nsc"}]
    return [block [list [list $diff 0 0 0.41 $h] [list $cont 0.12 0.12 0.29 [expr {$h - 0.12}]] \
        [list li 0.12 0.04 0.29 [expr {$h - 0.04}]]]]
}

proc ringed {blk tap margin net tiedir} {
    return [merge $blk [ring $tap [bbox $blk] $margin $net $tiedir]]
}

# Channel tracks for the terminals that face it, from below (dir up) on the lower
# tracks and from above (dir down) on the upper ones. A net seen from both sides gets a
# track on each, joined by its spine. extent holds extra x that a net's track must reach
# (spines, the capacitor). Returns {height tracks} with tracks {net y x1 x2} measured
# from the channel's bottom.
proc channel {terms extent} {
    global track_pitch
    foreach t $terms {
        lassign $t net x y dir
        lappend xs($net,$dir) $x
    }
    foreach key [array names xs] {
        lassign [split $key ,] net dir
        if {[dict exists $extent $net]} {
            lappend xs($key) {*}[dict get $extent $net]
        }
        set class [expr {$dir eq "up" ? 0 : 1}]
        lappend nets($class) [list $net [tcl::mathfunc::min {*}$xs($key)] [tcl::mathfunc::max {*}$xs($key)]]
    }

    # left-edge packing within each class
    set tracks {}
    set level 0
    foreach class {0 1} {
        if {![info exists nets($class)]} continue
        set ends {}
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
            lappend tracks [list $net [expr {($level + $row + 1) * $track_pitch}] $x1 $x2]
        }
        incr level [llength $ends]
    }
    return [list [expr {($level + 1) * $track_pitch}] $tracks]
}

# Metal1 stubs, via1 and metal2 tracks of one channel placed at base
proc wire_channel {terms tracks base} {
    set rects {}
    foreach track $tracks {
        lassign $track net y x1 x2
        set y [expr {$base + $y}]
        lappend rects [list m2 [expr {$x1 - 0.2}] [expr {$y - 0.16}] [expr {$x2 + 0.2}] [expr {$y + 0.16}]]
        set at($net) [expr {[info exists at($net)] ? [concat $at($net) [list [list $y $x1 $x2]]] : [list [list $y $x1 $x2]]}]
    }
    foreach t $terms {
        lassign $t net x y dir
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
        lappend rects [list m1 [expr {$x - 0.115}] $a [expr {$x + 0.115}] $b]
        lappend rects [list m1 [expr {$x - 0.13}] [expr {$ty - 0.16}] [expr {$x + 0.13}] [expr {$ty + 0.16}]]
        lappend rects [list via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]]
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

proc via2 {x y} {
    return [list [list m2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]] \
                [list via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]] \
                [list m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]]
}

# ---------------------------------------------------------------- devices

# G6 bias diode, sinks and tail. The tail is split into separate stacks of about the
# diode's width, joined node by node on tracks, and these alternate with the others.
set bd [stack n $p(bias_w) $p(bias_l) IB [chain_nets BD $p(bias_n) IB VSS]]
set bs [stack n $p(sink_w) $p(sink_l) IB [chain_nets BS $p(bias_n) PB VSS]]
set ls [stack n $p(sink_w) $p(sink_l) IB [chain_nets LS $p(bias_n) PO VSS]]
set parts [expr {max([folds $p(tail_w)], round(double($p(tail_w)) / $p(bias_w)))}]
set part [strip n [grid [expr {double($p(tail_w)) / $parts}]] $p(tail_l) \
    [stack_tokens IB [chain_nets T $p(bias_n) TAIL VSS] 1 [expr {$parts > 1}]]]
set others [list $bd $bs $ls]
set order {}
for {set i 0} {$i < max($parts, [llength $others])} {incr i} {
    if {$i < $parts} { lappend order $part }
    if {$i < [llength $others]} { lappend order [lindex $others $i] }
}

# a tap column after every three strips
set bias {}
foreach item $order {
    if {[llength $bias] % 4 == 3} {
        lappend bias [tap_column p $row_height]
    }
    lappend bias $item
}
set bias [hrow $group_gap top $bias]

# G1 pair as a cross-quad, ABBA over BAAB, lvt dummies at the row ends
proc pair_row {first second} {
    global p
    lassign $first da ga
    lassign $second db gb
    set core [strip lvt $p(pair_w) $p(pair_l) [list [list c $da] [list g $ga] {c TAIL} [list g $gb] [list c $db] \
        [list g $gb] {c TAIL} [list g $ga] [list c $da]]]
    set dummy [strip lvt $p(pair_w) $p(pair_l) {{c VSS} {g VSS} {c VSS}}]
    return [hrow 0.6 bottom [list $dummy $core $dummy]]
}
set quad_lower [tag [pair_row {TA INP} {TB INN}] up quad]
set quad_upper [tag [flip [pair_row {TB INN} {TA INP}]] down quad]

# two four-device stacks A and B as ABBA, each stack split into halves of two devices
proc abba_halves {type w l gate a b} {
    set halves {}
    foreach nets [list [lrange $a 0 2] [lrange $b 0 2] [lrange $b 2 4] [lrange $a 2 4]] {
        lappend halves [stack $type $w $l $gate $nets]
    }
    return $halves
}

# G5 mirror
set mirror [hrow 0.6 top [abba_halves n $p(mirror_w) $p(mirror_l) TB \
    [chain_nets MA 4 TA mma] [chain_nets MB 4 TB mmb]]]

# second stage, parallel devices as alternate fingers
set fingers [expr {$p(out_count) * [folds $p(out_w)]}]
set tokens {{c OUT}}
for {set i 0} {$i < $fingers} {incr i} {
    lappend tokens {g TA} [list c [expr {$i % 2 ? "OUT" : "VSS"}]]
}
set second [strip n [grid [expr {double($p(out_w)) * $p(out_count) / $fingers}]] $p(out_l) $tokens]

# G4 sources
set sources [hrow 0.6 bottom [abba_halves p $p(source_w) $p(source_l) PB \
    [chain_nets SA 4 rsa TA] [chain_nets SB 4 rsb TB]]]

set pdiode [stack p $p(pdiode_w) $p(pdiode_l) PB [chain_nets PB 4 rdb PB]]
set ldiode [stack p $p(ldiode_w) $p(load_l) PO [chain_nets LD $p(load_n) VDD PO]]

# output load, a strip for each stack with tap columns between
set load {}
for {set k 1} {$k <= $p(load_count)} {incr k} {
    if {$k > 1} {
        lappend load [tap_column n $row_height]
    }
    lappend load [stack p $p(load_w) $p(load_l) PO [chain_nets LO$k $p(load_n) VDD OUT]]
}
set load [hrow $group_gap bottom $load]

# resistor arrays with VSS dummies at the ends, the unit as in xschem/schematic.tcl
set unit_w 2.0
set unit_l 29.6
set dummy [resistor $unit_w $unit_l VSS VSS]
set rdb [concat [list $dummy] [rchain $unit_w $unit_l [chain_nets RDB $p(pdiode_r) VDD rdb] top] [list $dummy]]
set rs [list $dummy]
foreach chain {SAP SBP SBQ SAQ} {
    set r [expr {[string index $chain 1] eq "A" ? "rsa" : "rsb"}]
    lappend rs {*}[rchain $unit_w $unit_l [chain_nets R$chain 2 VDD $r] top]
}
lappend rs $dummy
set rma [rchain $unit_w $unit_l [chain_nets RMA $p(mirror_r) mma VSS] bottom]
set rmb [rchain $unit_w $unit_l [chain_nets RMB $p(mirror_r) mmb VSS] bottom]
set rm [list $dummy]
foreach a $rma b $rmb {
    lappend rm $a $b
}
lappend rm $dummy
set rz [resistor $unit_w $p(rz_l) cz TA]
# ---------------------------------------------------------------- placement

# nets on metal3 spines at the left edge
set spines {VSS VDD IB TAIL PB PO TA TB OUT INP INN rdb rsa rsb mma mmb}
set spine_x {}
set i 0
foreach net $spines {
    dict set spine_x $net [expr {-3.0 - $i}]
    incr i
}

# While placing, tracks of spine nets reach far left and those to the capacitor far
# right, which can only add tracks, so the heights hold for the final wiring.
proc reach {{capacitor {}}} {
    global spine_x
    set extent {}
    dict for {net x} $spine_x {
        dict set extent $net -1e5
    }
    dict for {net x} $capacitor {
        dict lappend extent $net 1e5
    }
    return $extent
}

proc height {terms {capacitor {}}} {
    return [lindex [channel $terms [reach $capacitor]] 0]
}

# quad of lower row, gate channel, upper row and ring
set quad_gap [height [concat [tagged $quad_lower quad] [tagged $quad_upper quad]]]
set quad_top [lindex [bbox $quad_lower] 3]
set quad_upper [shift $quad_upper 0 [expr {$quad_top + $quad_gap - [lindex [bbox $quad_upper] 1]}]]
set quad [merge $quad_lower $quad_upper [block [list [list mark:quad 0 $quad_top 0 [expr {$quad_top + $quad_gap}]]]]]
set quad [ringed $quad p 0.8 VSS up]

set ptap [tap_column p $row_height]
set ntap [tap_column n $row_height]
set nmos [hrow $group_gap top [list $bias $ptap $quad $mirror $ptap $second]]
set nmos [ringed $nmos p 0.8 VSS up]
set nmos [tag [tag $nmos up C0] down CB]

set res [hrow $group_gap bottom [list [hrow 1.0 bottom $rdb] [hrow 1.0 bottom $rs] [hrow 1.0 bottom $rm] $rz]]
set res [ringed $res p 1.0 VSS down]
set res [tag [tag $res up C1] down C0]

set pmos [hrow $group_gap bottom [list $pdiode $ntap $sources $ntap $ldiode $ntap $load]]
set pmos [ringed $pmos n 0.8 VDD down]
lassign [bbox $pmos] x1 y1 x2 y2
set pmos [merge $pmos [block [list [list nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]]]]]
set pmos [tag [tag $pmos down C1] up CT]

# rows upwards, each above its channel
set clearance 0.3
set capacitor {OUT 0 cz 0}
set y 0
set bases {}
set placed {}
foreach {name blk} [list CB $nmos C0 $res C1 $pmos CT {}] {
    dict set bases $name $y
    set terms {}
    foreach part [concat $placed [list $blk]] {
        if {$part ne ""} { lappend terms {*}[tagged $part $name] }
    }
    set y [expr {$y + [height $terms [expr {$name eq "C1" ? $capacitor : {}}]] + $clearance}]
    if {$name eq "C1"} {
        # room for Cc between the NMOS and PMOS rows
        set y [expr {max($y, $nmos_top + $p(cc_l) + 2.0)}]
    }
    if {$blk ne ""} {
        lassign [bbox $blk] x1 y1 x2 y2
        set blk [shift $blk 0 [expr {$y - $y1}]]
        lappend placed $blk
        set y [expr {$y + $y2 - $y1 + $clearance}]
        if {$name eq "CB"} {
            set nmos_top $y
        }
    }
}
set cell [merge {*}$placed]
foreach r [dict get $cell rects] {
    if {[lindex $r 0] eq "mark:quad"} {
        dict set bases quad [lindex $r 2]
    }
}

# Cc right of the resistor row, between the NMOS and PMOS rows
lassign [bbox [lindex $placed 1]] x1 y1 x2 y2
set cx [expr {$x2 + 4.0}]
set cy [expr {$nmos_top + 0.5}]
set cap_out [expr {$cx - 1.0}]
set cap_cz [expr {$cx - 3.0}]
set capacitor [list OUT $cap_out cz $cap_cz]

# ---------------------------------------------------------------- wiring

set rects [dict get $cell rects]
set tracks {}
dict for {name base} $bases {
    set terms [tagged $cell $name]
    set extent {}
    dict for {net x} $spine_x {
        dict set extent $net $x
    }
    if {$name eq "C1"} {
        dict for {net x} $capacitor {
            dict lappend extent $net $x
        }
    }
    lassign [channel $terms $extent] h list
    lappend rects {*}[wire_channel $terms $list $base]
    foreach track $list {
        lassign $track net ty a b
        lappend tracks [list $net [expr {$base + $ty}] $a $b $name]
    }
}

# spines
dict for {net x} $spine_x {
    set ys [lsearch -all -inline -exact -index 0 $tracks $net]
    if {[llength $ys] == 0} continue
    set ys [lmap t $ys {lindex $t 1}]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    dict set spine_low $net $low
    lappend rects [list m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]]
    foreach ty $ys {
        lappend rects {*}[via2 $x $ty]
    }
}

# capacitor, top plate inset as the kit's generator draws it
set cw $p(cc_w)
set cl $p(cc_l)
lappend rects [list m3 [expr {$cx - 1.6}] [expr {$cy - 0.2}] [expr {$cx + $cw + 0.2}] [expr {$cy + $cl + 0.2}]]
lappend rects [list mimcap $cx $cy [expr {$cx + $cw}] [expr {$cy + $cl}]]
lappend rects [list mimcapcontact [expr {$cx + 0.2}] [expr {$cy + 0.2}] [expr {$cx + $cw - 0.2}] [expr {$cy + $cl - 0.2}]]
lappend rects [list m4 [expr {$cx + 0.195}] [expr {$cy + 0.195}] [expr {$cx + $cw - 0.195}] [expr {$cy + $cl - 0.195}]]
foreach t $tracks {
    lassign $t net ty a b name
    if {$name ne "C1"} continue
    # bottom plate, widened on the left for a via2 clear of the MIM
    if {$net eq "OUT"} {
        lappend rects {*}[via2 $cap_out $ty]
        lappend rects [list m3 [expr {$cap_out - 0.3}] [expr {$cy + $cl}] [expr {$cap_out + 0.3}] [expr {max($ty + 0.3, $cy + $cl)}]]
    }

    # top plate through via2 and via3 clear of the bottom plate, then metal4
    set ym [expr {$cy + $cl - 4.0}]
    if {$net eq "cz"} {
        lappend rects {*}[via2 $cap_cz $ty]
        lappend rects [list m3 [expr {$cap_cz - 0.3}] [expr {$ty - 0.3}] [expr {$cap_cz + 0.3}] [expr {$ty + 0.3}]]
        lappend rects [list via3 [expr {$cap_cz - 0.16}] [expr {$ty - 0.16}] [expr {$cap_cz + 0.16}] [expr {$ty + 0.16}]]
        lappend rects [list m4 [expr {$cap_cz - 0.3}] [expr {min($ty, $ym) - 0.3}] [expr {$cap_cz + 0.3}] [expr {max($ty, $ym) + 0.3}]]
        lappend rects [list m4 [expr {$cap_cz - 0.3}] [expr {$ym - 0.3}] [expr {$cx + 2.0}] [expr {$ym + 0.3}]]
    }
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
foreach net {VDD VSS INP INN OUT IB TA TB} {
    incr index
    port_label $net $index metal3 [dict get $spine_x $net] [expr {[dict get $spine_low $net] - 0.17}]
}

select top cell
puts "slab_opamp bbox [box values]"
cd $out
save slab_opamp
gds write slab_opamp
quit -noprompt
