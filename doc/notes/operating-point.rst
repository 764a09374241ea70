Operating point of the channel
==============================

Failure
-------

Every operating point of the whole channel went through ngspice's full ladder: plain Newton
iteration from zero failed, then dynamic gmin stepping, true gmin stepping and source
stepping failed, and the transient operating point at the end succeeded. At tt with the
extracted core that is 9,198 Newton iterations and 46 s for one ``op``. A dc sweep did not
help: every later point failed to continue from the last one, even for a 0.1 mV input step,
and went through the same ladder (74,472 iterations, 436 s for eleven points). The CMRR bench
(four operating points) took about 73 s a run, the trim bench about 10 minutes.

What the runs showed
--------------------

Runs on slab_opamp alone as a follower at tt, with a dc sweep of the input after the first
point (decks outside the repository; iteration counts from ``rusage totiter``):

- The op-amp as drawn needs gmin stepping from zero (1,070 iterations), and its dc sweep fails
  to continue for steps of 1 nV, 1 uV, 10 uV and 0.1 mV alike.
- With its res_high_po units replaced by ideal resistors, the result depends on the value
  and not smoothly: 4.80 to 4.89 kOhm converge from zero in 10 iterations and continue in 2
  to 3 a point; 4.90 to 5.1 kOhm and 6 kOhm fail both ways; 5.3, 5.5 and 7 kOhm converge.
  Neither reltol, abstol, vntol, gmin, pivtol, pivrel, KLU against Sparse 1.3, the body
  resistance network of the models (rbodymod 0 in a copy of the model file) nor
  ngbehavior changed this.
- A config that converges from zero (4.8 kOhm) stops continuing as soon as its first point is
  reached by gmin stepping or by source stepping instead (``noopiter``): 3,947 iterations for
  the same four points instead of 50.
- A config that fails (4.9 kOhm) continues when its first point is reached by plain Newton
  iteration from a ``.nodeset`` on every node taken from the stepped solution: 5 iterations
  for the operating point, and 4 to 5 a point after it, for steps of 1 nV up to 100 mV. The
  two solutions agree to 1e-11 V at every node.

So a point that a homotopy reached does not continue, while the same point reached by plain
Newton iteration does. The mechanism inside ngspice was not traced. Nodesets are not a fix
for the channel: on the full circuit they cost 5 s a point, the first code change
(32 to 48) of a paused sweep failed to continue and fell back to the ladder, and after that
every point did.

Fix
---

benches/op_transient.inc sets ngspice's transient operating point (``optran 0 0 0 100n 10u
0``): no Newton iteration from zero, no gmin or source stepping, a 10 us transient from rest
with the sources at full value, then its end point. Every channel bench includes it first in
its control section (headroom again after each ``reset``, which drops it), and the trim bench
sends the same command. One operating point of the channel at tt then takes about 600 to
1,000 iterations and 4 to 8 s instead of 9,198 and 46 s, and a sweep point that starts from
the last one 170 to 500.

Accuracy, from runs at tt and ss without mismatch, input-referred:

- At code 32, where every bench but the trim sweep and the trim runs, a 10 us start from rest
  agrees with 30 and 40 us runs to 0.23 uV at tt and 0.17 uV at ss, and a 20 us run with the
  stepped solution to 0.02 uV at the output at tt.
- At the end codes a start from rest settles more slowly: at code 63, 9.9230 mV after 10 us,
  9.8465 mV after 20 us, 9.8518 mV after 40 us and 9.8540 mV from the stepped solution, at tt.
  The trim sweep, which starts at code 0, therefore starts with 20 us. The trim bench's first
  point is code 0, which gives only the polarity and the span; its slope came out 0.32208
  against 0.32233 mV with a 20 us first point, and the other figures agreed to 0.01 uV.
- From the last settled point, 5 us comes within 0.4 uV of a 30 us run after a one-bit to
  half-scale code change and within 5 uV after a full-scale one (code 0 to 32); 10 us within
  2.3 uV. The trim bench takes 5 us there: its trimmed offset sits near code 32, a step from
  any code it compares, so 5 uV, 1.5 % of a trim step, moves no decision by more than that.
- A CMRR run at tt sample 1 gives 97.610 dB against 97.652 dB with the ladder, with 20 us.
  The worst CMRR sample read 81.21 dB with the ladder, 81.20 dB with 20 us and 81.19 dB with
  10 us (sign-off runs of 2f8e243, 1459352 and c3eb3b7).
- The gain bench, whose five points put the output up to 0.25 V from mid-scale, moved more:
  19.871 / 19.890 / 19.814 V/V at tt / ss / ff with the ladder, 19.871 / 19.890 / 19.826
  with 20 us and 19.874 / 19.890 / 19.824 with 10 us, at most 0.06 %, against limits of
  ±1.5 %.

A 1 F capacitor, which opamp_ol and opamp_loaded use to close the DC loop, can't settle in
a transient from rest, so those two decks keep the ladder; the op-amp alone needs about
1,000 iterations there. bias_start starts its transients from zero with ``uic`` and needs no
operating point.

Held points after a temperature step
------------------------------------

The trim bench's held points jump from 27 C to −40 C and from 1.8 V to 1.62 V at once. Runs
of the trim bench at tt without mismatch, with the later points' transient at 5 us (as
committed) and at 30 us, agree to 0.6 uV or better at every held point but the first of the
temperature sweep (−40 C, 1.62 V), where 5 us reads −0.0912 mV and 30 us −0.1212 mV. That
30 uV is 1.5 % of the 2.0 mV limit, and the worst held offset, which sign-off judges, moved by
0.3 uV (0.15459 against 0.15484 mV, at 85 C). A 3 us transient left that point 2.5 mV off
and cost the same 56 s, since ngspice's transient operating point takes 50 steps whatever
its length.

Second op-amp
-------------

The folded cascode did not change this. One fresh ``op`` of the channel with the schematic
op-amp takes dynamic and true gmin stepping: 3,749 iterations at tt, 3,983 at ss and 3,030 at
ff. A dc sweep of the supply from 1.8 V in 10 mV steps, started from the transient operating
point, fell back to the transient at every point (about 240 iterations a point), and the
op-amp alone as a follower fell back to gmin stepping at every point of a 0.1 mV input sweep,
even with a zero step. As with the first op-amp, a ``.nodeset`` on every node taken from the
settled solution let the same op-amp converge in 5 iterations and continue at 5 a point, and
on the whole channel in 7 and then 7 to 9 a point; but KLU stops with "out of memory" when
the deck carries nodesets on the 2,269 nodes of the extracted channel, and Sparse 1.3 took 72
s for those 44 iterations. Neither gmin, gshunt, itl1 and itl2, a supply ramp in the transient
(``optran`` with 1 or 3 us of ramp), ``noopiter``, a longer or shorter step (200 ns, 400 ns)
nor Gear integration brought the transient start below its 1,635 iterations at tt. Runs
shorter than 10 us leave the offset off: 5 us reads +23 uV and 3 us 1.68 mV against −12.3 uV.
So every bench keeps its 10 us start; it now takes about 14 s of a bench's time at tt instead
of about 6 s, because the new cell's start from rest needs 743 iterations in its first 2 us.

The held points of the trim bench were the one place where 5 us from the last point was no
longer enough. In the sign-off run of commit 03c300e, ss sample 21 read 1.456 mV at −40 C
and 1.62 V, the first point after the jump from 27 C and 1.8 V, against 0.230 mV at −40 C and
1.8 V; the same sample with 20 us a point read 0.228 mV there and agreed elsewhere to 5 uV.
That spurious figure failed the offset_trimmed_temp_stretch row on two samples. It is the
jump in temperature that settles slowly: sweeping the supply downwards, so that the first
point at −40 C is at 1.98 V, left that point 1.27 mV off instead. 10 us a point read 0.250 mV
(22 uV from 20 us) for about 2 s more a run, 20 us about 19 s more, so the temperature sweep
of the trim bench now takes 10 us a point (scripts/trim_bench.tcl); the search and the supply
points keep 5 us.
