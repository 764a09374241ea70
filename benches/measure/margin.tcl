#!/usr/bin/env tclsh
# Saturation margin from ngspice "show m : vds vdsat id" tables and the expanded listing
# Usage: margin.tcl DIR PREFIX ... [-switches GATE ...]; reads DIR/expanded.txt and every
# DIR/headroom_*.txt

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

# MOS devices in listing order: name drain gate source
proc read_listing {path} {
    set devices {}
    foreach line [read_lines $path] {
        if {[regexp {^\s*\d+\s*:\s*(m\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s} $line -> name drain gate source]} {
            lappend devices [list [string tolower $name] $drain $gate $source]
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

set switches {}
set marker [lsearch -exact $argv -switches]
if {$marker >= 0} {
    set switches [lrange $argv [expr {$marker + 1}] end]
    set argv [lrange $argv 0 [expr {$marker - 1}]]
    if {[llength $switches] == 0} {
        fail "-switches needs at least one gate pattern"
    }
}
if {[llength $argv] < 2} {
    fail "usage: margin.tcl DIR PREFIX ... \[-switches GATE ...\]"
}
set folder [lindex $argv 0]
set prefixes [lrange $argv 1 end]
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
        lassign $device name drain gate source
        if {$short ne [string range $name 0 [expr {[string length $short] - 1}]] || [string length $short] < 10} {
            fail "$path: column $short does not match listed device $name"
        }
        if {$vds < 0} {
            lassign [list $source $drain] drain source
        }
        lappend oriented [list $name $drain $gate $vds $vdsat $id]
        dict set upper $source|$gate 1
    }

    set counted 0
    foreach device $oriented {
        lassign $device name drain gate vds vdsat id
        if {![dict exists $chosen $name] || [dict exists $upper $drain|$gate] || abs($id) < 5e-7} continue
        incr counted
        set margin [expr {1000*(abs($vds) - abs($vdsat))}]
        if {$worst eq {} || $margin < [lindex $worst 0]} {
            set worst [list $margin $name [file tail $path]]
        }
    }
    if {$counted == 0} {
        fail "$path: no conducting device under [join $prefixes {, }]"
    }
    puts "[file tail $path]: $counted devices judged"
}
puts "smallest margin at [lindex $worst 1] in [lindex $worst 2]"
puts [format "margin_mv = %.1f" [lindex $worst 0]]
