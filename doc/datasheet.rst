SLAB resistive-bridge front end
===============================

SLAB amplifies the output of a 3 kΩ resistive bridge by 20 around a 0.9 V reference pin,
on SKY130, from 1.62 to 1.98 V and −40 to 85 C. Two matched Miller op-amps (A1, A2) with one
res_high_po gain network form the input stage, and a unity-gain difference amplifier (A3)
refers the result to REF. The input-referred offset is trimmed in production by a 6-bit
current DAC that sinks current from the drains of A1's input pair. The DAC's unit current is
VREF/2 across a resistor of the same type as the bias block's, so the trim step is a ratio of
like resistors.

The bridge is excited from the supply, so its full scale is ratiometric: ±25 mV at 1.8 V,
13.9 mV/V. With the bridge at full scale OUT swings REF ± 0.5 V at 1.8 V.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - INP, INN
     - input
     - bridge outputs, common mode at half the supply
   * - REF
     - input
     - output reference, 0.9 V, also the reference of the trim DAC
   * - OUT
     - output
     - REF + 20 (INP − INN), into 10 pF and a 4 pF sampling capacitor
   * - B0 to B5
     - input
     - trim code, offset binary, 100000 is mid scale

Offset trim
-----------

Code c moves the input-referred offset by (c − 32) steps of about 0.31 mV. Production
measures the offset with the inputs shorted at 27 C and 1.8 V, searches the code from the
MSB down, keeps the better of the found code and its neighbour, and stores the code in the
part's trim record. The macro has no storage of its own. The serial trim register resets to
100000, so the host must write the recorded code after every reset and power-up, and the
offset limits apply only once it has done so.

The serial frame of the trim register is eight bits on SCK rising edges while CS_N is low:
a write flag, a spare bit sent as 0, then the six code bits MSB first. A frame with the flag
at 1 loads the code on its eighth rising edge. CS_N high clears the bit counter at once, so
an aborted frame leaves the held code as it was and the next frame starts at its first bit.
SDO shifts the held code out MSB first, changing on the falling edge of SCK. The register is
specified here and is not built yet.

Characteristics
---------------

The figures come from the sign-off run of ``.ci/run`` on commit c3eb3b7, with slab_opamp and
slab_gain_net simulated from their extracted layouts and the other cells from their
schematics with estimated wire loads, unless a row names another run. The worst sample is
given for rows judged over the 24 mismatch samples.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Limit
     - Extracted core
   * - Gain
     - bridge ±FS, DC, tt / ss / ff
     - 19.7 to 20.3 V/V
     - 19.874 / 19.890 / 19.824
   * - Gain, worst sample
     - 24 samples at ff, run once outside CI
     - 19.7 to 20.3 V/V
     - 19.722 (sample 19)
   * - Gain, whole channel
     - supply ramp, clocked 4 pF sampling, ±20 mV, tt / ss / ff
     - 19.7 to 20.3 V/V
     - 19.888 / 19.900 / 19.841
   * - Offset before trim, σ
     - code 100000, 24 mismatch samples, tt
     - 2.0 mV
     - 0.957 mV
   * - Offset after trim, over supply
     - code found at 27 C, 1.8 V and held, 1.62 to 1.98 V; worst of 24 samples, tt / ss / ff
     - 1.0 mV
     - 0.167 / 0.167 / 0.169 mV (sample 4)
   * - Offset after trim, over temperature
     - as above, −40 and 85 C; worst of 24 samples, tt / ss / ff
     - 2.0 mV (1.0 mV stretch)
     - 0.220 (sample 19) / 0.571 (sample 19) / 0.186 mV (sample 4)
   * - Offset after trim, no mismatch
     - over supply / over temperature, tt / ss / ff (make trim-record)
     - 1.0 / 2.0 mV
     - 0.139 / 0.140 / 0.137 mV; 0.155 / 0.156 / 0.153 mV
   * - Trim step
     - codes 0 to 63, tt / ss / ff
     - 0.25 to 0.4 mV
     - 0.3226 / 0.3227 / 0.3226 mV
   * - Trim range
     - smaller side from code 100000
     - ±7.5 mV
     - 9.99 / 10.00 / 9.99 mV
   * - Smallest code step
     - worst of 24 samples a corner
     - 0 mV
     - 0.130 mV (ss, sample 24)
   * - CMRR
     - DC, ±100 mV common mode, worst of 24 samples
     - 70 dB
     - 81.2 dB (sample 10)
   * - Bandwidth
     - −3 dB, 10 pF and 4 pF load, ss
     - 200 kHz
     - 283.3 kHz
   * - Phase margin
     - worst loop (A3), tt / ss / ff
     - 55°
     - 70.3° / 81.6° / 63.1°
   * - Start-up
     - 1 µs and 100 µs ramps, REF present, worst corner (ss)
     - 20 µs
     - 0.78 µs
   * - Supply power
     - tt, after start-up
     - 1.3 mW
     - 0.865 mW
   * - Input noise
     - 1 kHz, from .noise, tt / ss / ff
     - 60 nV/√Hz (stretch)
     - 72.5 / 67.9 / 76.7 nV/√Hz, not met
   * - Op-amp open-loop gain under load
     - loaded as A1 / as A3, ff
     - 80 dB (project row)
     - 69.8 / 76.6 dB, not met
   * - Area
     - slab_opamp / slab_gain_net
     -
     - 34,595 / 6,110.9 µm²

The trim procedure ran on all 72 mismatch samples and found codes 26 to 37, none at the end
of the range. The loaded open-loop gain misses its project row at every corner
(doc/notes/opamp-loaded-gain.rst). The input noise is 88 % flicker noise of A1's and A2's
mirrors and pairs; sizes that meet the 60 nV/√Hz stretch row take A3's phase margin below
55° (doc/notes/noise-stretch.rst). The gain rows hold, but the worst mismatch sample at ff
(19.722 V/V, −1.39 %) leaves only 0.11 % of the ±1.5 %. Results at the crossings of the operating ranges are in doc/crossings.rst.

Production trim
---------------

scripts/trim.tcl holds the procedure that the tester runs. It measures the offset at codes 0
and 63, which give the polarity, and refuses the part as a dead DAC when the two differ by
less than 10 mV. It then sets the six bits from the MSB down, keeping a bit while the offset
is still below zero along the polarity, compares the result with its neighbour across zero,
and keeps the code with the smaller offset. A result at code 0 or 63 is flagged as out of
range. The code is written to the trim record, read back, compared with what was written and
measured once more. Any measurement that is missing or not a number fails the trim.

In simulation the procedure runs inside the trim bench (scripts/trim_bench.tcl), which drives
one ngspice process through a pipe. It trims at 27 C and 1.8 V with the corner's process and
passives, then holds the code and reports the worst offset at 1.62, 1.8 and 1.98 V
(offset_supply_mv) and at −40 and 85 C over the same supplies (offset_temp_mv). Sign-off runs
it at every corner and mismatch sample, 38 to 46 s a run at tt; ``make trim-record`` runs it
at each corner without mismatch. Its offsets come from transient operating points, which
settle to within 5 µV of longer runs (doc/notes/operating-point.rst).

Layout
------

slab_opamp, which serves A1, A2 and A3, and slab_gain_net are drawn by Magic scripts
(layout/slab_opamp.tcl and layout/slab_gain_net.tcl) with the kit's device generators. The
op-amp script takes its sizes from the schematic's size table (xschem/opamp_sizes.tcl), so
the two cannot drift apart. Each cell has a configuration of its own (signoff/slab_opamp.toml
and signoff/slab_gain_net.toml) that checks DRC with the kit's KLayout deck and Magic, LVS
with netgen, and one figure of the extracted cell. Every bench of the channel simulates the
two cells from their capacitance-only extraction.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Placement
   * - slab_opamp
     - 34,595 µm²
     - three rows (NMOS, res_high_po, PMOS in an n-well ring); the input pair as a cross-quad
       ABBA over BAAB with lvt dummies and a substrate ring; the G4 sources and the G5 mirror
       as ABBA in half stacks, their resistors interleaved; the tails interleaved with the
       bias stacks; Cc beside the resistor row
   * - slab_gain_net
     - 6,110.9 µm²
     - 42 res_high_po strips in one row, D ABBAABBAABBAABBAABB GG AABBAABBAABBAABBAAB D, so
       that Rg sits on the centre and both Rf strings share it; a substrate ring; the two Cf at
       the ends

.. image:: slab_opamp_layout.png
   :width: 45%

.. image:: slab_gain_net_layout.png
   :width: 80%

Matched groups and overdrive
----------------------------

A series stack acts as one long device whose gate-source voltage is that of its source-end
member, so that member stands for the stack. The table gives VGS − VT of the source-end
device of each group, the drop on its own degeneration resistor, and the effective overdrive
Veff = (VGS − VT) + 2 I R, which sets the current mismatch σ(ΔI/I) ≈ 2 σ(ΔVT) / Veff. σ(ΔVT)
of a pair of stacks follows from the kit's mismatch coefficients (3.36 mV·µm for nfet_01v8,
5.86 mV·µm for pfet_01v8) and the gate area of one stack. The figures come from
``make overdrive`` (benches/overdrive.sp on the schematic, A1 for the op-amp groups).

.. list-table::
   :header-rows: 1

   * - Group
     - VGS − VT, tt / ss
     - Degeneration, tt / ss
     - Veff at tt
     - σ(ΔI/I) at tt
   * - G1 input pairs (lvt, moderate inversion by design)
     - 20 / −1 mV
     - none
     - n/a
     - n/a
   * - G4 drain sources, 4 × W 100 L 0.75
     - 95 / 73 mV
     - 95 / 79 mV
     - 285 mV
     - 0.34 %
   * - G5 mirror, 4 × W 10 L 0.75
     - 135 / 81 mV
     - 167 / 134 mV
     - 470 mV
     - 0.37 %
   * - G6 tails, 7 × W 100 L 0.75
     - 72 / 33 mV
     - none
     - 72 mV
     - 0.6 %
   * - G6 bias diode, 7 × W 25 L 0.75
     - 72 / 33 mV
     - none
     - 72 mV
     - 1.2 %
   * - G6 bias mirror (lvt), 7 × W 8 L 0.75
     - 369 / 263 mV
     - none
     - 369 mV
     - 0.7 % (pfet_01v8 coefficient)
   * - G9 DAC unit, 3 × W 1.2 L 0.75 (one unit)
     - 231 / 203 mV
     - none
     - 231 mV
     - 3.1 %
   * - G10 attenuators, 14 × W 2 L 0.75
     - 215 / 165 mV
     - none
     - 215 mV
     - 1.0 %
   * - G11 beta pair (lvt)
     - 33 / 9 mV
     - none
     - n/a
     - n/a

The tails and the bias diodes are the exception to high overdrive. A3's inputs fall to
0.74 V at ss, −40 C and −FS, which leaves the tail about 0.16 V, so its overdrive is kept low
and its area large. The tail's mismatch does not enter the offset, and at 0.6 % it is well
inside the 2 % of the plan. The G9 unit at 3.1 % (one unit against the mean) is just over the
plan's 3 %; the trim stays monotonic over every mismatch sample that sign-off runs
(trim_monotonic). The input pairs and the beta pair run in moderate inversion by design.
