Macro top co-simulation
=======================

Three faults of the first top bench (benches/top.sp), each met in a run at tt:

- With a 1 ps timescale in the co-simulation wrapper, ngspice backing up a rejected time
  step (0.45 ns) made the Icarus side stop with "time reversal", and the run was void. The
  wrapper tb/slab_top_cosim.sv now sets a 1 ns timescale, which also applies to the
  register, since it is compiled after the wrapper. A 1 ps timescale in
  rtl/slab_trim_reg.sv would bring the fault back.
- An ``op`` before the ``tran`` left every code bit wrong, because the register's state
  carries over from one analysis to the next. The deck runs one transient only, after the
  transient operating point of benches/op_transient.inc.
- Host pins driven by inv_1 through 1 kOhm into 1 pF took 45 ns to rise at ss, nearly half
  an SCK period at 10 MHz. The bench's host drivers are inv_4.

The first cut also buffered every host pin with two inverters inside slab_top. The pins now
enter the register's input bridges directly, which saved about 28 % of the Newton iterations.
