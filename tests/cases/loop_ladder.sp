* Known loop: a transconductor into R0 || C0 and a tank in series, fed back through Rf, Cf and R2, C2
.param gm=10m c0=1n cf=20p r2=1k c2=20p
g1 @DRIVE@ z 0 {gm}
r0 x m 10k
c0 x m {c0}
@TANK@
vp x y dc 0 ac 0
ip 0 y dc 0 ac 0
rf y w 1k
cf w 0 {cf}
r2 w z {r2}
c2 z 0 {c2}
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
