SLAB resistive-bridge front end
===============================

SLAB amplifies the output of a 3 kΩ resistive bridge by 20 around a 0.9 V reference pin,
on SKY130, from 1.62 to 1.98 V and −40 to 85 C. Two matched Miller op-amps (A1, A2) with one
res_high_po gain network form the input stage, and a unity-gain difference amplifier (A3)
refers the result to REF. The input-referred offset is trimmed in production by a 6-bit
current DAC that sinks current from the drains of A1's input pair. The DAC's unit current is
VREF/2 across a resistor of the same type as the bias block's, so the trim step is a ratio of
like resistors. A serial trim register holds the code, which the host writes after every
reset. The macro top, slab_top (spice/slab_top.spice), joins the register to the channel.

The bridge is excited from the supply, so its full scale is ratiometric: ±25 mV at 1.8 V,
13.9 mV/V. With the bridge at full scale OUT swings REF ± 0.5 V at 1.8 V.

Block diagram
-------------

.. code-block:: text

                 SCK  SDI  CS_N  RST_N              SDO
                  |    |    |     |                  ^
             +----v----v----v-----v------------------+----+
             | slab_trim_reg, sky130_fd_sc_hd, resets to 100000 |
             +-------------------------+-----------------------+
                                       | TRIM[5:0], two inv_1 a bit
                                       v B0..B5
      +---------------------------------------------------------------+
      | slab_channel                                                  |
      |  slab_bias --> IB of A1, A2, A3 and the DAC loop              |
      |                                                               |
 INP -+-> A1 -- OA -- Rf -- NA -- Rg -- NB -- Rf -- OB -- A2 <--------+- INN
      |     ^   slab_gain_net (drawn)                 ^               |
      |     | TA, TB      slab_trim_dac (B0..B5, REF) | DA, DB        |
      |                                                               |
      |  OA, OB --> A3 with slab_diff_net, referred to REF -----------+--> OUT
      +---------------------------------------------------------------+
 REF -----------------------------------------------------------------^

A1, A2 and A3 are the same cell, slab_opamp, which is drawn. OUT = REF + 20 (INP − INN) plus
the input-referred offset, which the code moves by about 0.31 mV a step.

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
     - output reference, 0.9 V, also the reference of the trim DAC. REF sinks the current
       of the DAC's divider (about 100 kΩ to VSS) and of R4 (100 kΩ to NP), which moves
       with the signal, so it must be driven from a low-impedance source. Every channel
       figure here holds with REF driven through 10 Ω. A resistance in series with REF
       adds to R4, which lowers CMRR and moves the gain.
   * - OUT
     - output
     - REF + 20 (INP − INN), into 10 pF and a 4 pF sampling capacitor
   * - SCK, SDI, CS_N
     - input
     - serial port of the trim register, SCK up to 10 MHz
   * - RST_N
     - input
     - asynchronous reset of the trim register to code 100000, active low
   * - SDO
     - output
     - read-back of the held code

slab_channel on its own has the pins B0 to B5 in place of the serial port, offset binary,
100000 being mid scale. The benches of the channel drive them through kit inverters.

Op-amp
------

A1, A2 and A3 are one cell, slab_opamp, a two-stage Miller op-amp whose first stage is a
folded cascode. The nfet_01v8_lvt pair (4 × W 30 L 3 µm a side, 360 µm²) draws 4 IB from
an nfet_01v8 tail. Each pair drain, TA and TB, is fed by a pfet_01v8 source of 5 IB over
0.1 V of res_high_po degeneration, and the rest of that current goes down through a
pfet_01v8_lvt cascode into an nfet_01v8 mirror of two long stacks a side. The cascodes' gate
comes from a pfet_01v8_lvt diode of low W/L on its own IB and its own RD, so TA and TB sit a
fixed distance under the sources whatever the input common mode. The mirror's output drives
an nfet_01v8 common-source stage at 16 IB, compensated by Cc with a nulling resistor. Because
the second stage no longer sets the pair's VDS, the first stage gives most of the gain. The
trim DAC sinks its current at TA and TB, which are the cascodes' low-impedance sources.

.. list-table:: slab_opamp devices (xschem/slab_opamp.sch, sizes in xschem/opamp_sizes.tcl)
   :header-rows: 1

   * - Group
     - Devices
     - Current
   * - input pair (G1)
     - nfet_01v8_lvt, 4 × W 30 L 3 µm a side, cross-quad
     - 2 IB a side
   * - tail and bias (G6)
     - nfet_01v8 stacks of 7 × L 0.75 µm (tail W 100, bias diode and sinks W 25)
     - 4 IB, IB
   * - sources (G4)
     - pfet_01v8, 4 × W 125 L 0.75 µm, over 4 kΩ (five chains of four units)
     - 5 IB a side
   * - cascodes (G5a) and their gate diode
     - pfet_01v8_lvt W 20 L 1 µm; diode W 7 L 8 µm over its own 20 kΩ
     - 3 IB less the DAC's 1 µA; IB
   * - mirror (G5)
     - nfet_01v8, two stacks of 8 × W 20 L 0.75 µm a side, each over 15 kΩ
     - 3 IB less 1 µA a side
   * - second stage
     - nfet_01v8 W 55 L 1 µm, pfet_01v8 load of four stacks of 6 × W 150 L 0.75 µm
     - 16 IB
   * - compensation
     - Cc 48 × 48 µm MIM (about 4.7 pF), RZ res_high_po W 2 L 70 µm (about 11 kΩ)
     -

Trim register
-------------

slab_trim_reg (rtl/slab_trim_reg.sv) holds the code and drives B0 to B5 of the channel
through two kit inverters a bit. The host writes it over a four-wire serial port in
frames of eight bits, clocked on the rising edge of SCK while CS_N is low. Every frame
has the same layout:

.. list-table::
   :header-rows: 1

   * - SCK rising edge
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - SDI
     - write flag
     - spare, 0
     - code[5]
     - code[4]
     - code[3]
     - code[2]
     - code[1]
     - code[0]
   * - SDO, sampled by the host
     - 0
     - 0
     - TRIM[5]
     - TRIM[4]
     - TRIM[3]
     - TRIM[2]
     - TRIM[1]
     - TRIM[0]

A frame with the write flag at 1 loads the code into TRIM on its eighth rising edge, and
B0 to B5 follow within one SCK period. A frame with the flag at 0 only reads back: SDO
shifts out the held code MSB first in the code's slots, changing on the falling edge of
SCK, so the host samples it on the next rising edge as it would sample any SPI slave in
mode 0. In a write frame SDO carries the code held before the frame. Edges after the
eighth are ignored until CS_N rises.

CS_N high clears the bit counter at once, without an SCK edge. A frame that is cut short
therefore changes nothing, and the next frame starts at its first bit. RST_N low clears
the counter and sets TRIM to 100000 (mid scale) at once.

For example, to write code 37 (100101) the host sends 1, 0, 1, 0, 0, 1, 0, 1 on SDI, and
to read the code it sends a frame that starts with 0.

.. code-block:: text

   CS_N  ‾‾‾\__________________________________________________/‾‾
   SCK   ______/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\______
   SDI      < F  >< 0  >< c5 >< c4 >< c3 >< c2 >< c1 >< c0 >
   SDO      ____________< T5 >< T4 >< T3 >< T2 >< T1 >< T0 >______
                                                         ^ TRIM loads (F = 1)

.. list-table:: Host timing, as constrained in the flow (scripts/flow/slab_trim_reg.sdc), and SDO at the pin as run in the top bench
   :header-rows: 1

   * - Parameter
     - Value
   * - SCK frequency
     - 10 MHz at most
   * - SDI and CS_N change
     - 5 to 20 ns after the falling edge of SCK, with SCK idle low while CS_N moves
   * - SDO valid at the register
     - within 30 ns of the falling edge of SCK at the register's own port, under the flow's
       0.01 pF load (20 ns budget before the rising edge)
   * - SDO at the pin
     - driven through an inv_1 and an inv_4 of slab_top, whose delay grows with the load.
       Only 2 pF was run (top bench, tt, ss and ff, register co-simulated from its RTL, so
       without its own delay): every bit was right 45 ns after the falling edge at 10 MHz.
       No delay is given for a larger load.
   * - RST_N
     - asynchronous, released while SCK is idle

The register's Icarus bench (tb/slab_trim_reg_tb.sv) sends write frames with every code,
frames with the flag at 0, short frames of one to seven edges each followed by a good frame,
an eleven-edge frame and a reset in the middle of a frame, and checks TRIM and the SDO
read-back as a host samples it: 536 checks, no failure. The reset test
(tb/slab_trim_reg_reset_tb.sv) leaves the other inputs unknown where that is legal and reads
the seven output bits at six points after reset: none is unknown. The stock OpenROAD flow
(scripts/flow.tcl) takes the register to a routed 60 × 60 µm block on sky130hd, and its final
timing with a 5 % derate on every delay gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst setup slack
     - Worst hold slack
   * - slow (ss, 100 C, 1.60 V)
     - 18.53 ns
     - 0.98 ns
   * - fast (ff, −40 C, 1.95 V)
     - 19.42 ns
     - 0.31 ns

The routing has no violation, antennas included. These figures come from the sign-off run of
``.ci/run`` on commit 92ff5d6.

Production trim
---------------

Code c moves the input-referred offset by (c − 32) steps of about 0.31 mV. Production
measures the offset with the inputs shorted at 27 C and 1.8 V, searches the code, writes it
to the part's trim record, reads it back and verifies it. The macro has no storage of its
own: the register resets to 100000, so the host must write the recorded code after every
reset and power-up, and the offset limits apply only once it has done so. RST_N should be
held low while the supply ramps, since the register's state is undefined before reset.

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
it at every corner and mismatch sample; ``make trim-record`` runs it at each corner without
mismatch. Its offsets come from transient operating points (doc/notes/operating-point.rst).

The trim over many more parts runs on the model (``make model-trim-record``,
scripts/model_trim_record.tcl): the same procedure on the compiled Verilog-A model, over 1,200
drawn channels with the step of each corner and its spread over the mismatch samples, and an
untrimmed offset with the σ of the mismatch run. The record of that target, with seed
20240601 (model only, no supply or temperature dependence), was made with the first op-amp's
fitted step and spread and has not been run again:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - trims, failures, out of range
     - 1,200, 0, 0 (0 %)
   * - trimmed offset, mean and σ
     - 0.0043 mV, 0.0910 mV
   * - trimmed offset, worst
     - 0.1706 mV
   * - 0.1 %, 1 %, 50 %, 99 % and 99.9 % points
     - −0.1668, −0.1578, 0.0039, 0.1609, 0.1671 mV

The σ is that of a residual spread evenly over one step (0.322 mV / √12 = 0.093 mV).

Characteristics
---------------

The extracted column comes from the sign-off run of ``.ci/run`` on commit bb33a0a, with
slab_opamp and slab_gain_net simulated from their extracted layouts and the other cells from
their schematics with estimated wire loads, unless a row names another run. The schematic
column comes from runs of the same benches with every cell from its schematic and no
mismatch, made with ``signoff sim`` on copies of the configuration while the second op-amp
was sized (its size table as committed); rows without a figure there were not run on the
schematic. The model column comes from the model bench in the same sign-off run, whose
parameters are fitted to the extracted core at the same corner. The worst sample is given
for rows judged over the 24 mismatch samples, and the corners are tt (27 C, 1.8 V), ss
(−40 C, 1.62 V, resistors and capacitors high) and ff (85 C, 1.98 V, low).

.. list-table::
   :header-rows: 1
   :widths: 18 26 11 15 17 13

   * - Parameter
     - Condition
     - Limit
     - Schematic
     - Extracted core
     - Model
   * - Gain
     - bridge ±FS, DC, REF through 10 Ω, tt / ss / ff
     - 19.7 to 20.3 V/V
     - 19.988 / 20.010 / 19.991
     - 19.995 / 19.998 / 19.996
     - 19.995 / 19.995 / 19.994
   * - Gain, over samples
     - 24 samples at ff, run once outside CI on the sources of 03c300e
     - 19.7 to 20.3 V/V
     - not run
     - 19.945 to 20.064
     - 
   * - Gain, whole channel
     - supply ramp, clocked 4 pF sampling, ±20 mV, tt / ss / ff
     - 19.7 to 20.3 V/V
     - not run
     - 20.011 / 20.005 / 20.017
     - 
   * - Offset before trim, σ
     - code 100000, 24 mismatch samples, tt
     - 2.0 mV
     - not run
     - 0.651 mV
     - 
   * - Offset after trim, over supply
     - code found at 27 C, 1.8 V and held, 1.62 to 1.98 V; worst of 24 samples, tt / ss / ff
     - 1.0 mV
     - not run
     - 0.180 (sample 21) / 0.185 (sample 21) / 0.167 mV (sample 12)
     - 
   * - Offset after trim, over temperature
     - as above, −40 and 85 C; worst of 24 samples, tt / ss / ff
     - 2.0 mV (1.0 mV stretch)
     - not run
     - 0.210 (sample 21) / 0.250 (sample 21) / 0.192 mV (sample 21)
     - no temperature dependence
   * - Trim step
     - codes 0 to 63, tt / ss / ff
     - 0.25 to 0.4 mV
     - 0.3079 at tt
     - 0.3091 / 0.3170 / 0.3050 mV
     - 
   * - Trim range
     - smaller side from code 100000, tt / ss / ff
     - ±7.5 mV
     - 9.54 mV at tt
     - 9.58 / 9.84 / 9.45 mV
     - 
   * - Smallest code step
     - worst of 24 samples a corner
     - 0 mV
     - 0.306 mV at tt, no mismatch
     - 0.157 mV (ss, sample 6)
     - 
   * - Offset against code, model error
     - largest of 64 codes, no mismatch, tt / ss / ff
     - 0.15 mV
     - 
     - 
     - 0.019 / 0.028 / 0.016 mV against the extracted core
   * - CMRR
     - DC, ±100 mV common mode, REF through 10 Ω; worst of 24 samples
     - 70 dB
     - not run
     - 83.9 dB (sample 9)
     - not modelled
   * - Bandwidth
     - −3 dB, 10 pF and 4 pF load, ss
     - 200 kHz
     - 256.4 kHz
     - 246.0 kHz
     - 
   * - Phase margin, A1 and A2
     - worst of the op-amp alone and the pair's two modes, bridge at −FS, 0 and +FS; tt / ss / ff
     - 55°
     - not run
     - 73.5 / 76.9 / 68.7°
     - 
   * - Phase margin, A3
     - bridge at −FS, 0 and +FS; tt / ss / ff
     - 55°
     - not run
     - 68.5 / 71.6 / 64.2°
     - 
   * - Phase margin, DAC loop
     - tt / ss / ff
     - 55°
     - not run
     - 71.7 / 69.9 / 73.4°
     - 
   * - Start-up
     - 1 µs and 100 µs ramps, REF present, tt / ss / ff
     - 20 µs
     - not run
     - 0.29 / 0.79 / 0.11 µs
     - 
   * - Supply power
     - tt, after start-up, REF's current left out
     - 1.3 mW
     - 0.942 mW
     - 0.948 mW
     - not modelled
   * - Input noise
     - 1 kHz, from .noise, tt / ss / ff
     - 60 nV/√Hz (stretch)
     - 56.6 / 54.1 / 58.8 nV/√Hz
     - 56.8 / 54.6 / 58.9 nV/√Hz
     - 
   * - Headroom
     - smallest VDS − VDsat, tt / ss / ff (project row)
     - 50 mV
     - 79.7 mV at ss
     - 100.1 / 77.9 / 68.0 mV; 69.2 mV at ff, 1.62 V
     - 
   * - Op-amp open-loop gain under load
     - loaded as A1 / A2 / A3, ff (project rows)
     - 80 dB
     - not run
     - 98.2 / 96.4 / 103.4 dB
     - 
   * - Macro top: code bits
     - reset, host write of code 26 at 10 MHz, short frame; tt / ss / ff
     - 0 wrong bits
     - 
     - 0 / 0 / 0
     - 
   * - Macro top: offset step
     - code 32 after reset to code 26 written by the host, tt / ss / ff
     - 0.25 to 0.4 mV
     - 
     - 0.3079 / 0.3154 / 0.3040 mV
     - 

The trim procedure ran on all 72 mismatch samples and found codes 27 to 37, none at the end
of the range. The loaded open-loop
gain meets its project rows at every corner with 16 dB or more to spare, and the noise meets
the 60 nV/√Hz stretch row, though not the 50 nV/√Hz that the second op-amp aimed at
(doc/notes/opamp-folded-cascode.rst). The gain rows hold with the worst mismatch sample at ff
0.28 % from 20 V/V. Results at the crossings of the operating ranges are in doc/crossings.rst.
Power excludes the current that REF sinks into the trim DAC's divider, since REF is an
external pin that the bench drives.

.. image:: offset_code.png
   :width: 70%

.. image:: trimmed_offset.png
   :width: 70%

.. image:: response.png
   :width: 70%

The first plot comes from the model bench at each corner, the second from the trim bench over
the 24 samples at tt (its held points at 1.8 V), and the third from the bandwidth bench at each
corner; ``make plots`` makes all three from fresh runs, and made these on the sources of
commit 275e33f (extracted op-amp and gain network, other cells schematic).

Model
-----

model/slab.va is a Verilog-A model of slab_channel with the same pins, compiled with OpenVAF
and loaded into ngspice as an OSDI library. It reads like the channel's equations:

.. code-block:: text

   code    = B0 + 2 B1 + 4 B2 + 8 B3 + 16 B4 + 32 B5      (each bit against VDD/2)
   vos     = vos_mid + vos_step (code − 32)
   en²(f)  = en_white² (1 + (flicker_corner / f)^flicker_exponent)
   OUT − REF = gain (INP − INN + vos + en) / (1 + s / (2π fpole1))

The offset is a straight line in code, because the DAC injects its current at the drains of
A1's input pair. The model draws no supply current and has no CMRR, input current or output
limit. Its parameters come from the model bench (scripts/model_bench.tcl), which runs the
channel in transistors at its corner: a .noise sweep at code 32 gives the gain, the −3 dB
frequency and the input noise, and the staircase of the trim sweep gives the offset at the 64
codes. The bench fits a least-squares line to the offset and white plus flicker noise to the
points up to 20 kHz, after taking out the bridge's thermal noise, then runs the compiled model
in the same fixture. model/README.md gives the parameters and the fit in more detail.

.. list-table:: Model parameters fitted to the extracted core, no mismatch (sign-off run of bb33a0a)
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - gain
     - 19.995 V/V
     - 19.995 V/V
     - 19.994 V/V
   * - fpole1
     - 312.3 kHz
     - 246.9 kHz
     - 404.0 kHz
   * - vos_mid
     - −0.012 mV
     - −0.012 mV
     - −0.014 mV
   * - vos_step
     - 0.3086 mV
     - 0.3164 mV
     - 0.3046 mV
   * - en_white
     - 30.7 nV/√Hz
     - 28.0 nV/√Hz
     - 32.2 nV/√Hz
   * - flicker_corner, flicker_exponent
     - 2.28 kHz, 1.016
     - 2.70 kHz, 1.000
     - 2.20 kHz, 1.029

Area
----

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Source
   * - slab_opamp (A1, A2 and A3)
     - 54,903 µm² each
     - drawn in Magic, DRC clean, LVS match
   * - slab_gain_net
     - 6,110.9 µm²
     - drawn in Magic, DRC clean, LVS match
   * - slab_trim_reg
     - 3,600 µm² (60 × 60 µm die, 951 µm² of cells, 48 % use)
     - stock OpenROAD flow on sky130hd, routed with no violation
   * - slab_bias, slab_trim_dac, slab_diff_net
     - not drawn
     - schematic only
   * - slab_top
     - not drawn; the drawn and routed parts come to 174,420 µm²
     - sum of three op-amps, the gain network and the register

The macro as a whole is not drawn, so its area is not known beyond that sum.


Layout
------

slab_opamp, which serves A1, A2 and A3, and slab_gain_net are drawn by Magic scripts
(layout/slab_opamp.tcl and layout/slab_gain_net.tcl) that place their own diffusion, poly,
contact and metal shapes; the kit's device generators are not used. The op-amp script takes
its sizes from xschem/opamp_sizes.tcl, and the hand-drawn schematic carries the same values,
so LVS is what holds the two together. Each cell has a configuration of its own
(signoff/slab_opamp.toml and signoff/slab_gain_net.toml) that checks DRC with the kit's
KLayout deck and Magic (antenna rules are not run, and density rules are not set for these
cells), LVS with netgen, and one figure of the extracted cell. Every bench of the channel
simulates the two cells from their capacitance-only extraction.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Placement
   * - slab_opamp
     - 54,903 µm²
     - four rows with a routing channel under and over each. NMOS row: the tail split into
       four stacks and interdigitated with the bias diode and the three bias sinks, with
       dummies at both ends; the input pair as a cross-quad ABBA over BAAB with lvt dummies
       in its own guard ring; the mirror as MMA1 MMB1 MMB2 MMA2 with dummies in a guard ring,
       its degeneration units ABBA then BAAB with end dummies; MO at the right. Middle row: the
       cascodes side by side on the pair's axis, MCB the mirror image of MCA, in an n-well
       ring, then RZ and Cc. PMOS row: the cascode-gate diode, then the sources as dummy, A,
       BB, A, MPB, A, BB, A, dummy with MPB on the axis, then the output load. RD row on top:
       the source units ABBA with the PB diode's chain above MPB, end dummies. VDD and VSS run
       as 3 µm metal3 spines at the left edge into 2 µm metal2 buses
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
``make overdrive`` (benches/overdrive.sp on the schematic, A1 for the op-amp groups), run on
the sources of commit 275e33f.

.. list-table::
   :header-rows: 1

   * - Group
     - VGS − VT, tt / ss
     - Degeneration, tt / ss
     - Veff at tt
     - σ(ΔI/I) at tt
   * - G1 input pairs (lvt, moderate inversion by design), 4 × W 30 L 3
     - −17 / −32 mV
     - none
     - n/a
     - n/a
   * - G4 drain sources, 4 × W 125 L 0.75
     - 96 / 74 mV
     - 94 / 78 mV
     - 284 mV
     - 0.21 %
   * - G5a cascodes (lvt), W 20 L 1
     - 114 / 73 mV
     - none
     - 114 mV
     - not in the offset
   * - G5 mirror, two stacks of 8 × W 20 L 0.75 a side
     - 116 / 67 mV
     - 97 / 78 mV
     - 310 mV
     - 0.14 %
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
   * - second stage MO, W 55 L 1
     - 83 / 45 mV
     - none
     - 83 mV
     - not matched
   * - G9 DAC unit, 3 × W 1.2 L 0.75 (one unit)
     - 237 / 209 mV
     - none
     - 237 mV
     - 3.0 %
   * - G10 attenuators, 14 × W 2 L 0.75
     - 221 / 170 mV
     - none
     - 221 mV
     - 1.0 %
   * - G11 beta pair (lvt)
     - 33 / 9 mV
     - none
     - n/a
     - n/a

The tails and the bias diodes are the exception to high overdrive. A3's inputs fall to
0.74 V at ss, −40 C and −FS, which leaves the tail about 0.16 V, so its overdrive is kept low
and its area large. The tail's mismatch does not enter the offset, and at 0.6 % it is well
inside the 2 % of the plan. The G9 unit at 3.0 % (one unit against the mean) is at the
plan's 3 %; the trim stays monotonic over every mismatch sample that sign-off runs
(trim_monotonic). The input pairs and the beta pair run in moderate inversion by design.
