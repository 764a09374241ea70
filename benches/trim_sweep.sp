* SLAB trim sweep: offset at each of the 64 codes, inputs balanced
.include fixture.spice
.include code_stair.spice
.include ../spice/slab_channel.spice
.param vdd=1.8
* KLU halves the time of an operating point of the whole channel
.options klu

* One transient steps the code from 0 to 63, 4 us a code, since no point of a dc sweep of
* the code continues from the last one, and each would cost a transient operating point of
* 5 to 20 us (doc/notes/operating-point.rst). The settled offset is taken at 0.95 of
* each interval, and settle_uv reports how far it still moved from 0.6 on. At tt the
* smallest code step reads 0.3212 mV with a 125 ns step, 0.3199 mV with 170 ns and 0.3127 mV
* with 250 ns, at about the same cost; 500 ns reads 0.160 mV (doc/notes/trim-sweep-time.rst).
.param tcode=4u
.csparam tcode={tcode}

vsup sup 0 {vdd}
vck ck 0 {vdd}
vsigp bp inp 0
vsign bn inn 0
xch vdda 0 inp inn ref out b0 b1 b2 b3 b4 b5 slab_channel

.control
.include op_transient.inc
* the staircase starts at code 0, from rest: 20 us (op_transient.inc)
optran 0 0 0 100n 20u 0
save v(out) v(ref) v(inp) v(inn)
tran 125n 256u
let vosall = 1000*((v(out) - v(ref))/20 - (v(inp) - v(inn)))
.include measure/stair_samples.inc
.include measure/trim_figures.inc
print step_mv min_step_mv range_mv settle_uv
.endc
.end
