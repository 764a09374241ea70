# Measurement snippets of the benches against circuits and curves with known answers
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests]
file mkdir $work

# Run a case with its placeholders filled in; returns {name value ...} of the printed figures
proc run_case {case {map {}}} {
    global root work
    set text [read [set file [open [file join $root tests cases $case.sp]]]]
    close $file
    set text [string map [concat [list @MEASURE@ [file join $root benches measure]] $map] $text]
    set deck [file join $work $case.sp]
    set file [open $deck w]
    puts $file $text
    close $file
    set init [file join $work .spiceinit]
    set file [open $init w]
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

# Complex arithmetic for the exact loop gains
proc cadd {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}
proc csub {a b} {list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]}
proc cmul {a b} {list [expr {[lindex $a 0]*[lindex $b 0] - [lindex $a 1]*[lindex $b 1]}] [expr {[lindex $a 0]*[lindex $b 1] + [lindex $a 1]*[lindex $b 0]}]}
proc cdiv {a b} {
    set d [expr {[lindex $b 0]**2 + [lindex $b 1]**2}]
    list [expr {([lindex $a 0]*[lindex $b 0] + [lindex $a 1]*[lindex $b 1])/$d}] [expr {([lindex $a 1]*[lindex $b 0] - [lindex $a 0]*[lindex $b 1])/$d}]
}
proc cinv {a} {cdiv {1.0 0.0} $a}
proc cabs {a} {expr {hypot([lindex $a 0], [lindex $a 1])}}
proc csqrt {a} {
    set r [cabs $a]
    set re [expr {sqrt(($r + [lindex $a 0])/2)}]
    set im [expr {sqrt(($r - [lindex $a 0])/2)}]
    if {[lindex $a 1] < 0} {set im [expr {-$im}]}
    list $re $im
}
proc cscale {a k} {list [expr {$k*[lindex $a 0]}] [expr {$k*[lindex $a 1]}]}

# Single loop of tests/cases/loop_two_pole.sp and loop_ladder.sp: T = gm Z H, with Z the
# impedance at x (R0 || C0, a tank R1 || L1 || C1 in series when r1 > 0, and the feedback
# network) and H = v(z)/v(y) through Rf, Cf and, when r2 > 0, R2, C2
proc ladder_loop {p frequency} {
    dict with p {}
    set w [expr {2*acos(-1)*$frequency}]
    set zx [cinv [list [expr {1.0/$r0}] [expr {$w*$c0}]]]
    if {$r1 > 0} {
        set zx [cadd $zx [cinv [list [expr {1.0/$r1}] [expr {$w*$c1 - 1/($w*$l1)}]]]]
    }
    set zcf [list 0.0 [expr {-1/($w*$cf)}]]
    if {$r2 > 0} {
        set zc2 [list 0.0 [expr {-1/($w*$c2)}]]
        set zbranch [cadd [list $r2 0.0] $zc2]
        set zw [cinv [cadd [cinv $zcf] [cinv $zbranch]]]
        set tail [cdiv $zc2 $zbranch]
    } else {
        set zw $zcf
        set tail {1.0 0.0}
    }
    set zfeed [cadd [list $rf 0.0] $zw]
    set h [cmul [cdiv $zw $zfeed] $tail]
    set ztotal [cinv [cadd [cinv $zx] [cinv $zfeed]]]
    cscale [cmul $ztotal $h] $gm
}

set two_pole {gm 10e-3 r0 10e3 c0 100e-12 r1 0 rf 50 cf 100e-12 r2 0}
set three_pole {gm 10e-3 r0 10e3 c0 1e-9 r1 0 rf 1e3 cf 20e-12 r2 1e3 c2 20e-12}
set tank_late {gm 10e-3 r0 10e3 c0 1e-9 r1 10e3 l1 2.5e-6 c1 1e-12 rf 1e3 cf 1e-12 r2 300 c2 3e-12}
set tank_early {gm 10e-3 r0 10e3 c0 250e-12 r1 3.3e3 l1 2.5e-6 c1 1e-12 rf 1e3 cf 1e-12 r2 1.8e3 c2 9e-12}

# Complex loop gain at 1,000 points a decade from 1 kHz to 1 GHz, the span of the cases
proc loop_samples {script} {
    set samples {}
    for {set k 0} {$k <= 6000} {incr k} {
        set frequency [expr {1e3*10**($k/1000.0)}]
        lappend samples $frequency [{*}$script $frequency]
    }
    return $samples
}

# Margins as loop_margin.inc defines them, from a fine grid: every unity crossing's angle to
# -1, the first falling crossing, and the smallest -20 log|T| where T crosses the negative real
# axis from that crossing up (else at the top of the grid). Returns pm, fc, gm and the list of
# crossing margins in order.
proc reference_figures {samples} {
    set margins {}
    set fc 0
    set gm {}
    set previous {}
    foreach {frequency t} $samples {
        if {$previous ne {}} {
            lassign $previous f0 t0
            set m0 [cabs $t0]
            set m1 [cabs $t]
            if {($m0 >= 1) != ($m1 >= 1)} {
                set share [expr {log($m0)/(log($m0) - log($m1))}]
                set tc [cadd $t0 [cscale [csub $t $t0] $share]]
                lappend margins [expr {180 - abs(atan2([lindex $tc 1], [lindex $tc 0])*180/acos(-1))}]
                if {$fc == 0 && $m1 < 1} {
                    set fc [expr {$f0*($frequency/$f0)**$share}]
                }
            }
            if {$fc > 0 && ([lindex $t0 1] >= 0) != ([lindex $t 1] >= 0)} {
                set share [expr {[lindex $t0 1]/([lindex $t0 1] - [lindex $t 1])}]
                set tc [cadd $t0 [cscale [csub $t $t0] $share]]
                if {[lindex $tc 0] < 0} {
                    set margin [expr {-20*log10([cabs $tc])}]
                    if {$gm eq {} || $margin < $gm} {set gm $margin}
                }
            }
        }
        set previous [list $frequency $t]
    }
    if {$gm eq {}} {
        set gm [expr {-20*log10([cabs [lindex $previous 1]])}]
    }
    list [tcl::mathfunc::min {*}$margins] $fc $gm $margins
}

proc ladder_figures {p} {
    reference_figures [loop_samples [list ladder_loop $p]]
}

# The pair of tests/cases/loop_pair.sp: nodes x1, z1, x2, z2 with each probe shorted. The
# return-ratio matrix is L(j,k) = gm_j v(z_j) for 1 A drawn out of x_k, and its two
# eigenvalues are the modes, followed along the grid so that they keep their branch.
proc solve {matrix rhs} {
    set n [llength $rhs]
    for {set i 0} {$i < $n} {incr i} {
        lappend matrix_rows [concat [lindex $matrix $i] [list [lindex $rhs $i]]]
    }
    for {set col 0} {$col < $n} {incr col} {
        set pivot [lindex $matrix_rows $col $col]
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $col} continue
            set factor [cdiv [lindex $matrix_rows $row $col] $pivot]
            set updated {}
            foreach a [lindex $matrix_rows $row] b [lindex $matrix_rows $col] {
                lappend updated [csub $a [cmul $factor $b]]
            }
            lset matrix_rows $row $updated
        }
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result [cdiv [lindex $matrix_rows $i end] [lindex $matrix_rows $i $i]]
    }
    return $result
}

proc pair_modes {p frequency} {
    dict with p {}
    set w [expr {2*acos(-1)*$frequency}]
    set gx [list [expr {1/10e3 + 1/1e3}] [expr {$w*(100e-12 + $cc)}]]
    set gz [list [expr {1/1e3 + 1/$rc}] [expr {$w*10e-12}]]
    set gf {-1e-3 0.0}
    set gc [list 0.0 [expr {-$w*$cc}]]
    set grc [list [expr {-1/$rc}] 0.0]
    set zero {0.0 0.0}
    set matrix [list [list $gx $gf $gc $zero] [list $gf $gz $zero $grc] \
        [list $gc $zero $gx $gf] [list $zero $grc $gf $gz]]
    set drawn1 [solve $matrix [list {1.0 0.0} $zero $zero $zero]]
    set drawn2 [solve $matrix [list $zero $zero {1.0 0.0} $zero]]
    set l11 [cscale [lindex $drawn1 1] $gm1]
    set l21 [cscale [lindex $drawn1 3] $gm2]
    set l12 [cscale [lindex $drawn2 1] $gm1]
    set l22 [cscale [lindex $drawn2 3] $gm2]
    set half [cscale [cadd $l11 $l22] 0.5]
    set root [csqrt [cadd [cmul [cscale [csub $l11 $l22] 0.5] [cscale [csub $l11 $l22] 0.5]] [cmul $l12 $l21]]]
    list [cadd $half $root] [csub $half $root]
}

proc pair_figures {p} {
    set first {}
    set second {}
    set last {}
    for {set k 0} {$k <= 6000} {incr k} {
        set frequency [expr {1e3*10**($k/1000.0)}]
        lassign [pair_modes $p $frequency] a b
        if {$last ne {}} {
            lassign $last a0 b0
            if {[cabs [csub $b $a0]] + [cabs [csub $a $b0]] < [cabs [csub $a $a0]] + [cabs [csub $b $b0]]} {
                lassign [list $b $a] a b
            }
        }
        lappend first $frequency $a
        lappend second $frequency $b
        set last [list $a $b]
    }
    lsort -real -index 0 [list [reference_figures $first] [reference_figures $second]]
}

# pm, fc and gm of each mode, in the order of their margins
proc pair_measured {figures} {
    lsort -real -index 0 [list [list [dict get $figures pm1] [dict get $figures fc1] [dict get $figures gain_margin1]] \
        [list [dict get $figures pm2] [dict get $figures fc2] [dict get $figures gain_margin2]]]
}

proc modes_near {measured reference} {
    set result {}
    foreach mode {0 1} {
        lassign [lindex $measured $mode] pm fc gm
        lassign [lindex $reference $mode] pm_exact fc_exact gm_exact
        lappend result [near $pm $pm_exact 0.5] [near $fc $fc_exact [expr {0.01*$fc_exact}]] [near $gm $gm_exact 0.2]
    }
    return $result
}

proc figures_near {figures reference} {
    lassign $reference pm fc gm
    list [near [dict get $figures pm] $pm 0.5] [near [dict get $figures fc] $fc [expr {0.01*$fc}]] \
        [near [dict get $figures gm] $gm 0.2]
}

test loop_gain-1 {margins and crossover of a known two-pole loop} -body {
    figures_near [run_case loop_two_pole] [ladder_figures $two_pole]
} -result {1 1 1}

# the phase never reaches -180 degrees, so gm is the bound at 1 GHz, 6.02 dB lower at twice gm
test loop_gain-2 {twice the transconductance gives the other, lower margins} -body {
    set figures [run_case loop_two_pole {{.param gm=10m} {.param gm=20m}}]
    set reference [ladder_figures [dict replace $two_pole gm 20e-3]]
    list {*}[figures_near $figures $reference] [expr {[lindex $reference 0] < [lindex [ladder_figures $two_pole] 0] - 5}] \
        [near [lindex $reference 2] [expr {[lindex [ladder_figures $two_pole] 2] - 20*log10(2)}] 0.01]
} -result {1 1 1 1 1}

test loop_gain-3 {a missing experiment fails instead of giving a margin} -body {
    set figures [run_case loop_missing]
    list [dict exists $figures error] [dict exists $figures pm]
} -result {1 0}

test loop_gain-phase {gain margin where a three-pole loop's phase passes -180 degrees} -body {
    set figures [run_case loop_ladder {@DRIVE@ {x 0} @TANK@ {vtank m 0 0}}]
    list {*}[figures_near $figures [ladder_figures $three_pole]] [near [dict get $figures gm] 23.99 0.1]
} -result {1 1 1 1}

test loop_gain-phase-double {twice the transconductance lowers the gain margin by 6.02 dB} -body {
    set single [run_case loop_ladder {@DRIVE@ {x 0} @TANK@ {vtank m 0 0}}]
    set double [run_case loop_ladder {@DRIVE@ {x 0} @TANK@ {vtank m 0 0} gm=10m gm=20m}]
    near [expr {[dict get $single gm] - [dict get $double gm]}] [expr {20*log10(2)}] 0.05
} -result 1

# a tank lifts the gain above 1 again near 100 MHz; its falling crossing, the third, is the
# worst, 56 degrees under the first
test loop_gain-later-crossing {the worst of three unity crossings is the last} -body {
    set figures [run_case loop_ladder [list @DRIVE@ {x 0} @TANK@ "r1 m 0 10k\nl1 m 0 2.5u\nc1 m 0 1p" \
        {c0=1n cf=20p r2=1k c2=20p} {c0=1n cf=1p r2=300 c2=3p}]]
    set reference [ladder_figures $tank_late]
    list {*}[figures_near $figures $reference] [llength [lindex $reference 3]] \
        [expr {[lindex $reference 3 0] - [lindex $reference 0] > 50}] [near [lindex $reference 0] [lindex $reference 3 2] 0]
} -result {1 1 1 3 1 1}

test loop_gain-earlier-crossing {the worst of three unity crossings is the first} -body {
    set figures [run_case loop_ladder [list @DRIVE@ {x 0} @TANK@ "r1 m 0 3.3k\nl1 m 0 2.5u\nc1 m 0 1p" \
        {c0=1n cf=20p r2=1k c2=20p} {c0=250p cf=1p r2=1.8k c2=9p}]]
    set reference [ladder_figures $tank_early]
    list {*}[figures_near $figures $reference] [llength [lindex $reference 3]] [near [lindex $reference 0] [lindex $reference 3 0] 0]
} -result {1 1 1 3 1}

test loop_gain-sign {a loop whose gain is negative at low frequency fails} -body {
    set figures [run_case loop_ladder {@DRIVE@ {0 x} @TANK@ {vtank m 0 0}}]
    list [dict exists $figures error] [dict exists $figures pm]
} -result {1 0}

test loop_gain-mismatch {experiments from sweeps of different length fail} -body {
    set figures [run_case loop_two_pole [list "ac dec 50 1k 1g\nlet tvraw" "ac dec 40 1k 1g\nlet tvraw"]]
    list [dict exists $figures error] [dict exists $figures pm]
} -result {1 0}

test loop_gain-top {a loop still above unity at the top of the sweep fails} -body {
    set figures [run_case loop_two_pole {{1k 1g} {1k 1meg}}]
    list [dict exists $figures error] [dict exists $figures pm]
} -result {1 0}

test loop_gain-never {a loop that never reaches unity fails} -body {
    set figures [run_case loop_two_pole {{.param gm=10m} {.param gm=1u}}]
    list [dict exists $figures error] [dict exists $figures pm]
} -result {1 0}

test loop_gain-stale {a second loop whose experiment is missing fails instead of repeating the first} -body {
    set figures [run_case loop_stale]
    list [dict exists $figures first_pm] [dict exists $figures error] [dict exists $figures pm]
} -result {1 1 0}

# a symmetric pair: the modes are L11 + L12 (common) and L11 - L12 (differential)
test loop_modes-symmetric {both modes of a symmetric pair of loops} -body {
    set figures [run_case loop_pair {@DROP@ {}}]
    modes_near [pair_measured $figures] [pair_figures {gm1 10e-3 gm2 10e-3 rc 2e3 cc 20e-12}]
} -result {1 1 1 1 1 1}

test loop_modes-asymmetric {both modes of a pair with one transconductance doubled} -body {
    set figures [run_case loop_pair {@DROP@ {} gm2=10m gm2=20m}]
    modes_near [pair_measured $figures] [pair_figures {gm1 10e-3 gm2 20e-3 rc 2e3 cc 20e-12}]
} -result {1 1 1 1 1 1}

test loop_modes-missing {a pair with one experiment's current missing fails} -body {
    set figures [run_case loop_pair {@DROP@ {unlet icur_12}}]
    list [dict exists $figures error] [dict exists $figures pm1] [dict exists $figures pm2]
} -result {1 0 0}

foreach {name pm gm} {
    worst-first {41.5 63.2 70.0} {9.0 12.0 15.0}
    worst-last {70.0 63.2 41.5} {15.0 12.0 9.0}
    worst-apart {41.5 63.2 70.0} {15.0 12.0 9.0}
} {
    test loop_worst-$name "worst margins over the loops, $name" -body {
        set figures [run_case loop_worst_known [list @PM@ $pm @GM@ $gm]]
        list [near [dict get $figures pm_worst] 41.5 1e-9] [near [dict get $figures gm_worst] 9.0 1e-9]
    } -result {1 1}
}

foreach {name pm gm} {
    empty {} {}
    garbled {41.5 x63} {9.0 12.0}
    unequal {41.5 63.2} {9.0}
    nan {41.5 nan} {9.0 12.0}
} {
    test loop_worst-$name "margin lists that are $name fail" -body {
        set figures [run_case loop_worst_known [list @PM@ $pm @GM@ $gm]]
        list [dict exists $figures error] [dict exists $figures pm_worst]
    } -result {1 0}
}

test f3db-1 {corner of a known RC low-pass} -body {
    set figures [run_case f3db_rc]
    near [dict get $figures f3db] 159155 1600
} -result 1

test f3db-2 {half the capacitance doubles the corner} -body {
    set figures [run_case f3db_rc {{.param cload=1n} {.param cload=0.5n}}]
    near [dict get $figures f3db] 318310 3200
} -result 1

foreach {name slope} {rising 0.3 falling -0.3} {
    test trim_figures-$name "step, smallest step and range of a known curve, $name" -body {
        set figures [run_case trim_line [list @SLOPE@ $slope]]
        list [near [dict get $figures step_mv] 0.3 1e-6] [near [dict get $figures min_step_mv] -0.15 1e-6] [near [dict get $figures range_mv] 9.3 1e-6]
    } -result {1 1 1}
}

test settle-1 {a live current settles at 1 + 2 ln 20 us} -body {
    set figures [run_case settle_exp {@LOW@ 3.5e-6 @HIGH@ 6.5e-6}]
    list [near [dict get $figures settle_t] [expr {1e-6 + 2e-6*log(20)}] 0.05e-6] [near [dict get $figures live] 1 0]
} -result {1 1}

test settle-2 {a current that ends outside its fixed bounds has not started} -body {
    set figures [run_case settle_exp {@LOW@ 5.5e-6 @HIGH@ 6.5e-6}]
    list [near [dict get $figures settle_t] 40e-6 0.1e-6] [near [dict get $figures live] 0 0]
} -result {1 1}

# the latest line decides, whether it comes first or last
foreach {name ends} {
    worst-first {@E1@ 8 @E2@ 2 @E3@ 3 @E4@ 4 @ET@ 5}
    worst-last {@E1@ 2 @E2@ 3 @E3@ 4 @E4@ 5 @ET@ 8}
} {
    test bias_lines-$name "start-up time is the latest of the five lines, $name" -body {
        set figures [run_case bias_lines_known [concat $ends {@F3@ 5}]]
        list [near [dict get $figures line_t] 7.6e-6 0.05e-6] [near [dict get $figures line_live] 1 0]
    } -result {1 1}
}

test bias_lines-dead {one line ending at 10 nA is not live and takes the whole record} -body {
    set figures [run_case bias_lines_known {@E1@ 2 @E2@ 3 @E3@ 4 @E4@ 5 @ET@ 6 @F3@ 0.01}]
    list [near [dict get $figures line_t] 20e-6 0.05e-6] [near [dict get $figures line_live] 0 0]
} -result {1 1}

test stair-1 {samples of a settling staircase give its step, range and residual} -body {
    set figures [run_case stair_known {@STOP@ 640u}]
    list [near [dict get $figures step_mv] 0.3 1e-4] [near [dict get $figures min_step_mv] 0.3 1e-4] \
        [near [dict get $figures range_mv] 9.3 1e-3] [near [dict get $figures settle_uv] 0.72 0.07]
} -result {1 1 1 1}

test stair-2 {a record shorter than 64 codes fails} -body {
    set figures [run_case stair_known {@STOP@ 300u}]
    list [dict exists $figures error] [dict exists $figures step_mv]
} -result {1 0}

cleanupTests
