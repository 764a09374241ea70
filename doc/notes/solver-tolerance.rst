Solver tolerance
================

ngspice's default reltol of 1e-3 moved the channel's offset at ff by 88 µV and its gain by
0.29 % with the first op-amp, against reltol 1e-6. A check of the gain network's ratio inside
the channel can't catch this, since NA and NB see only linear elements and are exact at any
tolerance. So the comparison is made on the channel itself: the input-referred offset at
code 32 and OUT − REF at +FS (the bridge at 27.5 mV), at ff (85 C, 1.98 V, low passives)
without mismatch, each from the transient operating point that every bench uses, at five
values of reltol (``make tolerance-record``, benches/tolerance.sp, with slab_opamp and
slab_gain_net extracted and the other cells from their schematics).

.. list-table::
   :header-rows: 1

   * - reltol
     - Offset at code 32
     - OUT − REF at +FS
   * - 1e-3
     - −12.085 µV
     - 0.5495837 V
   * - 1e-4
     - −12.200 µV
     - 0.5495798 V
   * - 1e-5
     - −12.366 µV
     - 0.5495809 V
   * - 1e-6
     - −12.337 µV
     - 0.5495810 V
   * - 1e-7
     - −12.337 µV
     - 0.5495810 V

With the second op-amp the default is 0.25 µV and 0.0005 % from 1e-7, well inside the
5 µV and 0.02 % that the benches must hold, so they keep reltol at 1e-3 and are timed at it.
A tighter tolerance costs time: the transient operating point took 1,208 Newton iterations
at 1e-3, 1,907 at 1e-4, 4,310 at 1e-5, 9,841 at 1e-6 and 22,250 at 1e-7 (a copy of the deck
that also printed ``rusage totiter``, run outside the repository).

The table comes from ``make tolerance-record`` on the sources of commit 03c300e; the copy
with the iteration counts gave the same figures to the last digit.
