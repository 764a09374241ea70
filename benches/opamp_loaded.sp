* SLAB op-amp open loop under the loads of A1 and A3: DC gain of slab_opamp in the channel
.param vdd=1.8

vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}

* A1: Rf + Rg of the gain network to NB, which is AC ground in differential mode, and
* R3 + R4 of the difference network to REF; 69 kOhm against the 67 kOhm of Rf + Rg/2
ibias1 vdd ib1 5u
ita1 ta1 0 1u
itb1 tb1 0 1u
vin1 inp1 0 dc {vdd/2} ac 1
x1 vdd 0 inp1 inn1 out1 ib1 ta1 tb1 slab_opamp
xgain1 out1 na1 mid mid 0 slab_gain_net
xdiff1 out1 mid nm1 np1 mid mid 0 slab_diff_net
rdc1 out1 inn1 1e9
cdc1 inn1 0 1

* A3: R2 + R1 of the difference network, 0.4 pF across R2, 10 pF and the 4 pF sampling
* capacitor
ibias3 vdd ib3 5u
ita3 ta3 0 1u
itb3 tb3 0 1u
vin3 inp3 0 dc {vdd/2} ac 1
x3 vdd 0 inp3 inn3 out3 ib3 ta3 tb3 slab_opamp
xdiff3 mid mid nm3 np3 out3 mid 0 slab_diff_net
xcload out3 0 sky130_fd_pr__cap_mim_m3_1 W=59 L=59 MF=1
xcsamp out3 0 sky130_fd_pr__cap_mim_m3_1 W=37.5 L=37.5 MF=1
rdc3 out3 inn3 1e9
cdc3 inn3 0 1

.control
op
ac dec 10 0.1 1e3
let gain1 = db(v(out1))
let gain3 = db(v(out3))
meas ac a1_gain_db find gain1 at=1
meas ac a3_gain_db find gain3 at=1
.endc
.end
