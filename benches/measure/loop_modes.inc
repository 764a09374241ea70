* The two modes of a pair of loops broken together, from Tian's experiments at each probe
* alone. In the current plot, for probes j and k of 1 and 2:
*   yvolt_jk  v(y_j) with the voltage injected at probe k
*   ycur_jk   v(y_j) with 1 A injected into y_k
*   icur_jk   i(vp_j) with 1 A injected into y_k
* Gives tmode1 and tmode2 in a new plot, which stays the current one and is named in the
* variable modes_plot; each goes to loop_margin.inc as tloop.
*
* With Zc = (ycur), Ii = (icur) and Yv = (yvolt), the return difference of the pair is the
* inverse of M = 1 + Zc Ii Zc^-1 - Yv, and the modes are the eigenvalues of its loop gain,
* 1/mu - 1 for each eigenvalue mu of M. With one probe this is Tian's formula, and for a pair
* that is symmetric the modes are the common and differential loops, but off balance (the
* bridge at full scale) the op-amps differ and only the eigenvalues stay meaningful. They are
* sorted by continuity from one frequency to the next, since the square root can swap them;
* stab.sp judges both modes together, so a swap where they meet would not move its worst.
set modes_source = $curplot
setplot new
set modes_plot = $curplot
let frequency = {$modes_source}.frequency
let zc11 = {$modes_source}.ycur_11
let zc12 = {$modes_source}.ycur_12
let zc21 = {$modes_source}.ycur_21
let zc22 = {$modes_source}.ycur_22
let ii11 = {$modes_source}.icur_11
let ii12 = {$modes_source}.icur_12
let ii21 = {$modes_source}.icur_21
let ii22 = {$modes_source}.icur_22
let yv11 = {$modes_source}.yvolt_11
let yv12 = {$modes_source}.yvolt_12
let yv21 = {$modes_source}.yvolt_21
let yv22 = {$modes_source}.yvolt_22
setplot $modes_source
unlet ycur_11 ycur_12 ycur_21 ycur_22 icur_11 icur_12 icur_21 icur_22
unlet yvolt_11 yvolt_12 yvolt_21 yvolt_22
setplot $modes_plot

* ngspice pads the shorter of two vectors without a word, so every input must span the sweep;
* a failed let leaves its vector out of this new plot, which fails the sum
let points = length(frequency)
let spread_zc = abs(length(zc11) - points) + abs(length(zc12) - points) + abs(length(zc21) - points) + abs(length(zc22) - points)
let spread_ii = abs(length(ii11) - points) + abs(length(ii12) - points) + abs(length(ii21) - points) + abs(length(ii22) - points)
let spread_yv = abs(length(yv11) - points) + abs(length(yv12) - points) + abs(length(yv21) - points) + abs(length(yv22) - points)
let spread = spread_zc + spread_ii + spread_yv
let complete = 0
if spread eq 0
  let complete = 1
end
if complete eq 0
  echo Error: loop_modes.inc: an experiment is missing or not of this sweep
  quit 1
end

* Zc Ii, then times Zc^-1
let det = zc11*zc22 - zc12*zc21
let a11 = zc11*ii11 + zc12*ii21
let a12 = zc11*ii12 + zc12*ii22
let a21 = zc21*ii11 + zc22*ii21
let a22 = zc21*ii12 + zc22*ii22
let m11 = 1 + (a11*zc22 - a12*zc21)/det - yv11
let m12 = (a12*zc11 - a11*zc12)/det - yv12
let m21 = (a21*zc22 - a22*zc21)/det - yv21
let m22 = 1 + (a22*zc11 - a21*zc12)/det - yv22

* eigenvalues, kept on their own branch
let half = (m11 + m22)/2
let root = sqrt((m11 - m22)^2/4 + m12*m21)
let mu1 = half + root
let mu2 = half - root
let npoint = length(mu1)
let index = 1
while index < npoint
  let keep = mag(mu1[index] - mu1[index - 1]) + mag(mu2[index] - mu2[index - 1])
  let swap = mag(mu2[index] - mu1[index - 1]) + mag(mu1[index] - mu2[index - 1])
  if swap lt keep
    let hold = mu1[index]
    let mu1[index] = mu2[index]
    let mu2[index] = hold
  end
  let index = index + 1
end
let tmode1 = 1/mu1 - 1
let tmode2 = 1/mu2 - 1
