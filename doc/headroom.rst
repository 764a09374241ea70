Saturation margins
==================

The headroom bench (benches/headroom.sp) solves the closed channel with the bridge at −FS,
0 and +FS and reports the smallest VDS − VDsat over every saturated device of the three
op-amps, the bias block and the trim DAC. A series stack counts through its drain-end device,
each device is turned by the sign of its vds first (an extracted layout may list source
first), the DAC's steering switches and devices under 0.5 µA are left out
(benches/measure/margin.tcl). The project rows headroom
(every corner) and headroom_ff_low hold it to 50 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest margin
     - Device
     - Bridge
   * - tt, 27 C, 1.8 V
     - 100.1 mV
     - bias mirror, drain end of the main stack of MPD
     - −FS
   * - ss, −40 C, 1.62 V
     - 79.7 mV
     - bias output MOD, drain end of the main stack
     - −FS
   * - ff, 85 C, 1.98 V
     - 66.7 mV
     - A3 second stage, MO
     - −FS
   * - ff, 85 C, 1.62 V
     - 75.1 mV
     - A3 output load
     - +FS

The figures and devices come from the sign-off run of ``.ci/run`` on commit 2f8e243, with the
op-amp extracted from its layout (its devices identified by their nets in the listing). The
crossings are in doc/crossings.rst. The ff, 85 C, 1.62 V crossing is the one where the
bias lines carry their highest current; it first gave −14 mV on A3's output load, which
doc/notes/opamp-output-load.rst describes.
