# Model bench: fits, comparison and reading of ngspice output, and the compiled model itself
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests model]
file mkdir $work
source [file join $root scripts model_bench.tcl]
source [file join $root scripts model_trim_record.tcl]

proc lines_of {case} {
    global root
    set file [open [file join $root tests cases $case]]
    set text [read $file]
    close $file
    split $text \n
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc line_values {mid slope} {
    set values {}
    foreach code [::model_bench::codes] {
        lappend values [expr {$mid + $slope*($code - 32)}]
    }
    return $values
}

# the sweep of the bench, 10 Hz to 20 kHz at 10 points a decade
proc fit_frequencies {} {
    set frequencies {}
    for {set point 0} {$point <= 33} {incr point} {
        lappend frequencies [expr {10.0*10**($point/10.0)}]
    }
    return $frequencies
}

proc spectrum {white flicker exponent} {
    set densities {}
    foreach frequency [fit_frequencies] {
        lappend densities [expr {sqrt($white + $flicker*$frequency**(-$exponent))}]
    }
    return $densities
}

# Offset line
test line-known {a known line gives back its slope and its value at code 32} -body {
    set line [::model_bench::fit_line [::model_bench::codes] [line_values -0.14 0.3226]]
    list [near [dict get $line slope] 0.3226 1e-12] [near [dict get $line mid] -0.14 1e-12]
} -result {1 1}

test line-swapped {the sign swapped} -body {
    set line [::model_bench::fit_line [::model_bench::codes] [line_values 0.14 -0.3226]]
    format "%.6f %.6f" [dict get $line slope] [dict get $line mid]
} -result {-0.322600 0.140000}

# A line through the ends of a bowed curve is not the least-squares line: +0.1 mV at codes
# 0 and 63 and 0 elsewhere moves the mid value by 0.2/64 and leaves the slope at 0.32
# (the two bumps sit symmetrically about the mean code, 31.5)
test line-least-squares {the fit weighs every code, not the ends} -body {
    set values [line_values 0.0 0.32]
    lset values 0 [expr {[lindex $values 0] + 0.1}]
    lset values 63 [expr {[lindex $values 63] + 0.1}]
    set line [::model_bench::fit_line [::model_bench::codes] $values]
    format "%.6f %.6f" [dict get $line slope] [dict get $line mid]
} -result {0.320000 0.003125}

test line-one-code {points at one code fail} -body {
    ::model_bench::fit_line {5 5 5} {1.0 2.0 3.0}
} -returnCodes error -match glob -result {*every point is at one code*}

test line-short {unequal lists fail} -body {
    ::model_bench::fit_line {0 1 2} {1.0 2.0}
} -returnCodes error -match glob -result {*3 codes and 2 values*}

# Largest error
test error-low-end {the larger error at code 0 is found} -body {
    set model [line_values 0.0 0.32]
    set transistors $model
    lset transistors 0 [expr {[lindex $model 0] + 0.12}]
    lset transistors 63 [expr {[lindex $model 63] - 0.05}]
    set worst [::model_bench::largest_error $model $transistors]
    list [format %.4f [dict get $worst error]] [dict get $worst index]
} -result {0.1200 0}

test error-high-end {the larger error at code 63 is found} -body {
    set model [line_values 0.0 0.32]
    set transistors $model
    lset transistors 0 [expr {[lindex $model 0] + 0.05}]
    lset transistors 63 [expr {[lindex $model 63] - 0.12}]
    set worst [::model_bench::largest_error $model $transistors]
    list [format %.4f [dict get $worst error]] [dict get $worst index]
} -result {0.1200 63}

test error-order {the curves given the other way round} -body {
    set model [line_values 0.0 0.32]
    set transistors $model
    lset transistors 63 [expr {[lindex $model 63] - 0.12}]
    set worst [::model_bench::largest_error $transistors $model]
    list [format %.4f [dict get $worst error]] [dict get $worst index]
} -result {0.1200 63}

test error-short {curves of unequal length fail} -body {
    ::model_bench::largest_error [line_values 0.0 0.32] [lrange [line_values 0.0 0.32] 0 62]
} -returnCodes error -match glob -result {*64 and 63 points*}

# Noise fit
test noise-known {white and 1/f flicker come back} -body {
    set white [expr {(31e-9)**2}]
    set flicker [expr {$white*4600.0}]
    set fit [::model_bench::fit_noise [fit_frequencies] [spectrum $white $flicker 1.0]]
    list [near [dict get $fit white] $white [expr {1e-6*$white}]] \
        [near [dict get $fit flicker] $flicker [expr {1e-6*$flicker}]] \
        [format %.3f [dict get $fit exponent]]
} -result {1 1 1.000}

test noise-exponent {a flicker of 1/f^1.2 comes back with its exponent} -body {
    set white [expr {(20e-9)**2}]
    set flicker [expr {(600e-9)**2}]
    set fit [::model_bench::fit_noise [fit_frequencies] [spectrum $white $flicker 1.2]]
    list [format %.3f [dict get $fit exponent]] \
        [format %.2f [expr {sqrt([dict get $fit white])*1e9}]] \
        [format %.1f [expr {sqrt([dict get $fit flicker])*1e9}]]
} -result {1.200 20.00 600.0}

test noise-white-only {a flat spectrum gives its white level and no flicker to speak of} -body {
    set densities {}
    foreach frequency [fit_frequencies] {
        lappend densities 30e-9
    }
    set fit [::model_bench::fit_noise [fit_frequencies] $densities]
    list [format %.3f [expr {sqrt([dict get $fit white])*1e9}]] \
        [expr {[dict get $fit flicker]*10.0**(-[dict get $fit exponent]) < 1e-6*[dict get $fit white]}]
} -result {30.000 1}

test noise-short {two points fail} -body {
    ::model_bench::fit_noise {10 100} {1e-7 5e-8}
} -returnCodes error -match glob -result {*three or more points*}

test noise-negative {a zero density fails} -body {
    ::model_bench::fit_noise {10 100 1000} {1e-7 0 5e-8}
} -returnCodes error -match glob -result {*noise point 0 V/rtHz at 100 Hz*}

# Bandwidth
test f3db-one-pole {a one-pole response gives its pole} -body {
    set frequencies {}
    set magnitudes {}
    for {set point 0} {$point <= 60} {incr point} {
        set frequency [expr {10.0*10**($point/10.0)}]
        lappend frequencies $frequency
        lappend magnitudes [expr {19.87/sqrt(1 + ($frequency/347e3)**2)}]
    }
    format %.3f [expr {[::model_bench::f3db $frequencies $magnitudes]/1e3}]
} -result {347.000}

test f3db-flat {a response that never falls 3 dB fails} -body {
    ::model_bench::f3db {1e3 1e4 1e5} {20.0 19.0 15.0}
} -returnCodes error -match glob -result {*never falls 3 dB*}

# Parameters, in volts and hertz
test parameters-units {the line in mV goes to the input in volts through the gain} -body {
    set line [dict create mid -0.14 slope 0.3226]
    set noise [dict create white [expr {(31e-9)**2}] flicker [expr {(31e-9)**2*4600}] exponent 1.0]
    set parameters [::model_bench::parameters $line $noise 19.5 347e3]
    format "%.6g %.6g %.6g %.4g %.6g %.6g" [dict get $parameters vos_mid] [dict get $parameters vos_step] \
        [dict get $parameters gain] [dict get $parameters en_white] [dict get $parameters flicker_corner] \
        [dict get $parameters fpole1]
} -result {-0.00014359 0.000330872 19.5 3.1e-08 4600 347000}

# ngspice output
test read-garbled {a garbled value fails and names its place} -body {
    ::model_bench::series [lines_of model_vos_garbled] transistor_vos 2
} -returnCodes error -match glob -result {*value 2 of transistor_vos is "1.2x3"*}

test read-count {a count other than the one expected fails} -body {
    set lines [lrange [lines_of model_vos_garbled] 0 1]
    list [::model_bench::series $lines transistor_vos 2] \
        [catch {::model_bench::series $lines transistor_vos 64} message] $message
} -result {{-10.46829436 -10.14432333} 1 {model bench: 2 values of transistor_vos where 64 were expected}}

test read-nan {a nan density fails} -body {
    ::model_bench::small_signal [lines_of model_noise_nan] 27
} -returnCodes error -match glob -result {*noise_in is "nan"*}

test read-empty {an output without the sweep fails} -body {
    ::model_bench::small_signal [lines_of model_empty] 27
} -returnCodes error -match glob -result {*no value of noise_hz*}

test read-error {an ngspice error line voids the output} -body {
    ::model_bench::check_output [lines_of model_error_line]
} -returnCodes error -match glob -result {*ngspice reported "Error: no such vector transistor_vos"*}

test simulate-broken {a deck that ngspice can't read fails} -body {
    set file [open [file join $root tests cases model_broken.sp]]
    set deck [read $file]
    close $file
    ::model_bench::simulate [file join $work broken] broken $deck {}
} -returnCodes error -match glob -result {*model bench: *}

# The compiled model: code from the bit pins, offset line and noise. At a gain of 19.5 the
# offset printed as output over 20 is 0.975 of the input offset, -0.2 + 0.3 (code - 32) mV.
test model-codes {the compiled model gives the line at codes 0, 1, 32 and 63 and its noise} -body {
    set osdi [::model_bench::compile $root $work]
    set file [open [file join $root tests cases model_codes.sp]]
    set deck [read $file]
    close $file
    set lines [::model_bench::simulate [file join $work codes] codes $deck [list "osdi $osdi"]]
    set figures {}
    foreach name {vos_0 vos_1 vos_32 vos_63} {
        lappend figures [format %.4f [::model_bench::series $lines $name 1]]
    }
    lappend figures [format %.3f [expr {[::model_bench::series $lines en_1k 1]*1e9}]]
    lappend figures [format %.4f [::model_bench::series $lines gain_1k 1]]
} -result {-9.5550 -9.2625 -0.1950 8.8725 67.082 19.4999}

# Trim record statistics
test record-statistics {mean, sigma, worst and percentiles of a known list} -body {
    set summary [::model_trim_record::statistics {3.0 1.0 5.0 2.0 4.0}]
    format "%.4f %.4f %.4f %.4f %.4f %.4f" [dict get $summary mean] [dict get $summary sigma] \
        [dict get $summary worst] [dict get $summary p0.5] [dict get $summary p0.001] [dict get $summary p0.999]
} -result {3.0000 1.5811 5.0000 3.0000 1.0040 4.9960}

test record-worst-order {the worst magnitude is found on either side, in either order} -body {
    list [dict get [::model_trim_record::statistics {-0.3 0.2 0.1}] worst] \
        [dict get [::model_trim_record::statistics {0.1 0.2 -0.3}] worst] \
        [dict get [::model_trim_record::statistics {0.3 -0.2 0.1}] worst]
} -result {0.3 0.3 0.3}

test record-one-value {one trimmed value is no distribution} -body {
    ::model_trim_record::statistics {0.1}
} -returnCodes error -match glob -result {*1 values, two or more needed*}

# 30 trims on the compiled model: every trimmed offset lies within half of its own step,
# which is at most 0.3227 + 4 x 0.01479 mV
test record-model {trims on the compiled model end within half a step} -body {
    set ::model_trim_record::draws 30
    set output [::model_trim_record::main [file join $work record]]
    set ::model_trim_record::draws 1200
    set file [open [file join $work record model_trim_record.txt]]
    set text [read $file]
    close $file
    regexp -line {^trims (\d+)$} $text -> trims
    regexp -line {^failures (\d+)$} $text -> failures
    regexp -line {^trimmed_worst_mv (\S+)$} $text -> worst
    list $trims $failures [expr {$worst > 0.05 && $worst < 0.19}]
} -output {*} -match glob -result {30 0 1}

cleanupTests
