* SLAB gain: DC slope between the bridge's negative and positive full scale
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
xch vdda 0 inp inn ref out b0 b1 b2 b3 b4 b5 slab_channel

.control
.include op_transient.inc
* full scale is 25 mV at 1.8 V, ratiometric
let xfs = 0.025/1.8
let points = vector(5)
let vout = vector(5)
let vdiff = vector(5)
let n = 0
while n lt 5
  let x = xfs*(n - 2)/2
  let rlow = 3k*(1 - x)
  let rhigh = 3k*(1 + x)
  alter rb1 = rlow
  alter rb2 = rhigh
  alter rb3 = rhigh
  alter rb4 = rlow
  op
  let vout[n] = v(out) - v(ref)
  let vdiff[n] = v(inp) - v(inn)
  let n = n + 1
end
let gain_vv = (vout[4] - vout[0])/(vdiff[4] - vdiff[0])
let line = vout[0] + (vdiff - vdiff[0])*gain_vv
let nonlinearity_mv = 1000*vecmax(abs(vout - line))
print gain_vv nonlinearity_mv
.endc
.end
