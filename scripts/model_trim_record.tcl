# Production trim (scripts/trim.tcl) on the Verilog-A model over drawn untrimmed offsets and steps

# One ngspice process holds the compiled model and is driven through a pipe; each draw alters
# the model's offset line and runs ::trim::run on it. The spreads come from the
# sign-off run of 64a6042 without and with mismatch (24 samples at each corner).

source [file join [file dirname [info script]] model_bench.tcl]
source [file join [file dirname [info script]] trim_bench.tcl]

namespace eval ::model_trim_record {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable draws 1200
    variable seed 20240601
    # measured gain at tt from the model bench, for the offset as printed (output over 20)
    variable gain 19.8723
    # trim_sweep step_mv at each corner without mismatch, and the sigma of step_mv over the
    # 24 mismatch samples at that corner
    variable steps {tt {0.3226 0.01186} ss {0.3227 0.01479} ff {0.3226 0.01014}}
    # offset_code32_mv over the 24 samples at tt: mean, and sigma as in the offset_sigma row
    variable offset_mean_mv -0.133
    variable offset_sigma_mv 0.957
    variable failed_simulation {}
    variable offset_expr {1000*((v(out) - v(ref))/20 - (v(inp) - v(inn)))}
}

proc ::model_trim_record::gauss {} {
    set u [expr {1.0 - rand()}]
    set v [expr {rand()}]
    expr {sqrt(-2.0*log($u))*cos(2.0*acos(-1)*$v)}
}

# Value at a share of a sorted list, by linear interpolation between ranks
proc ::model_trim_record::percentile {sorted share} {
    set count [llength $sorted]
    if {!$count} {
        error "model trim record: no values"
    }
    set rank [expr {$share*($count - 1)}]
    set low [expr {int(floor($rank))}]
    set high [expr {min($low + 1, $count - 1)}]
    set part [expr {$rank - $low}]
    expr {(1 - $part)*[lindex $sorted $low] + $part*[lindex $sorted $high]}
}

# Mean, sigma (n - 1), worst magnitude and percentiles of the values
proc ::model_trim_record::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "model trim record: $count values, two or more needed"
    }
    set sum 0.0
    set worst 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
        set worst [expr {max($worst, abs($value))}]
    }
    set mean [expr {$sum/$count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean)**2}]
    }
    set sorted [lsort -real $values]
    set result [dict create count $count mean $mean sigma [expr {sqrt($squares/($count - 1))}] worst $worst]
    foreach share {0.001 0.01 0.5 0.99 0.999} {
        dict set result p$share [percentile $sorted $share]
    }
    return $result
}

# The model alone, with its code bits from node codev (one volt a code); the kit's inverters
# of the channel fixture would cost most of each operating point here
proc ::model_trim_record::deck {card} {
    set lines [list \
        "* SLAB production trim on the Verilog-A model, 27 C and 1.8 V" \
        ".temp 27" \
        ".func codebit(n, k) {floor(n/pow(2, k)) - 2*floor(n/pow(2, k + 1))}" \
        "" \
        "vsup vdd 0 1.8" \
        "vref ref 0 0.9" \
        "vcode codev 0 32" \
        "vsigp inp 0 0.9" \
        "vsign inn 0 0.9"]
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "bb$bit b$bit 0 v=v(vdd)*codebit(floor(v(codev) + 0.5), $bit)"
    }
    lappend lines \
        "nch vdd 0 inp inn ref out b0 b1 b2 b3 b4 b5 slab_record" \
        $card \
        ".end"
    join $lines \n
}

# Offset at one code, for ::trim::run; a simulator failure is kept so that the record stops
proc ::model_trim_record::offset_at {code} {
    variable failed_simulation
    variable offset_expr
    if {[catch {
        # every op leaves a plot behind, and lookups slow down as they pile up
        set lines [::trim_bench::talk [list "alter vcode dc=$code" "op" "let trim_vos = $offset_expr" "print trim_vos" "destroy all"]]
        ::trim_bench::value $lines trim_vos
    } result]} {
        set failed_simulation $result
        error $result
    }
    return $result
}

proc ::model_trim_record::set_line {offset_mv step_mv} {
    variable gain
    set to_input [expr {1e-3*20.0/$gain}]
    ::trim_bench::talk [list \
        [format "altermod slab_record vos_mid=%.10g" [expr {$offset_mv*$to_input}]] \
        [format "altermod slab_record vos_step=%.10g" [expr {$step_mv*$to_input}]]]
}

proc ::model_trim_record::main {dir} {
    variable draws
    variable seed
    variable gain
    variable steps
    variable offset_mean_mv
    variable offset_sigma_mv
    variable failed_simulation
    variable root
    set dir [file normalize $dir]
    file mkdir $dir
    set osdi [::model_bench::compile $root $dir]
    set card ".model slab_record slab gain=$gain vos_mid=0 vos_step=0.3226e-3"
    set deck [file join $dir record.sp]
    set file [open $deck w]
    puts $file [deck $card]
    close $file
    set file [open [file join $dir .spiceinit] w]
    puts $file [::trim_bench::spiceinit]
    puts $file "osdi $osdi"
    close $file

    ::trim_bench::start $dir $deck
    expr {srand($seed)}
    set corners [dict keys $steps]
    set trimmed {}
    set out_of_range 0
    set failures {}
    for {set draw 0} {$draw < $draws} {incr draw} {
        set corner [lindex $corners [expr {$draw % [llength $corners]}]]
        lassign [dict get $steps $corner] step_mean step_sigma
        set step [expr {$step_mean + $step_sigma*[gauss]}]
        set offset [expr {$offset_mean_mv + $offset_sigma_mv*[gauss]}]
        set_line $offset $step
        if {[catch {::trim::run ::model_trim_record::offset_at [file join $dir trim_record.txt]} result]} {
            if {$failed_simulation ne ""} {
                error "model trim record: draw $draw: $failed_simulation"
            }
            lappend failures [format "draw %d (%s, offset %.4f mV, step %.4f mV): %s" $draw $corner $offset $step $result]
            continue
        }
        lappend trimmed [dict get $result verify_mv]
        incr out_of_range [dict get $result out_of_range]
    }
    ::trim_bench::finish

    set summary [statistics $trimmed]
    set record [list \
        "# SLAB trim record on the Verilog-A model (generated by scripts/model_trim_record.tcl)" \
        "# $draws draws, seed $seed, corners [join $corners {, }] in turn, gain $gain V/V" \
        "# untrimmed offset mean $offset_mean_mv mV, sigma $offset_sigma_mv mV" \
        "# step mean and sigma (mV): $steps" \
        [format "trims %d" [dict get $summary count]] \
        [format "failures %d" [llength $failures]] \
        [format "out_of_range %d (%.2f %%)" $out_of_range [expr {100.0*$out_of_range/$draws}]] \
        [format "trimmed_mean_mv %.4f" [dict get $summary mean]] \
        [format "trimmed_sigma_mv %.4f" [dict get $summary sigma]] \
        [format "trimmed_worst_mv %.4f" [dict get $summary worst]]]
    foreach share {0.001 0.01 0.5 0.99 0.999} {
        lappend record [format "trimmed_p%s_mv %.4f" [expr {100*$share}] [dict get $summary p$share]]
    }
    lappend record {*}$failures
    set file [open [file join $dir model_trim_record.txt] w]
    puts $file [join $record \n]
    close $file
    puts [join $record \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh scripts/model_trim_record.tcl OUTPUT_FOLDER"
        exit 1
    }
    if {[catch {::model_trim_record::main [lindex $::argv 0]} message]} {
        puts stderr $message
        if {$::trim_bench::ngspice ne ""} {
            catch {close $::trim_bench::ngspice}
        }
        exit 1
    }
}
