#!/usr/bin/env tclsh
# Saturation margin from ngspice "show m : vds vdsat id" tables and the expanded listing
# Usage: margin.tcl DIR PREFIX ... [-switches GATE ...] [-fold OPAMP ...]; reads
# DIR/expanded.txt and every DIR/headroom_*.txt

# show cuts device names to 21 characters, so its columns are matched by position with
# the devices of "listing e", which it prints in reverse order; every column is checked
# against the first 21 characters of its listed name.
#
# The lower devices of a series stack (same gate, drain on the next one's source) run in
# triode by design, so a stack is judged by its drain-end device alone; drain and source
# are taken from the sign of vds, since an extracted layout may name them either way.
# Note that show prints a PMOS's vds, vdsat and id positive in normal operation. Devices under
# 0.5 uA, a tenth of a bias line, are left out: the start-up switch carries only the
# pull-up's standby current and works in triode by design. A device whose gate net matches
# one of the -switches patterns (a code bit, or a rail for the DAC's fixed unit) is a
# steering switch, which runs in triode by design and is left out too.
#
# Each -fold prefix names one slab_opamp instance, whose folded-cascode devices are also
# reported group by group (source_mv, cascode_mv, mirror_mv, mo_mv, pc_diode_mv), worst over
# the instances and the tables. An extracted layout renames devices and inner nets, so the
# groups are found by how the conducting devices connect: the cascode-gate diode is the
# pfet_01v8_lvt with its drain on its gate (PC), the cascodes are the other pfet_01v8_lvt
# on PC, the G4 sources are the pfet_01v8 with a drain on a cascode's source (TA, TB), the
# mirror devices are the nfet_01v8 with a drain on a cascode's drain (FA, FB), and MO is the
# nfet_01v8 gated by the one of FA and FB that is not the mirror's gate.

proc fail {message} {
    puts stderr "margin.tcl: $message"
    exit 1
}

proc read_lines {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    return $lines
}

# MOS devices in listing order: name drain gate source kind, where kind is the kit device
# in the name (nfet_01v8_lvt, pfet_01v8, ...) or "" for a name without one
proc read_listing {path} {
    set devices {}
    foreach line [read_lines $path] {
        if {[regexp {^\s*\d+\s*:\s*(m\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s} $line -> name drain gate source]} {
            set name [string tolower $name]
            set kind ""
            regexp {\.msky130_fd_pr__([np]fet_01v8(?:_lvt)?)$} $name -> kind
            lappend devices [list $name $drain $gate $source $kind]
        }
    }
    if {[llength $devices] == 0} {
        fail "$path: no MOS device in the listing"
    }
    return $devices
}

# columns in show order: truncated name, vds, vdsat, id
proc read_table {path} {
    set columns {}
    set names {}
    set row {}
    foreach line [read_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set key [lindex $words 0]
        set values [lrange $words 1 end]
        switch -- $key {
            device {
                set names $values
                set row [dict create]
            }
            vds - vdsat - id {
                if {[llength $values] != [llength $names]} {
                    fail "$path: $key has [llength $values] values for [llength $names] devices"
                }
                foreach value $values {
                    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                        fail "$path: $key value '$value' is not a number"
                    }
                }
                dict set row $key $values
                if {[dict size $row] == 3} {
                    foreach name $names vds [dict get $row vds] vdsat [dict get $row vdsat] id [dict get $row id] {
                        lappend columns [list [string tolower $name] $vds $vdsat $id]
                    }
                    set names {}
                    set row {}
                }
            }
            model {}
            default {
                if {![regexp {^(BSIM|B[0-9]|MOS)} $key]} {
                    fail "$path: unknown line '$line'"
                }
            }
        }
    }
    if {[llength $names] > 0} {
        fail "$path: devices [lindex $names 0] ... have no vds, vdsat and id"
    }
    return $columns
}

# Folded-cascode groups of one op-amp instance in one table, from conducting devices given
# as {name drain gate source kind margin}; returns a dict of group to {margin name} pairs
proc fold_groups {path prefix conducting} {
    set members {}
    foreach device $conducting {
        if {[string match $prefix.* [lindex $device 0]]} {
            lappend members $device
        }
    }

    # cascode-gate diode and the cascodes on its gate
    set diodes {}
    foreach device $members {
        lassign $device name drain gate source kind
        if {$kind eq "pfet_01v8_lvt" && $drain eq $gate} {
            lappend diodes $device
        }
    }
    set biases [lsort -unique [lmap device $diodes {lindex $device 2}]]
    if {[llength $biases] != 1} {
        fail "$path: [llength $diodes] conducting pfet_01v8_lvt diodes on [llength $biases] gate nets under $prefix, not one cascode-gate diode"
    }
    set bias [lindex $biases 0]
    set groups [dict create]
    foreach device $diodes {
        dict lappend groups pc_diode [list [lindex $device 5] [lindex $device 0]]
    }

    # a drawn cascode may be split into fingers, which share its source and drain nets
    set tops {}
    set folds {}
    foreach device $members {
        lassign $device name drain gate source kind margin
        if {$kind eq "pfet_01v8_lvt" && $gate eq $bias && $drain ne $gate} {
            dict lappend groups cascode [list $margin $name]
            lappend tops $source
            lappend folds $drain
        }
    }
    set tops [lsort -unique $tops]
    set folds [lsort -unique $folds]
    if {[llength $tops] != 2 || [llength $folds] != 2} {
        fail "$path: the conducting cascodes on $bias under $prefix join [llength $tops] source nets and [llength $folds] drain nets, not two each"
    }

    # sources on the cascodes' sources, mirror on their drains
    set mirror_gates {}
    foreach device $members {
        lassign $device name drain gate source kind margin
        if {$kind eq "pfet_01v8" && $drain in $tops} {
            dict lappend groups source [list $margin $name]
        }
        if {$kind eq "nfet_01v8" && $drain in $folds} {
            dict lappend groups mirror [list $margin $name]
            lappend mirror_gates $gate
        }
    }
    set outputs {}
    foreach net $folds {
        if {$net ni $mirror_gates} {
            lappend outputs $net
        }
    }
    if {[llength $outputs] != 1} {
        fail "$path: the mirror under $prefix is not gated by exactly one of [join $folds { and }]"
    }
    foreach device $members {
        lassign $device name drain gate source kind margin
        if {$kind eq "nfet_01v8" && $gate eq [lindex $outputs 0]} {
            dict lappend groups mo [list $margin $name]
        }
    }
    foreach group {source mirror mo} {
        if {![dict exists $groups $group]} {
            fail "$path: no conducting $group device in the fold under $prefix"
        }
    }
    return $groups
}

# options: prefixes first, then -switches and -fold lists in either order
set lists [dict create prefixes {}]
set target prefixes
foreach word $argv {
    if {$word in {-switches -fold}} {
        if {[dict exists $lists $word]} {
            fail "$word given twice"
        }
        set target $word
        dict set lists $word {}
        continue
    }
    dict lappend lists $target $word
}
foreach flag {-switches -fold} {
    if {![dict exists $lists $flag]} {
        dict set lists $flag {}
    } elseif {[llength [dict get $lists $flag]] == 0} {
        fail "$flag needs at least one pattern"
    }
}
set switches [dict get $lists -switches]
set opamps [dict get $lists -fold]
if {[llength [dict get $lists prefixes]] < 2} {
    fail "usage: margin.tcl DIR PREFIX ... \[-switches GATE ...\] \[-fold OPAMP ...\]"
}
set folder [lindex [dict get $lists prefixes] 0]
set prefixes [lrange [dict get $lists prefixes] 1 end]
set devices [read_listing [file join $folder expanded.txt]]
set tables [lsort [glob -nocomplain -directory $folder headroom_*.txt]]
if {[llength $tables] == 0} {
    fail "no headroom_*.txt in $folder"
}

# chosen devices: under a prefix, and not a switch
set chosen [dict create]
foreach device $devices {
    lassign $device name drain gate source
    set wanted 0
    foreach prefix $prefixes {
        if {[string match $prefix* $name]} {
            set wanted 1
        }
    }
    foreach pattern $switches {
        if {[string match $pattern $gate]} {
            set wanted 0
        }
    }
    if {$wanted} {
        dict set chosen $name 1
    }
}

set worst {}
set group_worst [dict create]
set listed [lreverse $devices]
foreach path $tables {
    set columns [read_table $path]
    if {[llength $columns] != [llength $listed]} {
        fail "$path: [llength $columns] devices against [llength $listed] in the listing"
    }

    # An extracted layout names drain and source as drawn, so a device whose vds is negative
    # (show prints vds in the device's own polarity, positive for NMOS and PMOS alike when
    # drain and source are as listed) is turned before the stack members are found
    set oriented {}
    set upper [dict create]
    foreach column $columns device $listed {
        lassign $column short vds vdsat id
        lassign $device name drain gate source kind
        if {$short ne [string range $name 0 [expr {[string length $short] - 1}]] || [string length $short] < 10} {
            fail "$path: column $short does not match listed device $name"
        }
        if {$vds < 0} {
            lassign [list $source $drain] drain source
        }
        lappend oriented [list $name $drain $gate $source $kind $vds $vdsat $id]
        dict set upper $source|$gate 1
    }

    set counted 0
    set conducting {}
    foreach device $oriented {
        lassign $device name drain gate source kind vds vdsat id
        if {abs($id) < 5e-7} continue
        set margin [expr {1000*(abs($vds) - abs($vdsat))}]
        lappend conducting [list $name $drain $gate $source $kind $margin]
        if {![dict exists $chosen $name] || [dict exists $upper $drain|$gate]} continue
        incr counted
        if {$worst eq {} || $margin < [lindex $worst 0]} {
            set worst [list $margin $name [file tail $path]]
        }
    }
    if {$counted == 0} {
        fail "$path: no conducting device under [join $prefixes {, }]"
    }
    puts "[file tail $path]: $counted devices judged"

    foreach opamp $opamps {
        dict for {group entries} [fold_groups $path $opamp $conducting] {
            foreach entry $entries {
                lassign $entry margin name
                if {![dict exists $group_worst $group] || $margin < [lindex [dict get $group_worst $group] 0]} {
                    dict set group_worst $group [list $margin $name [file tail $path]]
                }
            }
        }
    }
}
puts "smallest margin at [lindex $worst 1] in [lindex $worst 2]"
puts [format "margin_mv = %.1f" [lindex $worst 0]]
foreach group {source cascode mirror mo pc_diode} {
    if {[dict exists $group_worst $group]} {
        lassign [dict get $group_worst $group] margin name table
        puts "smallest $group margin at $name in $table"
        puts [format "%s_mv = %.1f" $group $margin]
    }
}
