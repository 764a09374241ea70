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

benches/op_transient.inc sets ngspice's transient operating point (``optran 0 0 0 100n 20u
0``): no Newton iteration from zero, no gmin or source stepping, a 20 us transient from rest
with the sources at full value. Every channel bench includes it first in its control
section, and the trim bench sends the same command. One operating point of the channel at
tt then takes about 1,000 iterations and 7.7 s instead of 9,198 and 46 s, and one
sweep point that starts from the last one about 300 to 500.

Accuracy, from runs at tt and ss without mismatch:

- At code 32 the end point agrees with the stepped solution to 0.02 uV at the output; 20 us
  and 40 us runs agree to 0.2 uV input-referred at tt and 0.1 uV at ss.
- At code 63 the end point still moves: 9.8465 mV after 20 us, 9.8518 mV after 40 us and
  9.8540 mV from the stepped solution, input-referred, at tt; a 10 us run is 70 uV off.
  Offsets at the end codes therefore carry up to about 10 uV of settling error, 3 % of a trim
  step. The search compares offsets a step apart and the trimmed offset lies near code 32,
  so this does not move a trim decision by more than that.
- A CMRR run at tt sample 1 gives 97.610 dB against 97.652 dB with the ladder.

A 1 F capacitor, which opamp_ol and opamp_loaded use to close the DC loop, can't settle in
a transient from rest, so those two decks keep the ladder; the op-amp alone needs about
1,000 iterations there.
