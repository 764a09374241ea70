* SLAB supply power after start-up, from a transient; bridge and REF pin excluded
.include fixture.spice
.include code_dc.spice
.include ../spice/slab_channel.spice
.param vdd=1.8
* KLU halves the time of an operating point of the whole channel
.options klu

vsup sup 0 pwl(0 0 1u 0 2u {vdd})
vck ck 0 {vdd}
vsigp bp inp 0
vsign bn inn 0
xch vdda 0 inp inn ref out b0 b1 b2 b3 b4 b5 slab_channel

.control
.include op_transient.inc
save v(sup) i(vsup)
tran 20n 60u
let supply_power = -v(sup)*i(vsup)
meas tran p_avg avg supply_power from=40u to=60u
let p_mw = p_avg*1000
print p_mw
.endc
.end
