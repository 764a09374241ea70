# Figures of the macro top bench (benches/top_figures.inc) from records with known answers
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests]
file mkdir $work

# the known record: code 32, then 26 from 10 us, offset 1.9 mV then 0.1 mV (0.3 mV a code)
set known {
    @SDO_SHIFT@ 0 @B1_HIGH@ {{vdd}} @SUPPLY@ 1.8 @WRITTEN@ 0.1 @SHORT@ 0.1 @STOP@ 20.5u
    @BIT0@ b0 @BIT5@ b5
}

# Run top_known.sp with some placeholders changed; returns {name value ...} of the figures
proc run_top {changes} {
    global root work known
    set map [dict merge $known $changes [list @BENCHES@ [file join $root benches]]]
    set file [open [file join $root tests cases top_known.sp]]
    set text [string map $map [read $file]]
    close $file
    set deck [file join $work top_known.sp]
    set file [open $deck w]
    puts $file $text
    close $file
    set file [open [file join $work .spiceinit] w]
    puts $file "set num_threads=1\nset ngbehavior=hsa"
    close $file
    set figures {}
    if {[catch {exec env SPICE_USERINIT_DIR=$work ngspice -b $deck 2>@1} log]} {
        dict set figures error "ngspice ended with an error"
    }
    foreach line [split $log \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
        if {[regexp -nocase {^\s*error} $line]} {
            dict set figures error $line
        }
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# error counts as integers
proc counts {figures names} {
    lmap name $names {expr {round([dict get $figures $name])}}
}

test top-known {a record that holds every code gives no errors, and the offset step} -body {
    set figures [run_top {}]
    list [dict exists $figures error] [counts $figures {code_errors sdo_errors}] \
        [near [dict get $figures vos_reset_mv] 1.9 1e-6] [near [dict get $figures vos_write_mv] 0.1 1e-6] \
        [near [dict get $figures step_mv] 0.3 1e-6] [near [dict get $figures short_shift_uv] 0 1e-3]
} -result {0 {0 0} 1 1 1 1}

test top-low-bit {B1 at 0.8 V is low on a 1.8 V supply, after the write and the short frame} -body {
    counts [run_top {@B1_HIGH@ 0.8}] {code_errors sdo_errors}
} -result {2 0}

test top-half-supply {the same 0.8 V is high on a 1.5 V supply} -body {
    counts [run_top {@B1_HIGH@ 0.8 @SUPPLY@ 1.5}] {code_errors sdo_errors}
} -result {0 0}

test top-swapped-bits {B0 and B5 swapped misread code 32 twice and leave code 26 alone} -body {
    counts [run_top {@BIT0@ b5 @BIT5@ b0}] {code_errors sdo_errors}
} -result {2 0}

test top-sdo-late {SDO one slot late misreads two bits of 32 and four of 26} -body {
    counts [run_top {@SDO_SHIFT@ 1u}] {code_errors sdo_errors}
} -result {0 6}

test top-step-sign {an offset that rises as the code falls gives a negative step} -body {
    set figures [run_top {@WRITTEN@ 3.7 @SHORT@ 3.7}]
    list [near [dict get $figures step_mv] -0.3 1e-6] [near [dict get $figures vos_write_mv] 3.7 1e-6]
} -result {1 1}

test top-step-double {twice the offset change gives twice the step} -body {
    set figures [run_top {@WRITTEN@ -1.7 @SHORT@ -1.7}]
    near [dict get $figures step_mv] 0.6 1e-6
} -result 1

test top-short-shift {an offset that moves after the short frame shows in short_shift_uv} -body {
    set figures [run_top {@SHORT@ 0.4}]
    near [dict get $figures short_shift_uv] 300 1e-3
} -result 1

test top-record-short {a record that ends before the last check fails} -body {
    set figures [run_top {@STOP@ 18u}]
    list [dict exists $figures error] [dict exists $figures code_errors]
} -result {1 0}

test top-missing-bit {a missing bit record fails} -body {
    set figures [run_top {@BIT5@ b6}]
    dict exists $figures error
} -result 1

cleanupTests
