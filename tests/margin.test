# Saturation-margin measurement of the headroom bench against typed-in device tables
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches measure margin.tcl]
set prefixes {m.xch.xcore.xa m.xch.xcore.xdiff m.xch.xcore.xbias}

proc margin {case} {
    global root script prefixes
    set code [catch {exec tclsh $script [file join $root tests cases $case] {*}$prefixes 2>@1} output]
    if {$code} {
        return "failed"
    }
    if {![regexp {margin_mv = (\S+)} $output -> value]} {
        return "no figure"
    }
    return $value
}

# 0.33 - 0.25 V on a PMOS with signed values; the DAC device and the idle bias device are
# worse but do not count
test margin-known {smallest margin over chosen, conducting devices} -body {
    margin margin_known
} -result 80.0

# the worst device is first in one table and last in the other
test margin-order {worst over devices and over tables, in both orders} -body {
    margin margin_order
} -result 60.0

test margin-missing {a table without vdsat fails} -body {
    margin margin_missing
} -result failed

test margin-garbled {a value that is not a number fails} -body {
    margin margin_garbled
} -result failed

test margin-empty {a folder without tables fails} -body {
    margin margin_empty
} -result failed

# lower stack devices in triode are not judged; the drain end (120 mV) is
test margin-stack {a series stack is judged by its drain-end device} -body {
    margin margin_stack
} -result 120.0

test margin-mismatch {a show column that is not the listed device fails} -body {
    margin margin_mismatch
} -result failed

# three steering switches, gated by an inner bit complement, a bench bit and ground, sit
# in triode; only the unit source, 0.45 - 0.38 V, is judged
test margin-switch {devices gated by a switch pattern are left out} -body {
    set code [catch {exec tclsh $script [file join $root tests cases margin_switch] \
        m.xch.xcore.xdac -switches {b[0-5]} {*.bn[0-5]} 0 vdda 2>@1} output]
    list $code [regexp -inline {margin_mv = \S+} $output]
} -result {0 {{margin_mv = 70.0}}}

# the same tables with no switch pattern judge the worst switch
test margin-switch-off {without -switches the switches count} -body {
    set code [catch {exec tclsh $script [file join $root tests cases margin_switch] \
        m.xch.xcore.xdac 2>@1} output]
    list $code [regexp -inline {margin_mv = \S+} $output]
} -result {0 {{margin_mv = -180.0}}}

test margin-switch-empty {-switches without a pattern fails} -body {
    catch {exec tclsh $script [file join $root tests cases margin_switch] \
        m.xch.xcore.xdac -switches 2>@1}
} -result 1

# the stack's lower device is listed with drain and source swapped and a negative vds; it
# is turned and left out, so the drain-end device's 0.32 - 0.20 V is the worst, and the
# PMOS with show's positive vds counts 150 mV
test margin-turned {a device listed source first is turned by the sign of vds} -body {
    margin margin_turned
} -result 120.0

test margin-nolisting {tables without the expanded listing fail} -body {
    margin margin_nolisting
} -result failed

cleanupTests
