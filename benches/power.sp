* SLAB supply power after start-up, at the transient operating point; bridge and REF pin excluded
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

* The operating point is the end of a 10 us transient from rest (op_transient.inc), so the
* bias has started, and nothing in the channel is clocked. At tt it reads 0.868 mW, where the
* mean over 40 to 60 us of a transient after a supply ramp read 0.865 mW
.control
.include op_transient.inc
op
let p_mw = -1000*v(sup)*i(vsup)
print p_mw
.endc
.end
