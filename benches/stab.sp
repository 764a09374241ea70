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

* Every ac analysis pays a fresh operating point, so each probe is driven alone, and A1 and A2
* broken together are judged by the two modes that measure/loop_modes.inc forms from those
* runs. pm_a1 and pm_a2 are the worst of the loop broken at that op-amp alone and of the two
* modes, and every pm and gm of the op-amps is the worst over the bridge at 0, -FS and +FS
* (full scale is 25 mV at 1.8 V, ratiometric, so xb = 0.025/1.8 at every supply).
.control
save v(a1o) v(oa) v(a2o) v(ob) v(a3o) v(out) v(tro) v(trf) i(vp1) i(vp2) i(vp3) i(vp4)
.include op_transient.inc

* DAC reference loop, once at a balanced bridge, since the bridge does not reach it
alter @vp4[acmag] = 1
ac dec 20 1 1g
set volt4 = $curplot
alter @vp4[acmag] = 0
alter @ip4[acmag] = 1
ac dec 20 1 1g
alter @ip4[acmag] = 0
let tv = -{$volt4}.v(tro)/{$volt4}.v(trf)
let ti = -i(vp4)/(i(vp4) + 1)
.include measure/loop_gain.inc
.include measure/loop_margin.inc
echo loop tref: pm $&pm deg gm $&gm dB fc $&fc Hz
set pm_tref = ( "$&pm" )
set gm_tref = ( "$&gm" )
set fc_tref = "$&fc"

set pm_a1 = ( )
set gm_a1 = ( )
set pm_a2 = ( )
set gm_a2 = ( )
set pm_a3 = ( )
set gm_a3 = ( )
foreach bridge 0 -0.0138889 0.0138889
  alterparam xb = $bridge
  reset
  * reset drops the saved vectors and the operating-point method, so both are set again
  save v(a1o) v(oa) v(a2o) v(ob) v(a3o) v(out) v(tro) v(trf) i(vp1) i(vp2) i(vp3) i(vp4)
  .include op_transient.inc

  * voltage, then current, injected at each op-amp output alone
  alter @vp1[acmag] = 1
  ac dec 20 1 1g
  set volt1 = $curplot
  alter @vp1[acmag] = 0
  alter @vp2[acmag] = 1
  ac dec 20 1 1g
  set volt2 = $curplot
  alter @vp2[acmag] = 0
  alter @vp3[acmag] = 1
  ac dec 20 1 1g
  set volt3 = $curplot
  alter @vp3[acmag] = 0
  alter @ip1[acmag] = 1
  ac dec 20 1 1g
  set curr1 = $curplot
  alter @ip1[acmag] = 0
  alter @ip2[acmag] = 1
  ac dec 20 1 1g
  set curr2 = $curplot
  alter @ip2[acmag] = 0
  alter @ip3[acmag] = 1
  ac dec 20 1 1g
  set curr3 = $curplot
  alter @ip3[acmag] = 0

  * A1 alone
  let tv = -{$volt1}.v(a1o)/{$volt1}.v(oa)
  let ti = -{$curr1}.i(vp1)/({$curr1}.i(vp1) + 1)
  .include measure/loop_gain.inc
  .include measure/loop_margin.inc
  echo loop a1 alone at xb $bridge: pm $&pm deg gm $&gm dB fc $&fc Hz
  set pm_a1 = ( $pm_a1 "$&pm" )
  set gm_a1 = ( $gm_a1 "$&gm" )
  if $bridge eq 0
    set fc_a1 = "$&fc"
  end

  * A2 alone
  let tv = -{$volt2}.v(a2o)/{$volt2}.v(ob)
  let ti = -{$curr2}.i(vp2)/({$curr2}.i(vp2) + 1)
  .include measure/loop_gain.inc
  .include measure/loop_margin.inc
  echo loop a2 alone at xb $bridge: pm $&pm deg gm $&gm dB fc $&fc Hz
  set pm_a2 = ( $pm_a2 "$&pm" )
  set gm_a2 = ( $gm_a2 "$&gm" )

  * A1 and A2 broken together: loaded side y is OA for probe 1 and OB for probe 2
  let yvolt_11 = {$volt1}.v(oa)
  let yvolt_21 = {$volt1}.v(ob)
  let yvolt_12 = {$volt2}.v(oa)
  let yvolt_22 = {$volt2}.v(ob)
  let ycur_11 = {$curr1}.v(oa)
  let ycur_21 = {$curr1}.v(ob)
  let ycur_12 = {$curr2}.v(oa)
  let ycur_22 = {$curr2}.v(ob)
  let icur_11 = {$curr1}.i(vp1)
  let icur_21 = {$curr1}.i(vp2)
  let icur_12 = {$curr2}.i(vp1)
  let icur_22 = {$curr2}.i(vp2)
  .include measure/loop_modes.inc
  let tloop = tmode1
  .include measure/loop_margin.inc
  echo loop a1 and a2 mode 1 at xb $bridge: pm $&pm deg gm $&gm dB fc $&fc Hz
  set pm_a1 = ( $pm_a1 "$&pm" )
  set gm_a1 = ( $gm_a1 "$&gm" )
  set pm_a2 = ( $pm_a2 "$&pm" )
  set gm_a2 = ( $gm_a2 "$&gm" )
  let tloop = {$modes_plot}.tmode2
  .include measure/loop_margin.inc
  echo loop a1 and a2 mode 2 at xb $bridge: pm $&pm deg gm $&gm dB fc $&fc Hz
  set pm_a1 = ( $pm_a1 "$&pm" )
  set gm_a1 = ( $gm_a1 "$&gm" )
  set pm_a2 = ( $pm_a2 "$&pm" )
  set gm_a2 = ( $gm_a2 "$&gm" )

  * A3
  let tv = -{$volt3}.v(a3o)/{$volt3}.v(out)
  let ti = -{$curr3}.i(vp3)/({$curr3}.i(vp3) + 1)
  .include measure/loop_gain.inc
  .include measure/loop_margin.inc
  echo loop a3 at xb $bridge: pm $&pm deg gm $&gm dB fc $&fc Hz
  set pm_a3 = ( $pm_a3 "$&pm" )
  set gm_a3 = ( $gm_a3 "$&gm" )
  if $bridge eq 0
    set fc_a3 = "$&fc"
  end
end

* worst over modes and inputs
set pm_list = ( $pm_a1 )
set gm_list = ( $gm_a1 )
.include measure/loop_worst.inc
let pm_a1_deg = pm_worst
let gm_a1_db = gm_worst
set pm_list = ( $pm_a2 )
set gm_list = ( $gm_a2 )
.include measure/loop_worst.inc
let pm_a2_deg = pm_worst
let gm_a2_db = gm_worst
set pm_list = ( $pm_a3 )
set gm_list = ( $gm_a3 )
.include measure/loop_worst.inc
let pm_a3_deg = pm_worst
let gm_a3_db = gm_worst
set pm_list = ( $pm_tref )
set gm_list = ( $gm_tref )
.include measure/loop_worst.inc
let pm_tref_deg = pm_worst
let gm_tref_db = gm_worst
print pm_a1_deg pm_a2_deg pm_a3_deg pm_tref_deg
print gm_a1_db gm_a2_db gm_a3_db gm_tref_db
let fc_a1_hz = $fc_a1
let fc_a3_hz = $fc_a3
let fc_tref_hz = $fc_tref
print fc_a1_hz fc_a3_hz fc_tref_hz
.endc
.end
