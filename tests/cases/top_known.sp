* Known macro top record: code 32 until 10 us, then 26; SDO reading 32 from 2 us, 26 from 12 us
.param vdd=1.8 sdo_shift=@SDO_SHIFT@
vb0 b0 0 0
vb1 b1 0 pwl(0 0 10u 0 10.1u @B1_HIGH@)
vb2 b2 0 0
vb3 b3 0 pwl(0 0 10u 0 10.1u {vdd})
vb4 b4 0 pwl(0 0 10u 0 10.1u {vdd})
vb5 b5 0 pwl(0 {vdd} 10u {vdd} 10.1u 0)
vsdo sdo 0 pwl(0 0 {2u + sdo_shift} 0 {2.01u + sdo_shift} {vdd} {3u + sdo_shift} {vdd}
+ {3.01u + sdo_shift} 0 {13u + sdo_shift} 0 {13.01u + sdo_shift} {vdd} {15u + sdo_shift} {vdd}
+ {15.01u + sdo_shift} 0 {16u + sdo_shift} 0 {16.01u + sdo_shift} {vdd} {17u + sdo_shift} {vdd}
+ {17.01u + sdo_shift} 0)
vsup sup 0 @SUPPLY@
* offset 1.9 mV at code 32
voff off 0 pwl(0 1.9 10u 1.9 10.1u @WRITTEN@ 15u @WRITTEN@ 15.1u @SHORT@)
.control
tran 10n @STOP@
let vosall = v(off)
let supply = v(sup)
let sdo_wave = v(sdo)
let bit0 = v(@BIT0@)
let bit1 = v(b1)
let bit2 = v(b2)
let bit3 = v(b3)
let bit4 = v(b4)
let bit5 = v(@BIT5@)
let check_times = vector(3)
let check_times[0] = 9u
let check_times[1] = 14u
let check_times[2] = 19u
let check_codes = vector(3)
let check_codes[0] = 32
let check_codes[1] = 26
let check_codes[2] = 26
let sdo_times = vector(12)
let sdo_codes = vector(12)
let sdo_bits = vector(12)
let slot = 0
while slot lt 6
  let sdo_times[slot] = (slot + 2.5)*1u
  let sdo_times[slot + 6] = (slot + 12.5)*1u
  let sdo_codes[slot] = 32
  let sdo_codes[slot + 6] = 26
  let sdo_bits[slot] = 5 - slot
  let sdo_bits[slot + 6] = 5 - slot
  let slot = slot + 1
end
.include @BENCHES@/top_figures.inc
print code_errors sdo_errors vos_reset_mv vos_write_mv step_mv short_shift_uv
.endc
.end
