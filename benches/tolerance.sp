* SLAB solver tolerance: offset at mid code and OUT at +FS, at the reltol that make tolerance-record sets
.include fixture.spice
.include code_dc.spice
.include ../spice/slab_channel.spice
.param vdd=1.8
.options klu reltol=RELTOL

vsup sup 0 {vdd}
vck ck 0 {vdd}
vsigp bp inp 0
vsign bn inn 0
xch vdda 0 inp inn ref out b0 b1 b2 b3 b4 b5 slab_channel

.control
.include op_transient.inc
op
let vos_uv = 1e6*((v(out) - v(ref))/20 - (v(inp) - v(inn)))
print vos_uv
alterparam xb = 0.0138889
reset
* reset drops the operating-point method, so it is set again
.include op_transient.inc
op
let out_fs_v = v(out) - v(ref)
print out_fs_v
.endc
.end
