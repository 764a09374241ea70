* SLAB op-amp open loop: DC gain and unity-gain frequency of slab_opamp alone
.param vdd=1.8

vsup vdd 0 {vdd}

* Ideal bias and pair-drain sinks, unlike opamp_loaded: signoff/slab_opamp.toml, which runs
* this deck on the drawn cell, holds slab_opamp alone, so slab_bias and slab_trim_dac are not
* there to instantiate
ibias vdd ib 5u
ita ta 0 1u
itb tb 0 1u
vin inp 0 dc {vdd/2} ac 1
x1 vdd 0 inp inn out ib ta tb slab_opamp

* DC loop through 1 GOhm, open above a fraction of a nanohertz
rdc out inn 1e9
cdc inn 0 1
cload out 0 14p

.control
ac dec 20 0.1 100e6
let gain = db(v(out))
meas ac ol_gain find gain at=1
meas ac unity when gain=0 fall=1
let gbw = unity/1e6
echo "ol_gain_db = $&ol_gain"
echo "gbw_mhz = $&gbw"
.endc
.end
