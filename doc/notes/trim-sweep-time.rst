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

The production trim bench has the same problem. It drives one ngspice process through a pipe
and pauses a dc sweep after every point, so that each measurement could continue from the
last solution, but every point still went through gmin stepping, source stepping and a
transient operating point: 105,077 Newton iterations and about 10 minutes for one run at tt.
A nodeset on every node converged one operating point in 7 iterations, yet took 4 s, since
ngspice walks every node for every nodeset in its first Newton phases, and nodesets taken at
code 32 failed at codes 63, 16, 24 and 20. A nested sweep of supply and temperature restarts
from scratch at each temperature, not once in all.
