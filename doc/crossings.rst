Crossings of the operating ranges
=================================

Before the corners were taken as closed, each block's short benches were run once at the
crossings that the specification's ranges allow, outside CI. ``make crossings`` runs them
(scripts/crossings.tcl adds the five crossings as corners to a copy of signoff/slab.toml and
calls ``signoff sim`` for each bench, without mismatch). slab_opamp and slab_gain_net were
simulated as extracted from their layouts, the other cells from their schematics.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_low
     - ss
     - 1.62 V
     - −40 C
     - low
   * - ff_hot_high
     - ff
     - 1.98 V
     - 85 C
     - high
   * - ff_hot_1v62
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - −40 C
     - low

Results
-------

The bandwidth, stability and trim sweep rows come from a second run with the final
compensation (Cf 0.4 pF, Cc 42 × 42 µm, RZ of L 80 µm). The other rows come from the first run,
with Cf 0.5 pF, Cc 45 × 45 µm and RZ of L 60 µm, which changes nothing at DC. The headroom
figures of that run were read again by the margin measurement after it learned to turn
extracted devices (doc/notes/extracted-stack-orientation.rst).

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_cold_low
     - ff_hot_high
     - ff_hot_1v62
     - ss_hot
     - ff_cold
   * - bw, kHz (≥ 200, ≥ 240 targeted)
     - 474.1
     - 267.0
     - 438.2
     - 265.2
     - 480.9
   * - pm_a1 / pm_a3, deg (≥ 55)
     - 85.0 / 70.8
     - 98.2 / 74.3
     - 84.9 / 63.5
     - 97.2 / 75.8
     - 86.7 / 65.9
   * - pm_tref, deg (≥ 55)
     - 71.4
     - 69.6
     - 73.8
     - 71.4
     - 68.6
   * - trim step, mV (0.25 to 0.4)
     - 0.3254
     - 0.3170
     - 0.3255
     - 0.3242
     - 0.3173
   * - smallest step, mV (≥ 0)
     - 0.3172
     - 0.3130
     - 0.3228
     - 0.3212
     - 0.3152
   * - trim range, mV (≥ 7.5)
     - 10.08
     - 9.82
     - 10.09
     - 10.04
     - 9.83
   * - gain, V/V (19.7 to 20.3)
     - 19.882
     - 19.776
     - 19.855
     - 19.874
     - 19.870
   * - offset at code 32, mV
     - −0.118
     - −0.162
     - −0.150
     - −0.153
     - −0.122
   * - headroom, mV (≥ 50)
     - 63.8
     - 68.8
     - 75.1
     - 89.7
     - 93.9
   * - bias start, µs (≤ 20)
     - 0.42
     - 0.26
     - 0.25
     - 0.43
     - 0.19
   * - opamp_ol, dB (≥ 85)
     - 87.7
     - 85.4
     - 85.9
     - 86.5
     - 87.7
   * - opamp_loaded A1 / A3, dB (≥ 80)
     - 73.4 / 79.9
     - 71.9 / 78.3
     - 71.3 / 77.9
     - 73.6 / 79.8
     - 73.1 / 79.7

Every row that the corners meet is met at the crossings, except the loaded open-loop gain,
which misses at the corners too (doc/notes/opamp-loaded-gain.rst). The bandwidth is lowest
at the hot crossings with high passives, which is why the compensation was set there
(doc/notes/bandwidth-hot-crossings.rst). The headroom at ff, 85 C and 1.62 V stays a project
row (headroom_ff_low). The thinnest margins are the op-amp's unloaded gain at ff_hot_high
(0.4 dB) and A3's headroom at ss_cold_low (13.8 mV).
