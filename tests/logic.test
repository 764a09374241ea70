# The Icarus bench script: compiling, running and reading figures
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests logic]
file mkdir $work
source [file join $root scripts logic.tcl]

proc case_text {name} {
    global root
    set file [open [file join $root tests cases $name]]
    set text [read $file]
    close $file
    return $text
}

proc case_path {name} {
    global root
    file join $root tests cases $name
}

# Reading printed figures
test logic-known {figures are read from a bench's output} -body {
    ::logic::figures [case_text logic_known.log] {failures checks}
} -result {failures 2 checks 120}

test logic-other-order {the figures come back in the order asked for} -body {
    ::logic::figures [case_text logic_known.log] {checks failures}
} -result {checks 120 failures 2}

test logic-missing {a missing figure fails} -body {
    ::logic::figures [case_text logic_missing.log] {failures checks}
} -returnCodes error -match glob -result {*'checks = ' printed 0 times}

test logic-twice {a figure printed twice fails} -body {
    ::logic::figures [case_text logic_twice.log] {failures checks}
} -returnCodes error -match glob -result {*'failures = ' printed 2 times}

test logic-garbled {a figure that is not a count fails} -body {
    ::logic::figures [case_text logic_garbled.log] {failures checks}
} -returnCodes error -match glob -result {*failures = 'two' is not a count}

test logic-empty {no output fails} -body {
    ::logic::figures "" {unknown_outputs checked_outputs}
} -returnCodes error -match glob -result {*'unknown_outputs = ' printed 0 times}

# Compiling and running
test logic-simulate {a bench is compiled and run, and its figures read} -body {
    set output [::logic::simulate $work known [list [case_path logic_known_tb.sv]]]
    ::logic::figures $output {failures checks}
} -result {failures 3 checks 7}

test logic-compile-error {a bench that does not compile fails} -body {
    ::logic::simulate $work syntax [list [case_path logic_syntax_tb.sv]]
} -returnCodes error -match glob -result {logic: syntax does not compile*}

test logic-vvp-error {a bench that stops with an error fails, even after printing its figures} -body {
    ::logic::simulate $work fatal [list [case_path logic_fatal_tb.sv]]
} -returnCodes error -match glob -result {logic: fatal failed in vvp*}

test logic-missing-source {a missing source fails} -body {
    ::logic::simulate $work missing [list [case_path logic_nothing_tb.sv]]
} -returnCodes error -match glob -result {logic: missing does not compile*}

test logic-unknown-bench {an unknown bench name fails} -body {
    ::logic::run $root $work nokit
} -returnCodes error -match glob -result {logic: no bench 'nokit'*}

test logic-exit-code {the script exits non-zero when it fails} -body {
    list [catch {exec tclsh [file join $root scripts logic.tcl] nokit 2>@1} message] \
        [string match "*no bench 'nokit'*" $message]
} -result {1 1}

cleanupTests
