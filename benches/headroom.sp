* SLAB headroom: device operating points of the closed channel, bridge at -FS, 0 and +FS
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

* full scale is 25 mV at 1.8 V, ratiometric, so xb = 0.025/1.8 at every supply;
* the tables go to margin.tcl, which picks the op-amps' and the bias block's devices
* and matches show's shortened names against the expanded listing
.control
listing e > expanded.txt
alterparam xb = -0.0138889
reset
* reset drops the operating-point method, so it is set again
.include op_transient.inc
op
show m : vds vdsat id > headroom_neg.txt
alterparam xb = 0
reset
* reset drops the operating-point method, so it is set again
.include op_transient.inc
op
show m : vds vdsat id > headroom_zero.txt
alterparam xb = 0.0138889
reset
* reset drops the operating-point method, so it is set again
.include op_transient.inc
op
show m : vds vdsat id > headroom_pos.txt
.endc
.end
