* Known pair of loops: two transconductors into R0 || C0, each fed back through Rf and Cf,
* with Rc between the feedback nodes and Cc between the outputs
.param gm1=10m gm2=10m rc=2k cc=20p
g1 x1 0 z1 0 {gm1}
r01 x1 0 10k
c01 x1 0 100p
vp1 x1 y1 dc 0 ac 0
ip1 0 y1 dc 0 ac 0
rf1 y1 z1 1k
cf1 z1 0 10p
g2 x2 0 z2 0 {gm2}
r02 x2 0 10k
c02 x2 0 100p
vp2 x2 y2 dc 0 ac 0
ip2 0 y2 dc 0 ac 0
rf2 y2 z2 1k
cf2 z2 0 10p
rc z1 z2 {rc}
cc x1 x2 {cc}
.control
alter @vp1[acmag] = 1
ac dec 50 1k 1g
set volt1 = $curplot
alter @vp1[acmag] = 0
alter @vp2[acmag] = 1
ac dec 50 1k 1g
set volt2 = $curplot
alter @vp2[acmag] = 0
alter @ip1[acmag] = 1
ac dec 50 1k 1g
set curr1 = $curplot
alter @ip1[acmag] = 0
alter @ip2[acmag] = 1
ac dec 50 1k 1g
set curr2 = $curplot
alter @ip2[acmag] = 0
let yvolt_11 = {$volt1}.v(y1)
let yvolt_21 = {$volt1}.v(y2)
let yvolt_12 = {$volt2}.v(y1)
let yvolt_22 = {$volt2}.v(y2)
let ycur_11 = {$curr1}.v(y1)
let ycur_21 = {$curr1}.v(y2)
let ycur_12 = {$curr2}.v(y1)
let ycur_22 = {$curr2}.v(y2)
let icur_11 = {$curr1}.i(vp1)
let icur_21 = {$curr1}.i(vp2)
let icur_12 = {$curr2}.i(vp1)
let icur_22 = {$curr2}.i(vp2)
@DROP@
.include @MEASURE@/loop_modes.inc
let tloop = tmode1
.include @MEASURE@/loop_margin.inc
let pm1 = pm
let fc1 = fc
let gain_margin1 = gm
print pm1 fc1 gain_margin1
let tloop = {$modes_plot}.tmode2
.include @MEASURE@/loop_margin.inc
let pm2 = pm
let fc2 = fc
let gain_margin2 = gm
print pm2 fc2 gain_margin2
.endc
.end
