# Production offset trim of SLAB

# The measurement is a command prefix that gets a code (0 to 63) appended and returns the
# input-referred offset in mV, or raises an error.

namespace eval ::trim {
    variable last_code 63
    variable min_span_mv 10.0
}

# Offset at one code; anything but a finite number is an error
proc ::trim::measure {command code} {
    if {[catch {{*}$command $code} value]} {
        error "trim: measurement at code $code failed: $value"
    }
    set value [string trim $value]
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
        || $number != $number || abs($number) == Inf} {
        error "trim: measurement at code $code returned \"$value\", not an offset in mV"
    }
    return $number
}

proc ::trim::write_record {path code} {
    set file [open $path w]
    puts $file "# SLAB trim record"
    puts $file "code $code"
    close $file
}

# Returns the code of a record; a missing, repeated or out-of-range code is an error
proc ::trim::read_record {path} {
    variable last_code
    set file [open $path]
    set text [read $file]
    close $file
    set codes [regexp -all -inline -line {^code\s+(\S+)\s*$} $text]
    if {[llength $codes] != 2} {
        error "trim: record $path holds no single code line"
    }
    set code [lindex $codes 1]
    if {![string is integer -strict $code] || $code < 0 || $code > $last_code} {
        error "trim: record $path holds the code \"$code\""
    }
    return [expr {$code}]
}

# Runs the trim and returns a dict: code, offset_mv (at the code kept), verify_mv (at the
# code read back), out_of_range (1 at code 0 or 63), polarity, span_mv, searched (the code
# the bit search ended on) and measured (code -> offset of every measurement). The verify
# must agree with the search's own value at that code within half a step.
proc ::trim::run {command record} {
    variable last_code
    variable min_span_mv

    # polarity, and the dead-DAC check
    set offsets [dict create]
    dict set offsets 0 [measure $command 0]
    dict set offsets $last_code [measure $command $last_code]
    set span [expr {[dict get $offsets $last_code] - [dict get $offsets 0]}]
    if {abs($span) < $min_span_mv} {
        error [format "trim: dead DAC, span from code 0 to %d is %.3f mV (under %.1f mV)" \
            $last_code $span $min_span_mv]
    }
    set polarity [expr {$span > 0 ? 1 : -1}]

    # bits from the MSB down: a bit stays set while the offset is still below zero along
    # the polarity, so the search ends on the last code below zero
    set code 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {![dict exists $offsets $trial]} {
            dict set offsets $trial [measure $command $trial]
        }
        if {$polarity * [dict get $offsets $trial] < 0} {
            set code $trial
        }
    }
    set searched $code

    # neighbour on the other side of zero; the smaller offset is kept, the search result on a tie
    if {$polarity * [dict get $offsets $code] < 0} {
        set neighbour [expr {$code + 1}]
    } else {
        set neighbour [expr {$code - 1}]
    }
    if {$neighbour >= 0 && $neighbour <= $last_code} {
        if {![dict exists $offsets $neighbour]} {
            dict set offsets $neighbour [measure $command $neighbour]
        }
        if {abs([dict get $offsets $neighbour]) < abs([dict get $offsets $code])} {
            set code $neighbour
        }
    }

    # record, read back, verify at the code read back
    write_record $record $code
    set stored [read_record $record]
    if {$stored != $code} {
        error "trim: record $record reads back code $stored, $code was written"
    }
    set verify [measure $command $stored]
    set step [expr {abs($span)/$last_code}]
    if {abs($verify - [dict get $offsets $code]) > $step/2} {
        error [format "trim: verify at code %d gives %.4f mV, the search saw %.4f mV" \
            $stored $verify [dict get $offsets $code]]
    }

    dict create code $stored offset_mv [dict get $offsets $code] verify_mv $verify \
        out_of_range [expr {$code == 0 || $code == $last_code}] polarity $polarity \
        span_mv $span searched $searched measured $offsets
}
