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

# Two op-amps, A1 as the schematic names it and A3 as an extraction does (devices x2, x5, ...,
# MCA listed source first). The worst of each group sits in a different op-amp and table:
# sources in A3 at pos (0.27 - 0.15 V), cascodes in A1 at zero (MCB, 0.45 - 0.20 V, under the
# turned MCA's 280 mV), mirror in A3 at zero, MO in A1 at pos and the diode in A3 at zero. The
# lower stack members in triode and a dummy diode without current are not judged.
proc fold_figures {case args} {
    global root script
    set code [catch {exec tclsh $script [file join $root tests cases $case] \
        m.xch.xcore.xa m.xch.xcore.xdiff {*}$args 2>@1} output]
    if {$code} {
        return failed
    }
    regexp -all -inline {[a-z_]+_mv = \S+} $output
}

test margin-fold {smallest margin of each folded-cascode group over op-amps and tables} -body {
    fold_figures margin_fold -fold m.xch.xcore.xa1 m.xch.xcore.xdiff.xa3
} -result {{margin_mv = 120.0} {source_mv = 120.0} {cascode_mv = 250.0} {mirror_mv = 180.0} {mo_mv = 210.0} {pc_diode_mv = 550.0}}

# An extracted cascode may come as two fingers on the same nets; A3's MCB has a second finger
# (x9) at zero with 0.33 - 0.20 V, which becomes the worst cascode
test margin-fold-fingers {a cascode drawn as two fingers counts as one side} -body {
    fold_figures margin_fold_fingers -fold m.xch.xcore.xa1 m.xch.xcore.xdiff.xa3
} -result {{margin_mv = 120.0} {source_mv = 120.0} {cascode_mv = 130.0} {mirror_mv = 180.0} {mo_mv = 210.0} {pc_diode_mv = 550.0}}

test margin-fold-one {one op-amp alone gives its own worst} -body {
    fold_figures margin_fold -fold m.xch.xcore.xa1
} -result {{margin_mv = 120.0} {source_mv = 150.0} {cascode_mv = 250.0} {mirror_mv = 200.0} {mo_mv = 210.0} {pc_diode_mv = 600.0}}

test margin-fold-off {without -fold only the smallest margin is given} -body {
    fold_figures margin_fold
} -result {{margin_mv = 120.0}}

test margin-fold-nodiode {an op-amp whose cascode-gate diode carries no current fails} -body {
    fold_figures margin_fold_nodiode -fold m.xch.xcore.xa1 m.xch.xcore.xdiff.xa3
} -result failed

test margin-fold-mirror {a mirror gated by both cascode drains fails} -body {
    fold_figures margin_fold_mirror -fold m.xch.xcore.xa1 m.xch.xcore.xdiff.xa3
} -result failed

test margin-fold-empty {-fold without a prefix fails} -body {
    fold_figures margin_fold -fold
} -result failed

test margin-fold-switches {-fold and -switches in either order} -body {
    list [fold_figures margin_fold -fold m.xch.xcore.xa1 -switches nothing] \
        [fold_figures margin_fold -switches nothing -fold m.xch.xcore.xa1]
} -result [lrepeat 2 {{margin_mv = 120.0} {source_mv = 150.0} {cascode_mv = 250.0} {mirror_mv = 200.0} {mo_mv = 210.0} {pc_diode_mv = 600.0}}]

cleanupTests
