#!/usr/bin/env tclsh
# Runs short benches at the crossings of the specification's ranges, outside CI
# Usage: crossings.tcl [JOBS]; results in build/crossings/results.txt

set jobs [expr {$argc > 0 ? [lindex $argv 0] : 4}]
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set folder build/crossings
file mkdir $folder

# name process vdd temp res/cap
set crossings {
    ss_cold_low  ss 1.62 -40 low
    ff_hot_high  ff 1.98 85  high
    ff_hot_1v62  ff 1.62 85  low
    ss_hot       ss 1.62 85  high
    ff_cold      ff 1.98 -40 low
}
set benches {offset opamp_ol opamp_loaded bw stab headroom trim_sweep bias_start gain}

# the project's configuration with the crossings added as corners
set file [open signoff/slab.toml]
set config [read $file]
close $file
foreach {name process vdd temp passives} $crossings {
    append config "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
    append config "res = \"$passives\"\ncap = \"$passives\"\nparams = { vref = 0.9 }\n"
}
set path $folder/crossings.toml
set file [open $path w]
puts -nonewline $file $config
close $file

set runs {}
foreach {name process vdd temp passives} $crossings {
    foreach bench $benches {
        lappend runs "$bench $name"
    }
}
set file [open $folder/runs.txt w]
puts $file [join $runs \n]
close $file

set command "xargs -P $jobs -L 1 sh -c 'signoff sim $path \$0 --corner \$1 --samples 0 --out $folder/\$0_\$1 > $folder/\$0_\$1.log 2>&1; echo \"\$0 \$1 exit \$?\"' < $folder/runs.txt"
exec sh -c $command >@ stdout 2>@ stderr

# one line a run: the figures, or the failure
set out [open $folder/results.txt w]
foreach run $runs {
    lassign $run bench name
    set file [open $folder/${bench}_$name.log]
    set text [read $file]
    close $file
    if {[regexp -line "^$bench $name: (.*)\$" $text -> figures]} {
        puts $out "$name $bench $figures"
    } else {
        puts $out "$name $bench FAILED (see $folder/${bench}_$name.log)"
    }
}
close $out
puts "results in $folder/results.txt"
