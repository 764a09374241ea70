Second op-amp: folded cascode
=============================

The first slab_opamp tied the input pair's VDS to the second stage's VGS, so its first stage
gave about 42 dB and the loaded gain stayed at 70 to 80 dB (opamp-loaded-gain.rst). The
second version folds the pair's drain currents down through pfet_01v8_lvt cascodes into the
nfet_01v8 mirror, so the second stage is free to run at its own bias.

How it works
------------

The pair (4 × W 30 L 3 µm nfet_01v8_lvt a side) draws 4 IB from the tail. Each drain, TA and
TB, is fed by a pfet_01v8 source of 5 IB over 0.1 V of res_high_po degeneration (five parallel
chains of four units), and the rest of that current goes down through a cascode (W 20 L 1 µm)
into a mirror of two 8 × W 20 L 0.75 µm stacks a side, each over three units. The cascodes'
gate PC comes from a pfet_01v8_lvt diode (W 7 L 8 µm) on its own IB sink through its own RD,
so the sources' VSD is the difference of two lvt VSGs at different densities and does not
follow the input common mode. The mirror's output FA drives MO (W 55 L 1 µm at 16 IB),
compensated by Cc (48 × 48 µm) with RZ (L 70 µm). The trim DAC still sinks from TA and TB,
which are now the cascodes' low-impedance sources, at 1.29 to 1.43 V.

Sizing runs
-----------

All runs were made with ``signoff sim`` on copies of the configuration with the op-amp as a
netlist typed from the size table, before the schematic was drawn; figures below are from
the schematic op-amp unless said otherwise.

- First cut (Cc 42 × 42 µm, RZ of eight units, two mirror units, PC diode W 5 µm): loaded
  gain 98.4 / 100.9 / 95.6 dB as A1 and 103.5 / 105.4 / 101.1 dB as A3 at tt / ss / ff, but
  a common-mode oscillation near 45 MHz (common-mode-oscillation.rst).
- Cc and RZ were then swept against the common-mode loop of A1 and A2 and against A3: Cc 48
  × 48 µm with RZ of L 70 µm keeps the phase margin above 60° at every corner and the
  bandwidth at ss at 256.4 kHz.
- Noise was 61.7 / 59.4 / 63.9 nV/√Hz with two mirror units. The mirror gave half the noise
  power and the pair 29 %. Three units brought ff to 58.8 nV/√Hz, four to 55.7 but took
  A3's cascode out of saturation at ff, 1.62 V (cascode-headroom.rst); a wider mirror (W 30)
  gave 56.2 at ff but 55.3° for A3, and a longer pair (L 4 µm) was worse.
- With the 360 µm² pair the trim step fell to 0.294 mV at tt, as R32 of the review
  expected. RT went from 22 to 21 units (IU from about 1.0 to 1.05 µA), which brings it to
  0.308 mV.

Model checks
------------

The kit's and the sign-off's .spiceinit set ng_nomodcheck. The op-amp alone, as a follower
with its 5 µA and its 1 µA sinks, was run once in plain ngspice without it at tt (27 C,
1.8 V), ss (−40 C, 1.62 V) and ff (85 C, 1.98 V): no device of the new cell raised a model
warning or error. The same setup stops at once on the start-up pull-up of slab_bias (W 0.42
L 20 µm pfet_01v8) at ss, −40 C with "Pclm is not positive", which shows that the checks
were on.

Operating point
---------------

One fresh operating point of the channel still needs gmin stepping: 3,749 Newton iterations
at tt, 3,983 at ss and 3,030 at ff, against 3,537 for the first op-amp at tt. The dc sweeps
still fall back at every point, so the benches keep their transient start
(operating-point.rst), which takes 1,635 iterations at tt against about 600 before.
