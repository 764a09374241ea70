# Production trim procedure against scripted offsets, and the trim bench's reading of ngspice
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests trim]
file mkdir $work
source [file join $root scripts trim.tcl]
source [file join $root scripts trim_bench.tcl]


# offset = intercept + slope (code - 32), in mV
proc line_offset {intercept slope code} {
    expr {$intercept + $slope*($code - 32)}
}

# as line_offset, but returns the given text at one code
proc broken_at {bad text intercept slope code} {
    if {$code == $bad} {
        return $text
    }
    line_offset $intercept $slope $code
}

# as line_offset, with the offset shifted by 1 mV from the given call on
proc drifting {after intercept slope code} {
    global calls
    incr calls
    set offset [line_offset $intercept $slope $code]
    expr {$calls >= $after ? $offset + 1.0 : $offset}
}

proc trim_result {command} {
    global work
    ::trim::run $command [file join $work record.txt]
}

proc lines_of {case} {
    global root
    set file [open [file join $root tests cases $case]]
    set text [read $file]
    close $file
    split $text \n
}

# Known lines: the zero crossing of 3.1 - 0.32 (code - 32) is at code 41.69, so code 41
# (+0.22 mV) and code 42 (-0.10 mV) lie either side, and 42 is kept
test trim-known {a known offset line gives the code next to its zero crossing} -body {
    set result [trim_result {line_offset 3.1 -0.32}]
    list [dict get $result code] [format %.2f [dict get $result offset_mv]] \
        [dict get $result polarity] [dict get $result out_of_range]
} -result {42 -0.10 -1 0}

test trim-swapped {the sign swapped gives the same code} -body {
    set result [trim_result {line_offset -3.1 0.32}]
    list [dict get $result code] [format %.2f [dict get $result offset_mv]] [dict get $result polarity]
} -result {42 0.10 1}

# 3.0 - 0.32 (code - 32): code 41 at +0.12 mV, code 42 at -0.20 mV
test trim-neighbour-search {the search result is kept when it is the smaller offset} -body {
    set result [trim_result {line_offset 3.0 -0.32}]
    list [dict get $result searched] [dict get $result code] [format %.2f [dict get $result offset_mv]]
} -result {41 41 0.12}

test trim-neighbour-across {the neighbour across zero is kept when it is the smaller offset} -body {
    set result [trim_result {line_offset 3.1 -0.32}]
    list [dict get $result searched] [dict get $result code]
} -result {41 42}

test trim-neighbour-swapped {with the sign swapped, both orders} -body {
    set kept [trim_result {line_offset -3.0 0.32}]
    set moved [trim_result {line_offset -3.1 0.32}]
    list [dict get $kept searched] [dict get $kept code] [dict get $moved searched] [dict get $moved code]
} -result {41 41 41 42}

test trim-record {the code is written to the record and read back} -body {
    set result [trim_result {line_offset 3.1 -0.32}]
    list [::trim::read_record [file join $work record.txt]] [format %.2f [dict get $result verify_mv]]
} -result {42 -0.10}

test trim-record-garbled {a record without a single valid code fails} -body {
    set path [file join $work garbled.txt]
    set file [open $path w]
    puts $file "code 4x"
    close $file
    ::trim::read_record $path
} -returnCodes error -match glob -result {*holds the code "4x"*}

test trim-verify {a verify that disagrees with the search fails} -body {
    set calls 0
    trim_result {drifting 9 3.1 -0.32}
} -returnCodes error -match glob -result {*verify at code 42*}

foreach {name text} {empty {} garbled -0.1x2 nan NaN infinite Inf word none} {
    test trim-result-$name "a $name result at one code fails" -body {
        trim_result [list broken_at 48 $text 3.1 -0.32]
    } -returnCodes error -match glob -result {*at code 48 returned*}
}

test trim-result-missing {a measurement that raises an error fails} -body {
    trim_result {error "no simulator output"}
} -returnCodes error -match glob -result {*at code 0 failed: no simulator output*}

test trim-dead-flat {a flat DAC is refused} -body {
    trim_result {line_offset 0.5 0.0}
} -returnCodes error -match glob -result {*dead DAC*}

test trim-dead-small {a span of 9.45 mV, under 10 mV, is refused} -body {
    trim_result {line_offset 0.5 0.15}
} -returnCodes error -match glob -result {*dead DAC, span from code 0 to 63 is 9.450 mV*}

# +12 mV with a span of -20.16 mV leaves +2.08 mV at code 63, -12 mV leaves -1.76 mV at code 0
test trim-range-high {+12 mV ends at code 63, out of range} -body {
    set result [trim_result {line_offset 12.0 -0.32}]
    list [dict get $result code] [dict get $result out_of_range] [format %.2f [dict get $result offset_mv]]
} -result {63 1 2.08}

test trim-range-low {-12 mV ends at code 0, out of range} -body {
    set result [trim_result {line_offset -12.0 -0.32}]
    list [dict get $result code] [dict get $result out_of_range] [format %.2f [dict get $result offset_mv]]
} -result {0 1 -1.76}

# The bench's reading of ngspice output
test bench-point {the offset of the last point is read} -body {
    set lines [lines_of trim_bench_point]
    list [::trim_bench::value $lines trim_points] [::trim_bench::value $lines trim_last]
} -result {3.0 -0.1412322101}

foreach {case message} {
    missing {*0 values of trim_last*}
    twice {*2 values of trim_last*}
    empty {*0 values of trim_last*}
    garbled {*trim_last is "-1.41232x10e-01", not a number*}
    nan {*trim_last is "nan", not a number*}
} {
    test bench-point-$case "a $case offset line fails" -body {
        ::trim_bench::value [lines_of trim_bench_point_$case] trim_last
    } -returnCodes error -match glob -result $message
}

test bench-hold {the six held points are read in order} -body {
    ::trim_bench::column [lines_of trim_bench_hold] 6
} -result {-0.18902826 -0.121513361 -0.101917696 0.46836852 0.32661802 0.6107317}

test bench-hold-short {five held points where six were expected fail} -body {
    ::trim_bench::column [lines_of trim_bench_hold_short] 6
} -returnCodes error -match glob -result {*5 rows where 6 were expected*}

test bench-hold-garbled {a garbled held point fails} -body {
    ::trim_bench::column [lines_of trim_bench_hold_garbled] 6
} -returnCodes error -match glob -result {*garbled row*}

test bench-op-method {the operating-point command is read from benches/op_transient.inc} -body {
    ::trim_bench::op_method $root
} -result {{optran 0 0 0 100n 10u 0}}

test bench-op-method-comments {an op_transient.inc of comments only fails} -body {
    ::trim_bench::op_method [file join $root tests cases op_transient_comments]
} -returnCodes error -match glob -result {*holds no command*}

test bench-op-method-missing {a missing op_transient.inc fails} -body {
    ::trim_bench::op_method [file join $root tests cases no_such_root]
} -returnCodes error -match glob -result {*no such file*}

test bench-failed {an ngspice error voids the point even with a value printed} -body {
    ::trim_bench::check_output [lines_of trim_bench_failed]
} -returnCodes error -match glob -result {*ngspice reported "Error: Transient op failed*}

# Real run at tt with 2.0 mV in series with INP: the code must be where the line through
# the untrimmed offset at code 32 with the run's own slope crosses zero. The held points
# written for plots must hold the worst that the run reports (printed to 5 digits)
test bench-sim-tt {a 2.0 mV input offset at tt is trimmed to the code the step predicts} -body {
    set out [file join $root build tests trim_sim]
    set output [exec env SLAB_TRIM_INPUT_MV=2.0 signoff sim [file join $root signoff slab.toml] trim \
        --corner tt --samples 0 --out $out 2>@1]
    set figures {}
    foreach {-> name value} [regexp -all -inline {([a-z_0-9]+)=([-+0-9.eE]+)} $output] {
        dict set figures $name $value
    }
    set slope [dict get $figures slope_mv]
    set predicted [expr {round(32 - [dict get $figures offset_code32_mv]/$slope)}]
    set file [open [file join $out spec trim tt trim_held.txt]]
    set held [lsearch -all -inline -not -glob [split [string trim [read $file]] "\n"] #*]
    close $file
    set worst 0.0
    foreach line $held {
        set worst [expr {max($worst, abs([lindex $line 2]))}]
    }
    list [expr {abs($slope) > 0.25 && abs($slope) < 0.4}] \
        [expr {abs([dict get $figures code] - $predicted) <= 1}] \
        [expr {abs([dict get $figures offset_trim_mv]) <= abs($slope)}] \
        [llength $held] [expr {abs($worst - max([dict get $figures offset_supply_mv], [dict get $figures offset_temp_mv])) < 1e-4}]
} -result {1 1 1 9 1}

cleanupTests
