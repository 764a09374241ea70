* SLAB trim sweep: offset at each of the 64 codes, inputs balanced
.include fixture.spice
.include code_stair.spice
.include ../spice/slab_channel.spice
.param vdd=1.8
* KLU halves the time of an operating point of the whole channel
.options klu

* One transient steps the code from 0 to 63, 4 us a code, since an operating point of
* the channel after each code change, and each point of a dc sweep of the code, falls back to
* gmin stepping (3,000 to 3,500 Newton iterations). The settled offset is taken at 0.95 of
* each interval, and settle_uv reports how far it still moved from 0.6 on. A 250 ns step
* keeps the smallest code step within 3 uV of a 10 us, 100 ns run at tt; 400 ns does not.
.param tcode=4u
.csparam tcode={tcode}

vsup sup 0 {vdd}
vck ck 0 {vdd}
vsigp bp inp 0
vsign bn inn 0
xch vdda 0 inp inn ref out b0 b1 b2 b3 b4 b5 slab_channel

.control
save v(out) v(ref) v(inp) v(inn)
tran 250n 256u
let vosall = 1000*((v(out) - v(ref))/20 - (v(inp) - v(inn)))
.include measure/stair_samples.inc
.include measure/trim_figures.inc
print step_mv min_step_mv range_mv settle_uv
.endc
.end
