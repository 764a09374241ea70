Noise stretch row
=================

This note describes the first op-amp. With the second, a folded cascode with a wider and
more degenerated mirror and a 360 µm² pair, the row is met (opamp-folded-cascode.rst).

Failure
-------

The noise row (60 nV/√Hz at 1 kHz, a stretch row) is missed at every corner: 72.5, 67.9 and
76.7 nV/√Hz at tt, ss and ff with the extracted core (sign-off run of commit c3eb3b7).

Where the noise comes from
--------------------------

The noise bench at tt from that run, with a summary of each device's contribution
(``noise ... 1`` in a copy of the deck), summed in power:

- flicker noise is 88 % of the output noise, thermal noise the rest;
- A1 and A2 give 47 % each, the DAC 6 %, A3 and its network 0.5 %, the bias 0.02 %;
- in each of A1 and A2 two nfet_01v8 devices of the NMOS mirror (W 10, four of L 0.75 in
  series, 30 µm² a stack) give 13 %, and the eight lvt devices of the input pair (W 15,
  L 3) 2.4 % each, 19 % in all.

Attempts
--------

Each attempt changed the sizes in a copy of the schematic op-amp netlist and ran the noise
bench (tt and ff) and the stability bench (ff, where pm_a3 is lowest) on the channel with
that op-amp; none of it was committed. The unchanged schematic op-amp gives 72.3 nV/√Hz at
tt, 76.7 at ff and a pm_a3 of 65.7° at ff.

1. Input pair L 3 to 6 µm (twice the area): 78.4 nV/√Hz at tt, worse, since the pair's
   transconductance falls and the other sources count for more.
2. Mirror W 10 to 30 µm: 62.8 nV/√Hz at tt, pm_a3 61.7° at ff. W 60 µm: 59.7 at tt but
   63.9 at ff, pm_a3 57.7°.
3. Mirror W 30 µm and pair W 15 to 30 µm: 52.0 nV/√Hz at tt and 54.3 at ff, bandwidth
   327 kHz at ss, but pm_a3 falls to 49.3° at ff against the 55° row, and pm_a1 to 68.7°.
   Mirror W 60 µm with pair W 30 µm: 49.0 at tt. Mirror W 30 µm with the PMOS sources at
   four of L 1.5 µm: 56.4 at tt and pm_a3 55.5°, but 217 nV/√Hz at ff, where the sources
   lose their headroom.

Outcome
-------

The row is reachable in noise only with a wider pair and mirror, which take A3's phase
margin below its row; meeting both needs a larger Miller capacitor and a new check of the
bandwidth at ss, and then a redraw of slab_opamp. That has not been done. The row stays in
signoff/pending with its best figure from the committed design, 76.7 nV/√Hz at ff.
