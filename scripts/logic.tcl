#!/usr/bin/env tclsh
# Icarus benches of slab_trim_reg: tclsh scripts/logic.tcl logic|logic_reset

namespace eval ::logic {
    variable benches {
        logic       {bench tb/slab_trim_reg_tb.sv       figures {failures checks}}
        logic_reset {bench tb/slab_trim_reg_reset_tb.sv figures {unknown_outputs checked_outputs}}
    }
}

# Each figure must be printed exactly once, as "name = integer"
proc ::logic::figures {text names} {
    set found {}
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (\\S*)\\s*\$" $text]
        set count [expr {[llength $values] / 2}]
        if {$count != 1} {
            error "logic: '$name = ' printed $count times"
        }
        set value [lindex $values 1]
        if {![string is entier -strict $value] || $value < 0} {
            error "logic: $name = '$value' is not a count"
        }
        dict set found $name $value
    }
    return $found
}

# Compiles the sources in work and runs them, returning what the bench printed
proc ::logic::simulate {work name sources} {
    file mkdir $work
    set image [file join $work $name.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        error "logic: $name does not compile\n$message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        error "logic: $name failed in vvp\n$output"
    }
    set log [open [file join $work $name.log] w]
    puts -nonewline $log $output
    close $log
    return $output
}

proc ::logic::run {root work name} {
    variable benches
    if {![dict exists $benches $name]} {
        error "logic: no bench '$name' (one of [dict keys $benches])"
    }
    set bench [dict get $benches $name]
    set sources [list [file join $root rtl slab_trim_reg.sv] [file join $root [dict get $bench bench]]]
    set output [simulate $work $name $sources]
    return [figures $output [dict get $bench figures]]
}

proc ::logic::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh scripts/logic.tcl logic|logic_reset"
    }
    set name [lindex $arguments 0]
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work [file join $root build $name]
    }
    dict for {figure value} [run $root $work $name] {
        puts "$figure = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::logic::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
