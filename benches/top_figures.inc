* Figures of the macro top bench from the transient's vectors bit0 to bit5 (B0 to B5),
* sdo_wave, supply and vosall (input-referred offset in mV). B0 to B5 must hold
* check_codes[n] at check_times[n], and the first two checks give the offset step per code.
* SDO must carry bit sdo_bits[n] of sdo_codes[n] at sdo_times[n]. Levels are read against
* half the supply, and every value is interpolated at its time, since a 10 MHz frame is
* shorter than the transient's step.
let record_end = time[length(time) - 1]
let last_time = vecmax(check_times)
if vecmax(sdo_times) gt last_time
  let last_time = vecmax(sdo_times)
end
if last_time ge record_end
  echo "Error: the record ends at $&record_end s, before the last check at $&last_time s"
  quit 1
end

* code bits
let code_errors = 0
let vos_checks = vector(length(check_times))
let check = 0
while check lt length(check_times)
  let before = time le check_times[check]
  let at = floor(mean(before)*length(before) - 0.5)
  let weight = (check_times[check] - time[at])/(time[at + 1] - time[at])
  let half = (supply[at] + weight*(supply[at + 1] - supply[at]))/2
  let vos_checks[check] = vosall[at] + weight*(vosall[at + 1] - vosall[at])
  foreach k 0 1 2 3 4 5
    let wave = bit$k
    let level = (wave[at] + weight*(wave[at + 1] - wave[at])) gt half
    let expected = floor(check_codes[check]/2^$k) - 2*floor(check_codes[check]/2^($k + 1))
    let code_errors = code_errors + (level ne expected)
  end
  let check = check + 1
end

* readback on SDO
let sdo_errors = 0
let check = 0
while check lt length(sdo_times)
  let before = time le sdo_times[check]
  let at = floor(mean(before)*length(before) - 0.5)
  let weight = (sdo_times[check] - time[at])/(time[at + 1] - time[at])
  let half = (supply[at] + weight*(supply[at + 1] - supply[at]))/2
  let level = (sdo_wave[at] + weight*(sdo_wave[at + 1] - sdo_wave[at])) gt half
  let bit_weight = 2^sdo_bits[check]
  let expected = floor(sdo_codes[check]/bit_weight) - 2*floor(sdo_codes[check]/(2*bit_weight))
  let sdo_errors = sdo_errors + (level ne expected)
  let check = check + 1
end

* offset at the checks, and the step per code of the first two
let vos_reset_mv = vos_checks[0]
let vos_write_mv = vos_checks[1]
let step_mv = (vos_write_mv - vos_reset_mv)/(check_codes[1] - check_codes[0])
let short_shift_uv = 1000*(vos_checks[2] - vos_write_mv)
