# Trim bench of the whole channel, trimmed at 27 C and 1.8 V and held over supply and temperature

# One ngspice process is driven through a pipe. Its first analysis is a dc sweep of a dummy
# source that is paused after every point, so that each measurement is one more point. The
# channel's points do not continue from the last solution, so each one is settled by the
# transient operating point of benches/op_transient.inc, as in the other channel benches.

source [file join [file dirname [info script]] trim.tcl]

namespace eval ::trim_bench {
    variable done_mark "@@trim_bench_done@@"
    variable ngspice {}
    variable log {}
    variable points 0
    variable offset_expr {1000*((v(out) - v(ref))/20 - (v(bp) - v(bn)))}
    # Every point after the first starts from the last settled point (the code, supply or
    # temperature moved), where a 5 us transient comes within 5 uV input-referred of a 30 us
    # one even after a full-scale code change (doc/notes/operating-point.rst). The first
    # point starts from rest with the 10 us of benches/op_transient.inc; it is code 0, which
    # gives only the polarity and the span, where tens of uV do not matter
    variable search_op "optran 0 0 0 100n 5u 0"
    # The held temperatures jump from 27 C to -40 C at once, which the second op-amp's channel
    # does not settle in 5 us at ss (1.46 mV against 0.23 mV after 20 us on one sample,
    # doc/notes/operating-point.rst), so the temperature sweep takes 10 us a point
    variable held_op "optran 0 0 0 100n 10u 0"
}

proc ::trim_bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "trim bench: $name is not set"
    }
    return $::env($name)
}

# The deck's supply and code sources are altered between points. The extra input source
# (vsigp, in series with INP) is part of the offset that the trim nulls, so the offset is
# taken from the bridge nodes bp and bn rather than from the channel's own inputs.
proc ::trim_bench::deck {root header netlist vref extra_mv} {
    set extra_v [expr {-$extra_mv/1000.0}]
    return [join [list \
        "* SLAB production trim, channel at 27 C and 1.8 V" \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $root benches fixture.spice]" \
        ".include [file join $root benches code_sweep.spice]" \
        ".include [file join $root spice slab_channel.spice]" \
        ".param vdd=1.8 vref=$vref" \
        ".temp 27" \
        ".options klu" \
        "" \
        "vsup sup 0 1.8" \
        "vck ck sup 0" \
        "vcode codev 0 32" \
        "vsigp bp inp $extra_v" \
        "vsign bn inn 0" \
        "xch vdda 0 inp inn ref out b0 b1 b2 b3 b4 b5 slab_channel" \
        "" \
        "* dummy sweep source: one point per measurement" \
        "vstep stepnode 0 0" \
        "rstep stepnode 0 1k" \
        ".end"] \n]
}

proc ::trim_bench::spiceinit {} {
    join {
        "set num_threads=1"
        "set ng_nomodcheck"
        "set numdgt=10"
        "set ngbehavior=hsa"
        "set noaskquit"
    } \n
}

# Lines of ngspice output that void a run
proc ::trim_bench::check_output {lines} {
    foreach line $lines {
        if {[regexp -nocase {^\s*(error|fatal)|aborted|DC solution failed|could not be simulated|not available|no such vector|there aren't any circuits} $line]} {
            error "trim bench: ngspice reported \"[string trim $line]\""
        }
    }
}

# Returns the number printed as "name = number" exactly once; anything else is an error
proc ::trim_bench::value {lines name} {
    set found {}
    foreach line $lines {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> key text] && $key eq $name} {
            lappend found $text
        }
    }
    if {[llength $found] != 1} {
        error "trim bench: [llength $found] values of $name in the ngspice output"
    }
    set text [lindex $found 0]
    if {![string is double -strict $text] || [catch {expr {double($text)}} number]
        || $number != $number || abs($number) == Inf} {
        error "trim bench: $name is \"$text\", not a number"
    }
    return $number
}

# Rows "index sweep value" of a printed vector, exactly count of them
proc ::trim_bench::column {lines count} {
    set values {}
    foreach line $lines {
        if {[regexp {^\s*(\d+)\s+(\S+)\s+(\S+)\s*$} $line -> index sweep text]} {
            if {$index != [llength $values] || ![string is double -strict $text]
                || [catch {expr {double($text)}} number] || $number != $number} {
                error "trim bench: garbled row \"[string trim $line]\""
            }
            lappend values $number
        }
    }
    if {[llength $values] != $count} {
        error "trim bench: [llength $values] rows where $count were expected"
    }
    return $values
}

# The operating-point commands of benches/op_transient.inc, its lines that are not comments
proc ::trim_bench::op_method {root} {
    set file [open [file join $root benches op_transient.inc]]
    set commands {}
    foreach line [split [read $file] \n] {
        if {[string trim $line] ne "" && ![string match {\**} [string trim $line]]} {
            lappend commands [string trim $line]
        }
    }
    close $file
    if {![llength $commands]} {
        error "trim bench: benches/op_transient.inc holds no command"
    }
    return $commands
}

proc ::trim_bench::start {dir deck} {
    variable ngspice
    variable log
    set log [open [file join $dir ngspice.log] w]
    set here [pwd]
    cd $dir
    set ngspice [open "|env SPICE_USERINIT_DIR=$dir stdbuf -oL ngspice -p $deck 2>@1" r+]
    cd $here
    fconfigure $ngspice -buffering line
    talk {}
}

# ngspice still writes after quit, so its output is read to the end before the pipe closes
proc ::trim_bench::finish {} {
    variable ngspice
    variable log
    puts $ngspice "quit"
    flush $ngspice
    puts -nonewline $log [read $ngspice]
    close $ngspice
    close $log
    set ngspice {}
}

# Sends commands and returns the output up to the done mark, without prompts
proc ::trim_bench::talk {commands} {
    variable ngspice
    variable log
    variable done_mark
    foreach command [concat $commands [list "echo $done_mark"]] {
        puts $ngspice $command
    }
    set lines {}
    while {1} {
        if {[gets $ngspice line] < 0} {
            error "trim bench: ngspice ended unexpectedly"
        }
        puts $log $line
        if {$line eq $done_mark} {
            break
        }
        if {![regexp {^ngspice \d+ ->} $line]} {
            lappend lines $line
        }
    }
    flush $log
    check_output $lines
    return $lines
}

# One more point of the paused sweep; returns its offset in mV
proc ::trim_bench::point {alters} {
    variable points
    variable offset_expr
    set commands {}
    foreach {source value} $alters {
        lappend commands "alter $source dc=$value"
    }
    if {$points == 0} {
        lappend commands "stop after 1" "dc vstep 0 100000 1"
    } else {
        lappend commands "step"
    }
    # a one-point vector is a scalar, which can't be indexed
    if {$points == 0} {
        set last "mean(trim_vos)"
    } else {
        set last "trim_vos\[trim_points - 1\]"
    }
    lappend commands "let trim_vos = $offset_expr" "let trim_points = length(trim_vos)" \
        "let trim_last = $last" "print trim_points" "print trim_last"
    set lines [talk $commands]
    incr points
    if {[value $lines trim_points] != $points} {
        error "trim bench: the sweep holds [value $lines trim_points] points, $points expected"
    }
    return [value $lines trim_last]
}

proc ::trim_bench::offset_at {code} {
    variable points
    variable search_op
    set offset [point [list vcode $code]]
    if {$points == 1} {
        talk [list $search_op]
    }
    return $offset
}

# Held code at -40 and 85 C, supplies 1.62, 1.8 and 1.98 V
proc ::trim_bench::held_temperatures {} {
    variable offset_expr
    variable held_op
    set lines [talk [list "delete all" "alter vsup dc=1.8" $held_op \
        "dc vsup 1.62 1.98 0.18 temp -40 85 125" "let trim_hold = $offset_expr" "print trim_hold"]]
    column $lines 6
}

# The held code's offsets for plots: 27 C at 1.8, 1.62 and 1.98 V, then the temperature sweep
proc ::trim_bench::write_held {path supply temperature} {
    set file [open $path w]
    puts $file "# temp_c vdd_v offset_mv"
    foreach volts {1.8 1.62 1.98} offset $supply {
        puts $file "27 $volts $offset"
    }
    set index 0
    foreach celsius {-40 85} {
        foreach volts {1.62 1.8 1.98} {
            puts $file "$celsius $volts [lindex $temperature $index]"
            incr index
        }
    }
    close $file
}

proc ::trim_bench::worst {values} {
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

proc ::trim_bench::main {} {
    variable ngspice
    set root [pwd]
    set dir [environment SIGNOFF_DIR]
    set extra_mv 0.0
    if {[info exists ::env(SLAB_TRIM_INPUT_MV)] && $::env(SLAB_TRIM_INPUT_MV) ne ""} {
        set extra_mv $::env(SLAB_TRIM_INPUT_MV)
    }
    set deck [file join $dir trim.sp]
    set file [open $deck w]
    puts $file [deck $root [environment SIGNOFF_HEADER] [environment SIGNOFF_NETLIST] \
        [environment SIGNOFF_VREF] $extra_mv]
    close $file
    set file [open [file join $dir .spiceinit] w]
    puts $file [spiceinit]
    close $file

    # code 32, the untrimmed offset, is always the search's first trial
    start $dir $deck
    talk [op_method $root]
    set result [::trim::run ::trim_bench::offset_at [file join $dir trim_record.txt]]
    set code [dict get $result code]
    set untrimmed [dict get $result measured 32]

    # held code over supply at 27 C; 1.8 V is the verify point
    set supply [list [dict get $result verify_mv]]
    foreach volts {1.62 1.98} {
        lappend supply [point [list vcode $code vsup $volts]]
    }
    set temperature [held_temperatures]
    set usage [talk {"rusage totiter time"}]
    finish
    write_held [file join $dir trim_held.txt] $supply $temperature

    puts "code = $code"
    puts "out_of_range = [dict get $result out_of_range]"
    puts [format "offset_code32_mv = %.6f" $untrimmed]
    puts [format "slope_mv = %.6f" [expr {[dict get $result span_mv]/63.0}]]
    puts [format "offset_trim_mv = %.6f" [dict get $result verify_mv]]
    puts [format "offset_supply_mv = %.6f" [worst $supply]]
    puts [format "offset_temp_mv = %.6f" [worst $temperature]]
    foreach line $usage {
        if {[regexp {(Total iterations|Total analysis time.*?)\s*=\s*(\S+)} $line -> what amount]} {
            puts "note: ngspice [string tolower [string trim $what]] $amount"
        }
    }
    if {[dict get $result out_of_range]} {
        puts stderr "trim bench: code $code is at the end of the range, the offset is out of the trim range"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch ::trim_bench::main message]} {
        puts stderr $message
        if {$::trim_bench::ngspice ne ""} {
            catch {close $::trim_bench::ngspice}
        }
        exit 1
    }
}
