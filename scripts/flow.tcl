#!/usr/bin/env tclsh
# slab_trim_reg through the stock OpenROAD flow, then its final timing at the slow and fast corners

namespace eval ::flow {
    variable corners {
        slow sky130_fd_sc_hd__ss_100C_1v60.lib
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib
    }
}

proc ::flow::environment {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "flow: $name is not set"
    }
    return $default
}

proc ::flow::read_file {path} {
    if {![file isfile $path]} {
        error "flow: no report $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Detailed-routing violations in the router's DRC report, which is empty when clean
proc ::flow::route_violations {text} {
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "flow: the DRC report holds no violation entries but is not empty"
    }
    return $count
}

# Antenna violations from check_antennas, which must have reported exactly once
proc ::flow::antenna_violations {text} {
    set found [regexp -all -inline -line {ANT-0002\] Found (\S+) net violations} $text]
    if {[llength $found] != 2} {
        error "flow: check_antennas reported [expr {[llength $found] / 2}] times"
    }
    set count [lindex $found 1]
    if {![string is entier -strict $count] || $count < 0} {
        error "flow: antenna count '$count' is not a count"
    }
    return $count
}

# Worst setup and hold slack over the path groups in the end-point report of report_checks
# (-format end), in ns
proc ::flow::worst_slacks {text} {
    set slacks {setup {} hold {}}
    set side ""
    foreach line [split $text \n] {
        if {[regexp {^(max|min)_delay/(setup|hold) group } $line -> limit check]} {
            set side $check
            continue
        }
        if {[regexp {\s(\S+)\s+\((MET|VIOLATED)\)\s*$} $line -> slack]} {
            if {$side eq ""} {
                error "flow: slack before any path group: $line"
            }
            if {![string is double -strict $slack]} {
                error "flow: slack '$slack' is not a number"
            }
            dict lappend slacks $side $slack
        }
    }
    set worst {}
    foreach side {setup hold} {
        set values [dict get $slacks $side]
        if {![llength $values]} {
            error "flow: no $side slack in the timing report"
        }
        dict set worst $side [tcl::mathfunc::min {*}$values]
    }
    return $worst
}

proc ::flow::run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set tail [lrange [split [read_file $log] \n] end-30 end]
        error "flow: [lindex $args 0] failed ($message)\n[join $tail \n]"
    }
}

proc ::flow::run {root work} {
    variable corners
    set flow_home [environment FLOW_HOME /opt/orfs/flow]
    set pdk_root [environment PDK_ROOT]
    set libraries [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib]
    set sdc [file join $root scripts flow slab_trim_reg.sdc]

    # a fresh run every time, so that no stale step survives a changed source
    file mkdir $work
    foreach folder {objects logs reports results} {
        file delete -force [file join $work $folder]
    }

    run_logged [file join $work flow.log] make -C $flow_home \
        DESIGN_CONFIG=[file join $root scripts flow config.mk] \
        WORK_HOME=$work SLAB_ROOT=$root NUM_CORES=1 finish

    set results [file join $work results sky130hd slab_trim_reg base]
    set reports [file join $work reports sky130hd slab_trim_reg base]
    set figures {}
    set violations [route_violations [read_file [file join $reports 5_route_drc.rpt]]]

    foreach {corner library} $corners {
        set log [file join $work timing_$corner.log]
        set ::env(FLOW_RESULTS) $results
        set ::env(SLAB_SDC) $sdc
        set ::env(SLAB_LIBERTY) [file join $libraries $library]
        set ::env(SLAB_CORNER) $corner
        run_logged $log openroad -no_init -no_splash -threads 1 -exit \
            [file join $root scripts flow final_timing.tcl]
        set text [read_file $log]
        if {$corner eq "slow"} {
            incr violations [antenna_violations $text]
        }
        set worst [worst_slacks $text]
        dict set figures setup_slack_${corner}_ns [dict get $worst setup]
        dict set figures hold_slack_${corner}_ns [dict get $worst hold]
    }
    return [dict merge [dict create violations $violations] $figures]
}

proc ::flow::main {} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build flow]
    }
    dict for {name value} [run $root $work] {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::flow::main} message]} {
        puts stderr $message
        exit 1
    }
}
