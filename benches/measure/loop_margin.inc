* Margins of the loop gain tloop (complex, in the current plot, over its frequency sweep).
* Gives pm (degrees), fc (Hz) and gm (dB) in a new plot, which stays the current one.
*
* pm is the smallest margin over every unity crossing of the sweep, rising ones too, taken as
* the angle between T and -1 there, so that a loop whose gain comes back above 1 at a higher
* frequency is judged at that crossing as well. fc is the first crossing where |T| falls
* through 1. gm is the smallest -20 log|T| where the phase passes +-180 degrees, from the
* interval of fc up; where it never does within the sweep, gm is -20 log|T| at the top of the
* sweep, which bounds it from below.
*
* Indexing vectors in a plot of the whole channel is slow, hence the new plot. tloop is
* removed from its own plot once copied, since a failed let would otherwise leave the last
* loop's in place. A missing or mismatched tloop, a loop that never crosses unity, one still
* above unity at the top of the sweep, or one whose gain is not positive at the bottom of the
* sweep (a swapped probe or positive feedback) ends ngspice with an error instead of giving a
* margin.
set loop_source = $curplot
setplot new
set loop_plot = $curplot
let crossings = 0
let npoint = 0
let loop_points = length({$loop_source}.tloop)
let scale_points = length({$loop_source}.frequency)
if loop_points eq scale_points
  let frequency = {$loop_source}.frequency
  let tloop = {$loop_source}.tloop
  let tdb = db(tloop)
  let tphase = 180/pi*cph(tloop)
  let npoint = length(tdb)
end
setplot $loop_source
unlet tloop
setplot $loop_plot

let pm = 1e9
let gm = 1e9
let fc = 0
let first = 0
let index = 1
while index < npoint
  let low = tdb[index - 1]
  let high = tdb[index]

  * unity crossings, interpolated in dB over log frequency
  if (low ge 0) ne (high ge 0)
    let share = low/(low - high)
    let crossing_phase = tphase[index - 1] + share*(tphase[index] - tphase[index - 1])
    let wrapped = crossing_phase - 360*floor((crossing_phase + 180)/360)
    let margin = 180 - abs(wrapped)
    if margin lt pm
      let pm = margin
    end
    if first eq 0
      if high lt 0
        let first = index
        let fc = real(frequency[index - 1])*(real(frequency[index])/real(frequency[index - 1]))^share
      end
    end
    let crossings = crossings + 1
  end

  * phase crossings of +-180 degrees from the first falling crossing up
  if first gt 0
    let turn_low = floor((tphase[index - 1] + 180)/360)
    let turn_high = floor((tphase[index] + 180)/360)
    if turn_low ne turn_high
      let edge = 360*(turn_low + turn_high + 1)/2 - 180
      let share = (edge - tphase[index - 1])/(tphase[index] - tphase[index - 1])
      let margin = -(low + share*(high - low))
      if margin lt gm
        let gm = margin
      end
    end
  end
  let index = index + 1
end

if npoint eq 0
  echo Error: loop_margin.inc: tloop missing or not of this sweep
  quit 1
end
if real(tloop[0]) le 0
  echo Error: loop_margin.inc: loop gain not positive at the bottom of the sweep
  quit 1
end
if tdb[npoint - 1] ge 0
  echo Error: loop_margin.inc: loop gain still above unity at the top of the sweep
  quit 1
end
if crossings eq 0
  echo Error: loop_margin.inc: loop gain below unity over the whole sweep
  quit 1
end
if gm gt 1e8
  let gm = -tdb[npoint - 1]
end
