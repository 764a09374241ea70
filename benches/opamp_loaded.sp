* SLAB op-amp open loop under the loads of A1, A2 and A3: DC gain of slab_opamp in the channel
.include fixture.spice
.include code_dc.spice
.param vdd=1.8

vsup sup 0 {vdd}
vck ck 0 {vdd}
vmid mid 0 {vdd/2}

* bias from slab_bias, and the DAC at mid code sinking 1 uA a side from each pair's drains;
* the bridge of the fixture is left idle
xbias vdda 0 ib1 ib2 ib3 ibd slab_bias
xdac vdda 0 ref ibd b0 b1 b2 b3 b4 b5 ta1 tb1 ta2 tb2 ta3 tb3 trf trf slab_trim_dac

* Each op-amp closes its DC loop through 1 GOhm and 1 F, which is open at 1 Hz. A transient
* from rest can't settle that loop, so this deck takes ngspice's own operating point (gmin
* stepping) instead of benches/op_transient.inc.

* A1: Rf + Rg of the gain network to NB, which is AC ground in differential mode, and
* R3 + R4 of the difference network to REF
vin1 inp1 0 dc {vdd/2} ac 1
x1 vdda 0 inp1 inn1 out1 ib1 ta1 tb1 slab_opamp
xgain1 out1 na1 mid mid 0 slab_gain_net
xdiff1 out1 mid nm1 np1 mid ref 0 slab_diff_net
rdc1 out1 inn1 1e9
cdc1 inn1 0 1

* A2: the other Rf + Rg to NA, and R1 into the summing node of A3, which A3 holds near
* (OA + REF)/2; a DC source stands for it
vin2 inp2 0 dc {vdd/2} ac 1
vsum sum 0 {(vdd/2 + vref)/2}
x2 vdda 0 inp2 inn2 out2 ib2 ta2 tb2 slab_opamp
xgain2 mid mid nb2 out2 0 slab_gain_net
xdiff2 mid out2 sum np2 sum ref 0 slab_diff_net
rdc2 out2 inn2 1e9
cdc2 inn2 0 1

* A3: R2 + R1 of the difference network with the 0.4 pF across R2; the fixture puts the
* 10 pF and the 4 pF sampling capacitor behind its gate on out
vin3 inp3 0 dc {vdd/2} ac 1
x3 vdda 0 inp3 inn3 out ib3 ta3 tb3 slab_opamp
xdiff3 mid mid nm3 np3 out ref 0 slab_diff_net
rdc3 out inn3 1e9
cdc3 inn3 0 1

* KLU halves the time of the operating point
.options klu

* The three inputs are driven together; with the other two idle, A1's gain moved by less
* than 0.001 dB at tt, so their coupling through the supply and the bias lines is negligible

.control
ac lin 1 1 1
let a1_gain_db = db(v(out1))
let a2_gain_db = db(v(out2))
let a3_gain_db = db(v(out))
print a1_gain_db a2_gain_db a3_gain_db
.endc
.end
