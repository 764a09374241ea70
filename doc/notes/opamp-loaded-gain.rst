Op-amp gain under its real load
===============================

This note describes the first op-amp. The second one, a folded cascode, meets the rows
(opamp-folded-cascode.rst).

The open-loop gain row judged slab_opamp into 1 GΩ and 14 pF. Loaded as A1 is in the channel
(Rf + Rg of the gain network, R3 + R4 of the difference network and Cf, 69 kΩ in all) the
new opamp_loaded bench gives 73.4 dB at tt and 69.8 dB at ff, against the 80 dB that keeps the
loop-gain error of a noise gain of 20 under 0.2 %. Loaded as A3 it gives 79.8 dB at tt and
76.6 dB at ff.

The cause is the second stage. Its gain is gm of MO times the 69 kΩ load, and MO runs at
0.28 V of overdrive at ff (gm/Id of 7.5), so the stage gives about 30 dB. The first stage
cannot make up the rest, because its output TA is MO's gate and so sits one VGS of MO above
ground, which leaves the input pair only 0.26 V of VDS at ff, and the pair's output
resistance sets the first-stage gain.

Three attempts were run at ff with ``signoff sim`` on variants of the size table, schematic
op-amp:

* Two MO devices in parallel (W 80 µm): 67.9 dB. MO's VGS falls, TA falls with it and the
  pair leaves saturation.
* The same with a pair of W 25 L 5: 68.6 dB.
* A pair of W 30 L 6 alone: 71.4 dB, the best figure.

A higher second-stage current at the same overdrive would give about 3.5 dB for 0.22 mW, and
an output buffer or a cascoded first stage is a change of the architecture. None was made, so
opamp_gain_loaded and opamp_gain_loaded_a3 stand in signoff/pending with their figures. The
gain rows themselves are met at every corner (19.78 V/V at ff, 85 C with high passives, the
worst crossing).
