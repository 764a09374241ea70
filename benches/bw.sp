* SLAB closed-loop bandwidth into 10 pF and the 4 pF sampling capacitor
.include fixture.spice
.include code_dc.spice
.include ../spice/slab_channel.spice
.param vdd=1.8
* KLU halves the time of an operating point of the whole channel
.options klu

vsup sup 0 {vdd}
vck ck 0 {vdd}
vsigp bp inp dc 0 ac 0.5
vsign bn inn dc 0 ac 0.5 180
xch vdda 0 inp inn ref out b0 b1 b2 b3 b4 b5 slab_channel

.control
.include op_transient.inc
ac dec 20 100 100meg
let resp = v(out)/(v(inp) - v(inn))
.include measure/f3db.inc
let f3db_khz = f3db/1000
print f3db_khz
* response in dB for the datasheet's plot
let resp_db = db(resp)
wrdata bw_response.txt resp_db
.endc
.end
