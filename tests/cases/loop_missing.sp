* Garbled input: the voltage experiment's ratio is never formed
g1 x 0 z 0 10m
r0 x 0 10k
c0 x 0 100p
rf y z 50
cf z 0 100p
vp x y dc 0 ac 0
ip 0 y dc 0 ac 1
.control
ac dec 50 1k 1g
let ti = -i(vp)/(i(vp) + 1)
.include @MEASURE@/loop_gain.inc
.include @MEASURE@/loop_margin.inc
print pm fc
.endc
.end
