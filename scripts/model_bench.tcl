# Model bench: the channel in transistors against its Verilog-A model (model/slab.va) at one corner

# One ngspice process characterises the transistors: a .noise sweep at code 32 gives the gain
# and bandwidth (onoise over inoise is the magnitude of the transfer) and the input noise, and
# the transient staircase of the trim sweep gives the offset at the 64 codes. The parameters
# are fitted here, and a second ngspice process runs the compiled model in the same fixture.

namespace eval ::model_bench {
    variable boltzmann 1.380649e-23
    # each input sees two 3 kOhm bridge arms in parallel
    variable bridge_ohms 3000.0
    variable noise_sweep "dec 10 10 10meg"
    # the gain is flat to well past this, so the noise fit sees input noise only
    variable fit_top_hz 20e3
    variable spot_hz 1e3
    # flicker exponents tried by the noise fit: lowest, highest, increment
    variable exponent_grid {0.5 2.0 0.001}
    variable nominal_gain 20.0
}

proc ::model_bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "model bench: $name is not set"
    }
    return $::env($name)
}

proc ::model_bench::number {text what} {
    if {![string is double -strict $text] || [catch {expr {double($text)}} number]
        || $number != $number || abs($number) == Inf} {
        error "model bench: $what is \"$text\", not a number"
    }
    return $number
}

# Lines of ngspice output that void a run
proc ::model_bench::check_output {lines} {
    foreach line $lines {
        if {[regexp -nocase {^\s*(error|fatal)|aborted|DC solution failed|could not be simulated|not available|no such vector|there aren't any circuits|timestep too small|not (yet )?supported} $line]} {
            error "model bench: ngspice reported \"[string trim $line]\""
        }
    }
}

# Every value printed as "name = number", in order; exactly count of them, or one or more
# for a count of {}
proc ::model_bench::series {lines name {count {}}} {
    set values {}
    foreach line $lines {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> key text] && $key eq $name} {
            lappend values [number $text "value [llength $values] of $name"]
        }
    }
    if {$count eq "" && ![llength $values]} {
        error "model bench: no value of $name"
    }
    if {$count ne "" && [llength $values] != $count} {
        error "model bench: [llength $values] values of $name where $count were expected"
    }
    return $values
}

# Least-squares line through offset against code; slope per code and value at code 32
proc ::model_bench::fit_line {codes values} {
    set count [llength $codes]
    if {$count < 2 || $count != [llength $values]} {
        error "model bench: a line needs two or more points, $count codes and [llength $values] values"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach code $codes value $values {
        set sum_x [expr {$sum_x + $code - 32}]
        set sum_y [expr {$sum_y + $value}]
    }
    set mean_x [expr {$sum_x/$count}]
    set mean_y [expr {$sum_y/$count}]
    set sxx 0.0
    set sxy 0.0
    foreach code $codes value $values {
        set x [expr {$code - 32 - $mean_x}]
        set sxx [expr {$sxx + $x*$x}]
        set sxy [expr {$sxy + $x*($value - $mean_y)}]
    }
    if {$sxx == 0} {
        error "model bench: every point is at one code"
    }
    set slope [expr {$sxy/$sxx}]
    dict create slope $slope mid [expr {$mean_y - $slope*$mean_x}]
}

# Largest |first - second| and the index where it sits
proc ::model_bench::largest_error {first second} {
    if {![llength $first] || [llength $first] != [llength $second]} {
        error "model bench: curves of [llength $first] and [llength $second] points"
    }
    set worst -1.0
    set where -1
    set index 0
    foreach a $first b $second {
        set error [expr {abs($a - $b)}]
        if {$error > $worst} {
            set worst $error
            set where $index
        }
        incr index
    }
    dict create error $worst index $where
}

# Fits S(f) = white + flicker/f^exponent (V^2/Hz) to densities in V/rtHz. Each point is
# weighted by its own size, so that the flicker end does not swamp the white floor; white and
# flicker are a linear least-squares fit for each exponent of a grid, and the best one is kept.
proc ::model_bench::fit_noise {frequencies densities} {
    variable exponent_grid
    if {[llength $frequencies] < 3 || [llength $frequencies] != [llength $densities]} {
        error "model bench: a noise fit needs three or more points, [llength $frequencies] frequencies and [llength $densities] densities"
    }
    foreach frequency $frequencies density $densities {
        if {$frequency <= 0 || $density <= 0} {
            error "model bench: noise point $density V/rtHz at $frequency Hz"
        }
    }
    lassign $exponent_grid lowest highest increment
    set best {}
    for {set index 0} {$lowest + $index*$increment <= $highest + 1e-9} {incr index} {
        set exponent [expr {$lowest + $index*$increment}]
        set aa 0.0
        set ab 0.0
        set bb 0.0
        set a1 0.0
        set b1 0.0
        foreach frequency $frequencies density $densities {
            set power [expr {$density*$density}]
            set a [expr {1.0/$power}]
            set b [expr {$frequency**(-$exponent)/$power}]
            set aa [expr {$aa + $a*$a}]
            set ab [expr {$ab + $a*$b}]
            set bb [expr {$bb + $b*$b}]
            set a1 [expr {$a1 + $a}]
            set b1 [expr {$b1 + $b}]
        }
        set determinant [expr {$aa*$bb - $ab*$ab}]
        if {$determinant <= 1e-9*$aa*$bb} {
            continue
        }
        set white [expr {($a1*$bb - $b1*$ab)/$determinant}]
        set flicker [expr {($b1*$aa - $a1*$ab)/$determinant}]
        set residual 0.0
        foreach frequency $frequencies density $densities {
            set ratio [expr {($white + $flicker*$frequency**(-$exponent))/($density*$density)}]
            set residual [expr {$residual + ($ratio - 1.0)**2}]
        }
        if {$white > 0 && $flicker > 0 && ($best eq "" || $residual < [dict get $best residual])} {
            set best [dict create white $white flicker $flicker exponent $exponent residual $residual]
        }
    }
    if {$best eq ""} {
        error "model bench: no white and flicker terms, both positive, fit the noise points"
    }
    return $best
}

# Value at the point of the sweep that lies within 0.1 % of frequency
proc ::model_bench::at_frequency {frequencies values frequency} {
    foreach point $frequencies value $values {
        if {abs($point - $frequency) <= 1e-3*$frequency} {
            return $value
        }
    }
    error "model bench: the sweep has no point at $frequency Hz"
}

# First frequency where the magnitude falls 3 dB below its value at the first point. Between
# the two points around it, (first/magnitude)^2 is taken as linear in f^2, which is exact for
# one pole.
proc ::model_bench::f3db {frequencies magnitudes} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $magnitudes]} {
        error "model bench: a bandwidth needs two or more points"
    }
    set first [lindex $magnitudes 0]
    set last_f {}
    foreach frequency $frequencies magnitude $magnitudes {
        if {$magnitude <= 0} {
            error "model bench: magnitude $magnitude at $frequency Hz"
        }
        set level [expr {($first/$magnitude)**2}]
        if {$last_f ne "" && $level > 2.0} {
            set share [expr {(2.0 - $last_level)/($level - $last_level)}]
            return [expr {sqrt($last_f**2 + $share*($frequency**2 - $last_f**2))}]
        }
        set last_f $frequency
        set last_level $level
    }
    error "model bench: the magnitude never falls 3 dB below its first point"
}

# Noise sweep printed as noise_hz, noise_gain and noise_in (V/rtHz, input-referred)
proc ::model_bench::noise_lines {} {
    variable noise_sweep
    list \
        "noise v(out,ref) vsigp $noise_sweep" \
        "setplot noise1" \
        "let noise_all_gain = onoise_spectrum/inoise_spectrum" \
        "let k = 0" \
        "while k lt length(frequency)" \
        "  let noise_hz = frequency\[k\]" \
        "  let noise_gain = noise_all_gain\[k\]" \
        "  let noise_in = inoise_spectrum\[k\]" \
        "  print noise_hz noise_gain noise_in" \
        "  let k = k + 1" \
        "end"
}

proc ::model_bench::noise_points {} {
    variable noise_sweep
    if {![regexp {^dec (\d+) (\S+) (\S+)$} $noise_sweep -> per_decade start stop]} {
        error "model bench: noise sweep \"$noise_sweep\" is not a decade sweep"
    }
    set start [string map {meg e6 k e3} $start]
    set stop [string map {meg e6 k e3} $stop]
    expr {int(round($per_decade*log10(double($stop)/$start))) + 1}
}

# Offset vector vos (mV at codes 0 to 63), one printed line per code
proc ::model_bench::vos_lines {name} {
    list \
        "let k = 0" \
        "while k lt 64" \
        "  let $name = vos\[k\]" \
        "  print $name" \
        "  let k = k + 1" \
        "end"
}

proc ::model_bench::transistor_deck {root header netlist vdd vref} {
    set lines [list \
        "* SLAB model characterisation, channel in transistors" \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $root benches fixture.spice]" \
        ".include [file join $root benches model_stair.spice]" \
        ".include [file join $root spice slab_channel.spice]" \
        ".param vdd=$vdd vref=$vref" \
        ".param tcode=4u" \
        ".csparam tcode={tcode}" \
        ".options klu" \
        "" \
        "vsup sup 0 {vdd}" \
        "vck ck 0 {vdd}" \
        "vsigp bp inp dc 0 ac 1" \
        "vsign bn inn 0" \
        "xch vdda 0 inp inn ref out b0 b1 b2 b3 b4 b5 slab_channel" \
        "" \
        ".control" \
        "* code 32 while node hold is high; ngspice's noise analysis refuses KLU" \
        ".include [file join $root benches op_transient.inc]" \
        "option sparse"]
    lappend lines {*}[noise_lines]
    lappend lines \
        "" \
        "* staircase from code 0, as in the trim sweep" \
        "option klu" \
        "alter vhold dc=0" \
        "optran 0 0 0 100n 20u 0" \
        "save v(out) v(ref) v(inp) v(inn)" \
        "tran 125n 256u" \
        "let vosall = 1000*((v(out) - v(ref))/20 - (v(inp) - v(inn)))" \
        ".include [file join $root benches measure stair_samples.inc]"
    lappend lines {*}[vos_lines transistor_vos]
    lappend lines "print settle_uv" "rusage totiter time" ".endc" ".end"
    join $lines \n
}

# The .model card of the fitted channel
proc ::model_bench::model_card {parameters} {
    set card ".model slab_fitted slab"
    foreach name {gain fpole1 vos_mid vos_step en_white flicker_corner flicker_exponent} {
        append card [format " %s=%.8g" $name [dict get $parameters $name]]
    }
    return $card
}

proc ::model_bench::model_deck {root header netlist vdd vref card} {
    set lines [list \
        "* SLAB model characterisation, Verilog-A model in the same fixture" \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $root benches fixture.spice]" \
        ".include [file join $root benches code_sweep.spice]" \
        ".param vdd=$vdd vref=$vref" \
        "" \
        "vsup sup 0 {vdd}" \
        "vck ck 0 {vdd}" \
        "vcode codev 0 32" \
        "vsigp bp inp dc 0 ac 1" \
        "vsign bn inn 0" \
        "nch vdda 0 inp inn ref out b0 b1 b2 b3 b4 b5 slab_fitted" \
        $card \
        "" \
        ".control" \
        "dc vcode 0 63 1" \
        "let vos = 1000*((v(out) - v(ref))/20 - (v(inp) - v(inn)))"]
    lappend lines {*}[vos_lines model_vos]
    lappend lines "alter vcode dc=32"
    lappend lines {*}[noise_lines]
    lappend lines ".endc" ".end"
    join $lines \n
}

# Compiles model/slab.va into dir; returns the path of the library
proc ::model_bench::compile {root dir} {
    file mkdir $dir
    set osdi [file join $dir slab.osdi]
    file delete $osdi
    if {[catch {exec openvaf [file join $root model slab.va] -o $osdi 2>@1} message]} {
        error "model bench: openvaf failed: $message"
    }
    if {![file exists $osdi]} {
        error "model bench: openvaf wrote no $osdi"
    }
    return $osdi
}

# Runs one deck in its own folder, with the given .spiceinit lines; returns the output lines
proc ::model_bench::simulate {dir name deck init} {
    file mkdir $dir
    set path [file join $dir $name.sp]
    set file [open $path w]
    puts $file $deck
    close $file
    set file [open [file join $dir .spiceinit] w]
    puts $file [join [concat {"set num_threads=1" "set ng_nomodcheck" "set numdgt=10" "set ngbehavior=hsa"} $init] \n]
    close $file
    set log [file join $dir $name.log]
    # line buffering keeps ngspice's notes on stderr from splitting printed lines
    set failed [catch {exec env SPICE_USERINIT_DIR=$dir stdbuf -oL ngspice -b $path > $log 2>@1} message]
    set file [open $log]
    set lines [split [read $file] \n]
    close $file
    if {$failed} {
        error "model bench: ngspice on $name.sp ended with an error ($message), see $log"
    }
    check_output $lines
    return $lines
}

# Gain at the first point, -3 dB frequency and channel noise at frequencies up to fit_top_hz
# with the bridge's thermal noise taken out; densities in V/rtHz
proc ::model_bench::small_signal {lines celsius} {
    variable boltzmann
    variable bridge_ohms
    variable fit_top_hz
    variable spot_hz
    set frequencies [series $lines noise_hz]
    set count [llength $frequencies]
    set gains [series $lines noise_gain $count]
    set densities [series $lines noise_in $count]
    if {$count < [noise_points]} {
        error "model bench: the noise sweep holds $count points, [noise_points] expected"
    }
    set bridge [expr {4*$boltzmann*($celsius + 273.15)*$bridge_ohms}]
    set fit_f {}
    set fit_density {}
    foreach frequency $frequencies density $densities {
        if {$frequency <= $fit_top_hz} {
            set own [expr {$density*$density - $bridge}]
            if {$own <= 0} {
                error [format "model bench: %.4g V/rtHz at %g Hz is under the bridge's own noise" $density $frequency]
            }
            lappend fit_f $frequency
            lappend fit_density [expr {sqrt($own)}]
        }
    }
    dict create gain [lindex $gains 0] f3db [f3db $frequencies $gains] \
        spot [at_frequency $frequencies $densities $spot_hz] \
        fit_frequencies $fit_f fit_densities $fit_density
}

# Model parameters in volts and hertz from the line (mV, as printed) and the noise fit. The
# offset is printed as the output over 20, so it is taken back to the input with the gain.
proc ::model_bench::parameters {line noise gain f3db} {
    variable nominal_gain
    set to_input [expr {1e-3*$nominal_gain/$gain}]
    set exponent [dict get $noise exponent]
    dict create \
        gain $gain \
        fpole1 $f3db \
        vos_mid [expr {[dict get $line mid]*$to_input}] \
        vos_step [expr {[dict get $line slope]*$to_input}] \
        en_white [expr {sqrt([dict get $noise white])}] \
        flicker_corner [expr {([dict get $noise flicker]/[dict get $noise white])**(1.0/$exponent)}] \
        flicker_exponent $exponent
}

# Newton iterations and analysis time as ngspice's rusage prints them
proc ::model_bench::usage {lines} {
    set iterations {}
    set seconds {}
    foreach line $lines {
        regexp {^Total iterations\s*=\s*(\d+)} $line -> iterations
        regexp {^Total analysis time \(seconds\)\s*=\s*(\S+)} $line -> seconds
    }
    return "$iterations Newton iterations and $seconds s of analysis"
}

proc ::model_bench::codes {} {
    set codes {}
    for {set code 0} {$code < 64} {incr code} {
        lappend codes $code
    }
    return $codes
}

proc ::model_bench::main {} {
    set root [pwd]
    set dir [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [environment SIGNOFF_VDD]
    set vref [environment SIGNOFF_VREF]
    set celsius [number [environment SIGNOFF_TEMP] SIGNOFF_TEMP]

    # transistors
    set lines [simulate [file join $dir transistors] channel \
        [transistor_deck $root $header $netlist $vdd $vref] {}]
    set transistor_vos [series $lines transistor_vos 64]
    set usage [usage $lines]
    set settle [lindex [series $lines settle_uv 1] 0]
    set measured [small_signal $lines $celsius]

    # fit
    set line [fit_line [codes] $transistor_vos]
    set noise [fit_noise [dict get $measured fit_frequencies] [dict get $measured fit_densities]]
    set gain [dict get $measured gain]
    set parameters [parameters $line $noise $gain [dict get $measured f3db]]
    set card [model_card $parameters]
    set file [open [file join $dir slab_fitted.spice] w]
    puts $file "* SLAB channel model fitted at corner [environment SIGNOFF_CORNER] (generated by scripts/model_bench.tcl)"
    puts $file $card
    close $file

    # model
    set osdi [compile $root [file join $dir model]]
    set lines [simulate [file join $dir model] model \
        [model_deck $root $header $netlist $vdd $vref $card] [list "osdi $osdi"]]
    set model_vos [series $lines model_vos 64]
    set model [small_signal $lines $celsius]

    set file [open [file join $dir model_vos.txt] w]
    puts $file "# code transistors_mv model_mv"
    foreach code [codes] from_transistors $transistor_vos from_model $model_vos {
        puts $file "$code $from_transistors $from_model"
    }
    close $file

    set worst [largest_error $model_vos $transistor_vos]
    puts [format "max_err_mv = %.4f" [dict get $worst error]]
    puts "worst_code = [dict get $worst index]"
    puts [format "gain_vv = %.4f" $gain]
    puts [format "model_gain_vv = %.4f" [dict get $model gain]]
    puts [format "f3db_khz = %.2f" [expr {[dict get $measured f3db]/1e3}]]
    puts [format "model_f3db_khz = %.2f" [expr {[dict get $model f3db]/1e3}]]
    puts [format "noise_nv = %.2f" [expr {[dict get $measured spot]*1e9}]]
    puts [format "model_noise_nv = %.2f" [expr {[dict get $model spot]*1e9}]]
    puts [format "step_mv = %.5f" [dict get $line slope]]
    puts [format "vos_mid_mv = %.4f" [dict get $line mid]]
    puts [format "white_nv = %.2f" [expr {[dict get $parameters en_white]*1e9}]]
    puts [format "flicker_corner_khz = %.3f" [expr {[dict get $parameters flicker_corner]/1e3}]]
    puts [format "flicker_exponent = %.3f" [dict get $parameters flicker_exponent]]
    puts [format "settle_uv = %.2f" $settle]
    puts "note: transistors took $usage"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch ::model_bench::main message]} {
        puts stderr $message
        exit 1
    }
}
