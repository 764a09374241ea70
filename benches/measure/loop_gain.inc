* Tian's loop gain from its two experiments: tv = -v(x)/v(y) with the voltage injected between
* x (driving side) and y (loaded side), ti = -i(vp)/(i(vp) + 1) with 1 A injected into y.
* Gives tloop in the current plot for loop_margin.inc. ngspice pads the shorter of two vectors
* without a word, so tv and ti of unequal length give no tloop. Both are removed afterwards,
* so that a later loop whose own let fails can't take them.
unlet tloop tv_points ti_points
let tv_points = length(tv)
let ti_points = length(ti)
if tv_points eq ti_points
  let tloop = (tv*ti - 1)/(tv + ti + 2)
end
unlet tv ti tv_points ti_points
