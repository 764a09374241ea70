# slab_gain_net layout: Rf, Rg, Rf as one row of res_high_po strips with two MIM Cf beside
# Run from the project root with magic -dnull -noconsole and the kit's magicrc.

set netlist build/xschem/slab_gain_net.spice
set out build/layout

# Unit and Cf sizes from the schematic netlist
set file [open $netlist]
set text [read $file]
close $file
if {![regexp -line {^XRFA_1 .* W=(\S+) L=(\S+)} $text -> unit_w unit_l]} {
    error "no RFA_1 in $netlist"
}
if {![regexp -line {^XCFA .* W=(\S+) L=(\S+)} $text -> cf_w cf_l]} {
    error "no CFA in $netlist"
}

# Strip order, position 0 at the left. A and B are the two Rf strings, G is Rg and
# D a dummy. The right half mirrors the left with A and B exchanged, so Rf A, Rf B
# and Rg all sit within 0.03 pitch of the row centre.
set row [list D {*}[split ABBAABBAABBAABBAABB ""] G G {*}[split AABBAABBAABBAABBAAB ""] D]
set strips [llength $row]

# Strip geometry as the kit's generator draws it
set pitch [expr {$unit_w + 0.48}]
set half_length [expr {($unit_l - 0.16) / 2.0 + 2.16}]
set pad_half [expr {$unit_w / 2.0 - 0.05}]
set pad_outer [expr {$half_length - 0.03}]
set pad_inner [expr {$half_length - 2.135}]
set ring_x [expr {($strips - 1) / 2.0 * $pitch + $unit_w / 2.0 + 0.565}]
set ring_y [expr {$half_length + 0.565}]

# Routing tracks in metal2, numbered outwards from the guard ring on each side
set wire 0.8
set half_wire [expr {$wire / 2.0}]
set track_pitch 1.4

proc track_y {side track} {
    global ring_y track_pitch
    set y [expr {$ring_y + 1.1 + ($track - 1) * $track_pitch}]
    return [expr {$side eq "top" ? $y : -$y}]
}

proc track_of {net} {
    switch -glob -- $net {
        FA_* {return 1}
        FB_* {return 2}
        NB {return 4}
        default {return 3}
    }
}

proc strip_x {position} {
    global strips pitch
    return [expr {($position - ($strips - 1) / 2.0) * $pitch}]
}

proc rect {layer xa xb ya yb} {
    set x1 [expr {min($xa, $xb)}]
    set x2 [expr {max($xa, $xb)}]
    set y1 [expr {min($ya, $yb)}]
    set y2 [expr {max($ya, $yb)}]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc port_label {name layer xa xb ya yb index} {
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    label $name c $layer
    port make $index
}

drc off
snap internal
load slab_gain_net
box values 0 0 0 0

# Cf on either side of the ring, bottom plate's via3 column facing the row. The
# generators draw at the origin, so each Cf is drawn there first and moved out
# before the row is drawn. The generator puts the mimcap 0.73 um off the cell
# centre, away from that column, and the metal3 plate reaches half the mimcap
# width plus 0.93 um either side of the centre.
set cap [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set cap w $cf_w
dict set cap l $cf_l
set plate_x [expr {$cf_w / 2.0 + 0.93}]
set plate_y [expr {$cf_l / 2.0 + 0.2}]
set cap_gap 2.0

foreach sign {-1 1} {
    set cap_centre($sign) [expr {$sign * ($ring_x + $cap_gap + $plate_x)}]
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $cap
    box values -${plate_x}um -${plate_y}um ${plate_x}um ${plate_y}um
    select area
    if {$sign > 0} {
        sideways
        move e $cap_centre($sign)um
    } else {
        move w [expr {-$cap_centre($sign)}]um
    }
    select clear
}

# Strips and the substrate ring, with metal1 down the ring sides for the dummies and VSS.
# The kit has generators only for its fixed widths. The 1p41 one draws any w, and
# Magic extracts a 2 um strip as the plain res_high_po that the schematic uses.
set unit [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set unit w $unit_w
dict set unit l $unit_l
dict set unit nx $strips
dict set unit guard 1
dict set unit viagl 100
dict set unit viagr 100
sky130::sky130_fd_pr__res_high_po_1p41_draw $unit

foreach kind {A B G} {set units($kind) {}}
for {set position 0} {$position < $strips} {incr position} {
    set kind [lindex $row $position]
    if {$kind ne "D"} {lappend units($kind) $position}
}

# Nets of the strip ends. A string enters its first unit on one side and then
# alternates, and its inner nets keep the schematic's names (FA_k between RFA_k
# and RFA_k+1).
proc wire_string {positions prefix first last entry} {
    global ends
    set side $entry
    set count [llength $positions]
    for {set k 0} {$k < $count} {incr k} {
        set position [lindex $positions $k]
        set net_in [expr {$k == 0 ? $first : "${prefix}_$k"}]
        set net_out [expr {$k == $count - 1 ? $last : "${prefix}_[expr {$k + 1}]"}]
        set other [expr {$side eq "top" ? "bottom" : "top"}]
        lappend ends($net_in) $position $side
        lappend ends($net_out) $position $other
        set side $other
    }
}
wire_string $units(A) FA OA NA bottom
wire_string $units(G) G NA NB top
wire_string $units(B) FB NB OB top

# Dummies tied to the ring at both ends
foreach position [list 0 [expr {$strips - 1}]] sign {-1 1} {
    set inner [expr {[strip_x $position] - $sign * $pad_half}]
    rect metal1 $inner [expr {$sign * $ring_x}] -$pad_outer $pad_outer
}

# Stubs in metal1 from each pad out to its net's track
foreach net [array names ends] {
    set sides {}
    set xs {}
    foreach {position side} $ends($net) {
        set x [strip_x $position]
        set sign [expr {$side eq "top" ? 1 : -1}]
        set y [track_y $side [track_of $net]]
        rect metal1 [expr {$x - $half_wire}] [expr {$x + $half_wire}] \
            [expr {$sign * $pad_inner}] [expr {$y + $sign * $half_wire}]
        rect via1 [expr {$x - $half_wire}] [expr {$x + $half_wire}] \
            [expr {$y - $half_wire}] [expr {$y + $half_wire}]
        lappend xs $x
        lappend sides $side
    }
    if {[llength [lsort -unique $sides]] != 1} {error "$net has ends on both sides"}
    set track_side($net) [lindex $sides 0]
    set track_from($net) [expr {[tcl::mathfunc::min {*}$xs] - $half_wire}]
    set track_to($net) [expr {[tcl::mathfunc::max {*}$xs] + $half_wire}]
}

# Cf plates to their tracks
foreach sign {-1 1} top {OA OB} bottom {NA NB} {
    set centre $cap_centre($sign)

    # bottom plate up to its track in metal3
    set y [track_y top [track_of $bottom]]
    set edge [expr {$centre - $sign * $plate_x}]
    set edge_in [expr {$edge + $sign * 0.8}]
    rect metal3 $edge $edge_in [expr {$plate_y - 0.5}] [expr {$y + $half_wire}]
    rect via2 $edge $edge_in [expr {$y - $half_wire}] [expr {$y + $half_wire}]
    set track_from($bottom) [expr {min($track_from($bottom), $edge, $edge_in)}]
    set track_to($bottom) [expr {max($track_to($bottom), $edge, $edge_in)}]

    # top plate down to its track in metal4, then via3 and, nearer the row, via2
    set y [track_y bottom [track_of $top]]
    set low [expr {$y - $half_wire}]
    set high [expr {$y + $half_wire}]
    set strap [expr {$centre - $sign * ($cf_w / 2.0 - 1.2)}]
    set strap_in [expr {$strap + $sign * 0.8}]
    set via [expr {$strap - $sign * 1.6}]
    set via_out [expr {$via - $sign * 0.8}]
    rect metal4 $strap $strap_in $low [expr {-$cf_l / 2.0 + 1.0}]
    rect via3 $strap $strap_in $low $high
    rect metal3 $strap_in $via_out $low $high
    rect via2 $via $via_out $low $high
    set track_from($top) [expr {min($track_from($top), $via, $via_out)}]
    set track_to($top) [expr {max($track_to($top), $via, $via_out)}]
}

foreach net [array names track_side] {
    set y [track_y $track_side($net) [track_of $net]]
    rect metal2 $track_from($net) $track_to($net) [expr {$y - $half_wire}] [expr {$y + $half_wire}]
}

# Ports on the tracks at the Cf ends, VSS on the ring
set index 0
foreach net {OA NA NB OB} {
    set y [track_y $track_side($net) [track_of $net]]
    set x [expr {$net in {OA NA} ? $track_from($net) : $track_to($net) - 1.0}]
    port_label $net metal2 $x [expr {$x + 1.0}] [expr {$y - $half_wire}] [expr {$y + $half_wire}] [incr index]
}
port_label VSS metal1 [expr {-$ring_x - 0.085}] [expr {-$ring_x + 0.085}] -1.0 1.0 [incr index]

file mkdir $out
cd $out
save slab_gain_net
gds write slab_gain_net
quit -noprompt
