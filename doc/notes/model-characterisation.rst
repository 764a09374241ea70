Model characterisation
======================

Faults of the first model bench (scripts/model_bench.tcl), each met in a run:

- ngspice refuses ``.noise`` under KLU ("Noise simulation is not (yet) supported with
  'option KLU'"). The bench switches to Sparse for the noise sweep and back to KLU for the
  staircase, inside one control section. The operating point of the noise sweep takes about
  10 s on Sparse instead of 5 s.
- The offset is printed as (OUT − REF)/20, as in the other benches. A line fitted to that
  curve and handed to the model unchanged tilted the model's curve by the gain error, about
  65 µV at the end codes. The fitted line is taken back to the input with the measured gain.
- ``altermod`` on an OSDI model applied only the first parameter of its line and ignored the
  rest without a word. The model trim record sends one parameter a command.
- Every ``op`` sent through the pipe leaves a plot behind, and a record of 1,200 trims slowed
  down roughly quadratically until it was stopped after 20 minutes. ``destroy all`` after
  each point keeps it to about 20 s.
