* slab_diffamp: A3 with its difference network, OUT = REF + INA - INB

* A3O is the op-amp's own output pin, which slab_diffamp joins to OUT; a
* stability bench breaks the loop there through slab_diffamp_open. TA and TB are the
* pair drains, which take the DAC's mid-scale dummy current as A1's and A2's do
.subckt slab_diffamp_open VDD VSS INA INB REF OUT IB A3O TA TB
xa3 VDD VSS NP NM A3O IB TA TB slab_opamp
xnet INA INB NM NP OUT REF VSS slab_diff_net
.ends slab_diffamp_open

.subckt slab_diffamp VDD VSS INA INB REF OUT IB TA TB
xamp VDD VSS INA INB REF OUT IB OUT TA TB slab_diffamp_open
.ends slab_diffamp
