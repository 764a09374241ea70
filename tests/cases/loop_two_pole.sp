* Known loop: a transconductor gm into R0 || C0, fed back through Rf, Cf
.param gm=10m
g1 x 0 z 0 {gm}
r0 x 0 10k
c0 x 0 100p
rf y z 50
cf z 0 100p
vp x y dc 0 ac 0
ip 0 y dc 0 ac 0
.control
alter @vp[acmag] = 1
ac dec 50 1k 1g
let tvraw = -v(x)/v(y)
alter @vp[acmag] = 0
alter @ip[acmag] = 1
ac dec 50 1k 1g
let ti = -i(vp)/(i(vp) + 1)
let tv = ac1.tvraw
.include @MEASURE@/loop_gain.inc
.include @MEASURE@/loop_margin.inc
print pm fc gm
.endc
.end
