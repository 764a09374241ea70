* SLAB stability: Tian probes in the closed channel, each loop broken at its driving pin
.include fixture.spice
.include code_dc.spice
.include ../spice/slab_channel.spice
.param vdd=1.8
* KLU halves the time of an operating point of the whole channel
.options klu

vsup sup 0 {vdd}
vck ck 0 {vdd}
vsigp bp inp 0
vsign bn inn 0
xch vdda 0 inp inn ref out b0 b1 b2 b3 b4 b5 a1o oa a2o ob a3o trf tro
+ ib1 ib1 ib2 ib2 ib3 ib3 ibd ibd slab_channel_open

* probes: a voltage source from the driving side to the loaded side, a current into the latter
vp1 a1o oa dc 0 ac 0
ip1 0 oa dc 0 ac 0
vp2 a2o ob dc 0 ac 0
ip2 0 ob dc 0 ac 0
vp3 a3o out dc 0 ac 0
ip3 0 out dc 0 ac 0
vp4 tro trf dc 0 ac 0
ip4 0 trf dc 0 ac 0

.control
.include op_transient.inc
* A1 alone: ac1, ac2
alter @vp1[acmag] = 1
ac dec 20 100 1g
let tvraw = -v(a1o)/v(oa)
alter @vp1[acmag] = 0
alter @ip1[acmag] = 1
ac dec 20 100 1g
let ti = -i(vp1)/(i(vp1) + 1)
let tv = ac1.tvraw
.include measure/loop_gain.inc
alter @ip1[acmag] = 0

* A2 alone: ac3, ac4
alter @vp2[acmag] = 1
ac dec 20 100 1g
let tvraw = -v(a2o)/v(ob)
alter @vp2[acmag] = 0
alter @ip2[acmag] = 1
ac dec 20 100 1g
let ti = -i(vp2)/(i(vp2) + 1)
let tv = ac3.tvraw
.include measure/loop_gain.inc
alter @ip2[acmag] = 0

* A1 and A2 in common mode, broken at both outputs: ac5, ac6
alter @vp1[acmag] = 1
alter @vp2[acmag] = 1
ac dec 20 100 1g
let tvraw = -v(a1o)/v(oa)
let tvraw2 = -v(a2o)/v(ob)
alter @vp1[acmag] = 0
alter @vp2[acmag] = 0
alter @ip1[acmag] = 1
alter @ip2[acmag] = 1
ac dec 20 100 1g
let ti = -i(vp1)/(i(vp1) + 1)
let tv = ac5.tvraw
.include measure/loop_gain.inc
let pm1 = pm
let ti = -i(vp2)/(i(vp2) + 1)
let tv = ac5.tvraw2
.include measure/loop_gain.inc
let pm2 = pm
alter @ip1[acmag] = 0
alter @ip2[acmag] = 0

* A1 and A2 in differential mode: ac7, ac8
alter @vp1[acmag] = 1
alter @vp2[acmag] = 1
alter @vp2[acphase] = 180
ac dec 20 100 1g
let tvraw = -v(a1o)/v(oa)
let tvraw2 = -v(a2o)/v(ob)
alter @vp1[acmag] = 0
alter @vp2[acmag] = 0
alter @ip1[acmag] = 1
alter @ip2[acmag] = 1
alter @ip2[acphase] = 180
ac dec 20 100 1g
let ti = -i(vp1)/(i(vp1) + 1)
let tv = ac7.tvraw
.include measure/loop_gain.inc
let pm1 = pm
let ti = -i(vp2)/(i(vp2) - 1)
let tv = ac7.tvraw2
.include measure/loop_gain.inc
let pm2 = pm
alter @ip1[acmag] = 0
alter @ip2[acmag] = 0

* A3: ac9, ac10
alter @vp3[acmag] = 1
ac dec 20 100 1g
let tvraw = -v(a3o)/v(out)
alter @vp3[acmag] = 0
alter @ip3[acmag] = 1
ac dec 20 100 1g
let ti = -i(vp3)/(i(vp3) + 1)
let tv = ac9.tvraw
.include measure/loop_gain.inc
alter @ip3[acmag] = 0

* DAC reference loop: ac11, ac12
alter @vp4[acmag] = 1
ac dec 20 1 1g
let tvraw = -v(tro)/v(trf)
alter @vp4[acmag] = 0
alter @ip4[acmag] = 1
ac dec 20 1 1g
let ti = -i(vp4)/(i(vp4) + 1)
let tv = ac11.tvraw
.include measure/loop_gain.inc

let worst = vector(3)
let worst[0] = ac2.pm
let worst[1] = ac6.pm1
let worst[2] = ac8.pm1
let pm_a1_deg = vecmin(worst)
let worst[0] = ac4.pm
let worst[1] = ac6.pm2
let worst[2] = ac8.pm2
let pm_a2_deg = vecmin(worst)
let pm_a3_deg = ac10.pm
let pm_tref_deg = ac12.pm
print pm_a1_deg pm_a2_deg pm_a3_deg pm_tref_deg
let fc_a1_hz = ac2.fc
let fc_a3_hz = ac10.fc
let fc_tref_hz = ac12.fc
print fc_a1_hz fc_a3_hz fc_tref_hz
.endc
.end
