Saturation margins
==================

The headroom bench (benches/headroom.sp) solves the closed channel with the bridge at −FS,
0 and +FS and reports the smallest VDS − VDsat over every saturated device of the three
op-amps, the bias block and the trim DAC. A series stack counts through its drain-end device,
each device is turned by the sign of its vds first (an extracted layout may list source
first), the DAC's steering switches and devices under 0.5 µA are left out
(benches/measure/margin.tcl). The project rows headroom (every corner) and headroom_ff_low
hold it to 50 mV.

The same measurement also reports the folded cascode group by group, each the worst over
the three op-amps and the three bridge inputs: the G4 sources (source_mv), the cascodes
(cascode_mv), the mirror (mirror_mv), the second stage (mo_mv) and the cascode-gate diode
(pc_diode_mv). The groups are found by how the devices connect, since extraction renames
them, and a cascode drawn as two fingers counts as one side. The sources are tight at ss,
−40 C and 1.62 V and the cascodes at ff, 85 C and 1.62 V, because the cascode-gate diode
splits one budget between them (doc/notes/cascode-headroom.rst).

.. list-table::
   :header-rows: 1

   * - Corner
     - margin_mv
     - Device
     - source
     - cascode
     - mirror
     - mo
     - pc_diode
   * - tt, 27 C, 1.8 V
     - 100.1
     - bias mirror MPD, −FS
     - 119.4
     - 437.8
     - 399.3
     - 290.0
     - 590.8
   * - ss, −40 C, 1.62 V
     - 77.9
     - A3's G4 source, −FS
     - 77.9
     - 391.3
     - 492.9
     - 370.6
     - 780.1
   * - ff, 85 C, 1.98 V
     - 68.0
     - bias cascode MPD_C, −FS
     - 165.1
     - 463.7
     - 317.5
     - 208.1
     - 418.9
   * - ff, 85 C, 1.62 V
     - 69.2
     - A3's output load, +FS
     - 158.4
     - 110.6
     - 321.4
     - 310.4
     - 418.2

All figures are in mV and come from the sign-off run of ``.ci/run`` on commit bb33a0a, with the
op-amp extracted from its layout.

The same bench was run once over the 24 mismatch samples at ff, 85 C and 1.62 V, outside CI
(``signoff sim signoff/slab.toml headroom --corner ff --at vdd=1.62 --samples 24`` on the
sources of bb33a0a). The fold holds on every sample: the sources keep 152.5 to 158.8 mV, the
cascodes 81.8 to 136.3 mV and the cascode-gate diode 413.2 to 421.0 mV, so the gate line and
TA and TB keep their place over mismatch. A3's output load does not: with the bridge at +FS it
falls to 35.6 mV on sample 1, and to 45.0 and 48.6 mV on samples 14 and 17, against the
50 mV of the rows, which judge the nominal part only (output_headroom_samples in
signoff/pending).

The crossings are in doc/crossings.rst. The ff, 85 C,
1.62 V crossing is the one where the bias lines carry their highest current; with the first
op-amp it first gave −14 mV on A3's output load, which doc/notes/opamp-output-load.rst
describes.
