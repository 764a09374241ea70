Common-mode oscillation of A1 and A2
====================================

Failure
-------

The first sizing of the folded-cascode op-amp had a nulling resistor of eight G7 units in
series (about 40 kΩ) with a 42 × 42 µm Miller capacitor. The stability bench of that time
read 100° for A1 and A2 at tt, yet a transient of the channel from rest never settled: OA and
OB swung together between 0.28 and 1.41 V at about 45 MHz. Each operating point of the benches,
which comes from such a transient (benches/op_transient.inc), then ran for minutes instead of
seconds. The runs were made on the schematic op-amp with ``signoff sim`` and decks outside
the repository.

Cause
-----

Above 1/(2π RZ C1), with C1 the capacitance on the first stage's output FA, the large RZ
unhooks the Miller capacitor from FA. The op-amp is then two integrating stages in a row, and
the loop gain of A1 and A2 as unity followers in common mode rises above unity a second time
near 45 MHz, with its phase past −180°. The loop measurement took the first unity crossing only,
near 8 MHz, and so missed it. Sweeping the common-mode loop gain at tt gave a peak of −5.9 dB
near 80 MHz with RZ of L 100 µm (about 16 kΩ), −18.7 dB with L 30 µm, and none at L 6 µm,
where the phase margin falls to 29°.

Fix
---

RZ is one res_high_po of L 70 µm (about 11 kΩ) and Cc is 48 × 48 µm (about 4.7 pF), chosen
with the stability bench at tt, ss and ff. The loop measurement (benches/measure/loop_margin.inc)
now takes the smallest margin over every unity crossing of the sweep, rising ones too, and the
stab bench prints a gain margin for each loop (gm_a1_db and so on). With the committed sizes
the gain margin of A1 and A2 is about 10 to 12 dB at every corner.
