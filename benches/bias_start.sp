* SLAB bias start-up: supply ramps of 1 us and 100 us with REF present, then REF late
.include fixture.spice
.include code_dc.spice
.include ../spice/slab_channel.spice
.param vdd=1.8 ramp=1u
* KLU halves the time of an operating point of the whole channel
.options klu

* the supply starts at 1 us and reaches vdd after the ramp
vsup sup 0 pwl(0 0 1u 0 {1u + ramp} {vdd})
* the sampling clock, the bridge and the code bits ramp with the supply
eck ck 0 sup 0 1
vsigp bp inp 0
vsign bn inn 0
xch vdda 0 inp inn ref out b0 b1 b2 b3 b4 b5 oa oa ob ob out tro tro
+ ib1 ib1l ib2 ib2l ib3 ib3l ibd ibdl slab_channel_open

* bias line ammeters, current from slab_bias into its load
vm1 ib1 ib1l 0
vm2 ib2 ib2l 0
vm3 ib3 ib3l 0
vm4 ibd ibdl 0

.control
save i(vm1) i(vm2) i(vm3) i(vm4) v(tro) v(ref) v(sup)
* fast and slow ramp, each timed from the supply's 90 % point; the fast ramp's figures
* are kept in the const plot, which the later transients can still see
let fast = vector(2)
tran 20n 61u uic
let t_start = 1.9e-6
.include measure/bias_lines.inc
let fast[0] = line_t
let fast[1] = line_live

* the slow ramp's settling is read to 0.1 us, against a limit of 20 us
alterparam ramp = 100e-6
reset
tran 100n 161u uic
let t_start = 91e-6
.include measure/bias_lines.inc
let start_us = 1e6*((line_t gt fast[0])*line_t + (line_t le fast[0])*fast[0])
let live = fast[1]*line_live
print start_us live

* REF arrives 10 us after a fast ramp, long after the bias has started (under 1 us at every
* corner); the DAC current settles from REF's 90 % point, and 30 us are left after it
alterparam ramp = 1e-6
alterparam reflate = 1
alterparam tlate = 10e-6
reset
tran 20n 40u uic
let sig = v(tro)/(4*110e3)
let t_ref = 10.9e-6
let final_lo = 0.7e-6
let final_hi = 1.3e-6
.include measure/settle.inc
let ref_late_us = 1e6*settle_t
print ref_late_us
.endc
.end
