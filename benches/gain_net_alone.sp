* slab_gain_net alone: DC gain 1 + 2 Rf / Rg with OA and OB driven about mid-supply
.param vdd=1.8
vcm cm 0 {vdd/2}
voa oa cm 50m
vob ob cm -50m
xnet oa na nb ob 0 slab_gain_net

.control
op
let gain_vv = (v(oa) - v(ob)) / (v(na) - v(nb))
print gain_vv
.endc
.end
