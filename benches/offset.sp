* SLAB offset: inputs balanced at mid code (100000), operating point
.include fixture.spice
.include code_dc.spice
.include ../spice/slab_channel.spice
.param vdd=1.8
* KLU halves the time of an operating point of the whole channel
.options klu

vsup sup 0 {vdd}
vck ck 0 {vdd}
vsigp bp inp 0
vsign bn inn 0
xch vdda 0 inp inn ref out b0 b1 b2 b3 b4 b5 slab_channel

.control
.include op_transient.inc
op
let vos_mv = 1000*((v(out) - v(ref))/20 - (v(inp) - v(inn)))
print vos_mv
.endc
.end
