* SLAB whole channel: supply ramp, bridge at -20 then +20 mV, clocked 4 pF sampling
.include fixture.spice
.include code_dc.spice
.include ../spice/slab_channel.spice
.param vdd=1.8 vd=0.02
* KLU halves the time of an operating point of the whole channel
.options klu

* 100 kS/s with a 2 us track phase; the bridge steps between two track phases
vsup sup 0 pwl(0 0 1u 0 2u {vdd})
vck ck 0 pulse(0 {vdd} 0 2n 2n 2u 10u)
vsigp bp inp pwl(0 {vd/2} 55u {vd/2} 55.1u {-vd/2})
vsign bn inn pwl(0 {-vd/2} 55u {-vd/2} 55.1u {vd/2})
xch vdda 0 inp inn ref out b0 b1 b2 b3 b4 b5 slab_channel

.control
.include op_transient.inc
save v(samp) v(inp) v(inn) v(ref) v(out)
tran 20n 90u
meas tran held_neg find v(samp) at=54u
meas tran held_pos find v(samp) at=89u
let vdiff = v(inp) - v(inn)
meas tran vd_neg find vdiff at=54u
meas tran vd_pos find vdiff at=89u
let gain_vv = (held_pos - held_neg)/(vd_pos - vd_neg)
print gain_vv
.endc
.end
