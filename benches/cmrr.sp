* SLAB CMRR: input common mode 100 mV either side of half the supply, at DC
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
* results live in the const plot, which every later op can see: output and input common
* mode at the low common mode, common-mode gain, output and input difference at the high one
let vexc0 = @vexc[dc]
let xhalf = 0.0125/1.8
let rlow = 3k*(1 - xhalf)
let rhigh = 3k*(1 + xhalf)
let result = vector(5)

* common-mode gain
alter vexc dc = vexc0 - 0.1
alter vbot dc = -0.1
op
let result[0] = v(out)
let result[1] = (v(inp) + v(inn))/2
alter vexc dc = vexc0 + 0.1
alter vbot dc = 0.1
op
let result[2] = (v(out) - result[0])/((v(inp) + v(inn))/2 - result[1])
let result[3] = v(out)
let result[4] = v(inp) - v(inn)

* differential gain from the last point to half the full scale, still at the high common
* mode. Each operating point of the channel costs a transient from rest, and three points
* gave the figure of four (±FS/2 at the middle common mode) to 0.02 dB over the 24 samples at tt
alter rb1 = rhigh
alter rb2 = rlow
alter rb3 = rlow
alter rb4 = rhigh
op
let adm = (v(out) - result[3])/(v(inp) - v(inn) - result[4])

let cmrr_db = 20*log10(abs(adm/result[2]))
print cmrr_db
.endc
.end
