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

The runs were made once on the sources of commit bb33a0a, with the second op-amp (a folded
cascode) and its compensation as committed (Cf 1 pF, Cc 48 × 48 µm, RZ of L 70 µm). pm_a1 and
pm_a3 are the worst over the bridge at −FS, 0 and +FS, as the stab bench prints them.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss_cold_low
     - ff_hot_high
     - ff_hot_1v62
     - ss_hot
     - ff_cold
   * - bw, kHz (≥ 200)
     - 420.6
     - 235.2
     - 398.9
     - 234.8
     - 422.7
   * - pm_a1 / pm_a3, deg (≥ 55)
     - 66.0 / 62.2
     - 80.0 / 73.8
     - 67.9 / 63.6
     - 78.8 / 72.9
     - 67.2 / 63.0
   * - pm_tref, deg (≥ 55)
     - 72.5
     - 70.8
     - 74.7
     - 72.5
     - 69.8
   * - trim step, mV (0.25 to 0.4)
     - 0.3149
     - 0.3070
     - 0.3058
     - 0.3108
     - 0.3109
   * - smallest step, mV (≥ 0)
     - 0.3093
     - 0.2988
     - 0.3026
     - 0.3047
     - 0.3046
   * - trim range, mV (≥ 7.5)
     - 9.76
     - 9.52
     - 9.48
     - 9.63
     - 9.64
   * - gain, V/V (19.7 to 20.3)
     - 19.989
     - 19.999
     - 19.991
     - 19.989
     - 19.996
   * - headroom, mV (≥ 50)
     - 88.9
     - 77.5
     - 69.2
     - 84.2
     - 93.9
   * - bias start, µs (≤ 20)
     - 0.43
     - 0.27
     - 0.25
     - 0.43
     - 0.19
   * - opamp_ol, dB (≥ 85)
     - 109.3
     - 108.6
     - 106.7
     - 108.1
     - 109.8
   * - opamp_loaded A1 / A2 / A3, dB (≥ 80)
     - 99.7 / 97.8 / 104.7
     - 98.5 / 96.7 / 103.6
     - 97.5 / 95.7 / 102.4
     - 98.4 / 96.6 / 103.4
     - 100.0 / 98.1 / 105.1
   * - offset at mid code, mV
     - -0.0014
     - -0.0134
     - -0.0145
     - -0.0105
     - -0.0040

Every row that the corners meet is met at the crossings, and every run finished. The
bandwidth is lowest at the hot crossings with high passives, 234.8 and 235.2 kHz with the
extracted op-amp and gain network, inside the 200 kHz row but under the 240 kHz that was aimed
at for the schematic there. The headroom at ff, 85 C and 1.62 V stays a project row
(headroom_ff_low), and the thinnest margins are A3's phase margin at ss_cold_low (62.2°) and
the headroom at ff_hot_1v62 (69.2 mV, A3's output load at +FS). The crossings of the first
op-amp, made before the benches took their operating points from a transient, are in this
file's history (commit 773d3bd).
