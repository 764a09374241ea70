Trim sweep run time
===================

The first trim_sweep deck ran an operating point of the whole channel at each of the 64
codes. ngspice starts every operating point from scratch, and the channel never converges
by plain Newton iteration, so each code went through gmin stepping: 3,000 to 3,500 Newton
iterations, 5 to 20 s a code. A dc sweep of a code voltage does not help either. When the
code changes between two points, and in the full bench fixture even when only the input moves
by 0.1 mV, the continuation from the last point fails and the point falls back to gmin
stepping. In the bare channel without the bench's inverters and supply resistor the same
sweep continued from point to point, so the failure depends on small details of the circuit
and was not traced to one device. Replacing dynamic gmin stepping by source stepping
(``gminsteps=0``) halved the iterations of one operating point but not the time of the CMRR
bench, so it was not kept.

The deck therefore steps the code from 0 to 63 in one transient and takes the offset at 0.95
of each interval (benches/measure/stair_samples.inc). The first version used 10 µs a code and
took 3.5 minutes a run. At 4 µs a code and a 250 ns step it takes 57 s at tt on one thread,
and the smallest step moves by 2.5 µV (0.3179 against 0.3204 mV) while the mean step agrees to
0.1 µV. A 400 ns step is too coarse (smallest step 0.150 mV), and 3 µs a code with
a 200 ns step leaves 197 µV of settling.

The production trim bench had the same problem. It drives one ngspice process through a pipe
and pauses a dc sweep after every point, and every point went through gmin stepping, source
stepping and a transient operating point: 105,077 Newton iterations and about 10 minutes for
one run at tt. A nodeset on every node converged one operating point in 7 iterations, yet took
4 s, and nodesets taken at code 32 failed at codes 63, 16, 24 and 20.

The cause is that a point reached by gmin or source stepping does not continue to the next
one at all, while the same point reached by plain Newton iteration does
(doc/notes/operating-point.rst). The benches now take their operating points from a
transient from rest (benches/op_transient.inc). Three recorded attempts on the trim bench at
tt, one thread, timed under ``signoff sim`` (which adds about 5 s of netlist preparation) and,
for the last, as the command alone:

1. every point by a 20 us transient: 100 s (34 transient operating points);
2. the first point 20 us, every later one 10 us from the last settled point: 61 s;
3. the first point 20 us, every later one 5 us: 46 s under signoff sim, and 38 to 45 s for
   the command alone over three runs with the same 5,174 iterations (32.7 to 39.1 s of
   analysis), against the 40 s budget.

The bench as committed starts its first point with 10 us instead (5,029 iterations; the
command alone took 46 s once). Identical runs on this machine vary by up to 15 % in time.

The figures of the three agree to 2 uV (offset_supply_mv 0.13914, 0.13912 and 0.13904 mV at
tt). The old ladder had given 0.372 mV for offset_temp_mv at ss, from one point (85 C, 1.62 V)
that disagreed with its neighbours at 1.8 and 1.98 V by 0.22 mV; the transient operating
point gives -0.1525 mV there, in line with them (-0.1536 and -0.1558 mV).

The trim sweep's transient did not get faster: it takes about 8,000 Newton iterations over
1,200 time points whatever the step (125 ns, 170 ns or 250 ns), and 500 ns takes 12,000 and
reads the smallest step as 0.160 mV. Gear integration, gmin, rshunt, vntol and abstol did not
change this; device bypass (``bypass=1``) cut the time by a third but moved the smallest step
from 0.3127 to 0.2725 mV, so it was not kept. Its first operating point now takes 7 s instead
of about 40 s, and a run at tt 76 s under signoff sim. Since a 125 ns step costs no more
(8,692 iterations against 8,047 at 250 ns) and reads the smallest step as 0.3212 mV, close to
the 0.3215 mV of a Gear run and of a run with pulse-driven code bits, where 250 ns reads
0.3127 mV, the deck now uses 125 ns.

A fourth attempt on the trim bench shortened the later points' transient from 5 us to 3 us.
The run took the same 56 s as the committed bench on the same loaded machine, because the
transient operating point always takes 50 steps (its step is the length over 50), and it left
the first held point at −40 C and 1.62 V 2.5 mV away from a 30 us run. It was not kept.

With the model, the top and the register's benches added, CI needed CPU time back, so the
sweep was run once more at tt with 3 us a code (192 us in all) beside the committed 4 us,
both with a 125 ns step on an idle machine: 7,560 against 8,692 transient iterations and
70.3 against 74.5 s of analysis. The iterations gather at the code changes, not in the flat
part of each interval, so the shorter interval saved 6 % of the time. It read the smallest
step 6 uV lower at tt and 17 uV lower at ss (0.3040 against 0.3206 mV), with 144 uV of
settling at ss, so it was not kept.

Pulse sources in place of the B-source staircase, which give ngspice the code changes as
breakpoints, did not help either (tt, two runs side by side): 9,619 transient iterations and
84.8 s of analysis with the committed 0.4 us ramps, 8,018 and 76.5 s with 20 ns edges, against
8,692 and 74.5 s for the B-sources. The figures agreed to 0.2 uV in the smallest step.

With the second op-amp one run at tt takes 85 to 97 s (2,279 time points and 10,434
transient iterations, 78 s of analysis; idle machine, extracted op-amp). 3 us a code gave
1,712 points and 8,743 iterations but 74 s of analysis, 4 % less, and read the smallest step
5 uV lower at tt (0.3022 against 0.3072 mV) and 3 uV lower at ss, with 131 uV of settling;
a 250 ns step at 4 us a code saved no time. reltol of 3e-3 and 1e-2, trtol of 20, Gear and
device bypass did not help either (bypass read the smallest step as 0.201 mV). The deck stays
at 4 us and 125 ns. The trim bench's search could not be shortened: a 2 us settle in place of
5 us a point left the verify at code 32 0.22 mV from the search's own reading at tt, and the
bench stopped.
