* SLAB input noise at 1 kHz from .noise, bridge source resistance included
.include fixture.spice
.include code_dc.spice
.include ../spice/slab_channel.spice
.param vdd=1.8

vsup sup 0 {vdd}
vck ck 0 {vdd}
vsigp bp inp dc 0 ac 1
vsign bn inn 0
xch vdda 0 inp inn ref out b0 b1 b2 b3 b4 b5 slab_channel

.control
.include op_transient.inc
* one point at 1 kHz, since meas does not read noise plots
noise v(out,ref) vsigp lin 1 1k 1k
setplot noise1
let en_nv = inoise_spectrum*1e9
print en_nv
.endc
.end
