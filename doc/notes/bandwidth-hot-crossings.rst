Bandwidth at the hot crossings
==============================

With Cf of 1 pF across each Rf and Cc of 50 × 50 µm the bandwidth at ss was 208.7 kHz on the
schematic, 4 % above the 200 kHz limit before any layout capacitance. Cf was cut to 0.5 pF and
Cc to 45 × 45 µm, which gave 269 kHz at ss, but A3's phase margin fell to 52° at ff. A3 runs
at a noise gain of 2 into 14 pF, so it has the least margin of the three op-amps, and a
smaller Cc pushes its crossover towards the second-stage pole.

The nulling resistor was then lengthened. RZ of L 35 µm (about 6 kΩ) sat just above 1/gm of
MO, so the zero was far out; at L 60 µm the zero moves below the crossover and A3 kept 61° at
ff. With the core drawn and extracted the bandwidth at ss was 251 kHz, but the hot crossings
of part 3 (ff and ss at 85 C with high passives) gave only 236 and 235 kHz, because the
op-amp's transconductance falls with temperature.

The final sizes are Cf 0.4 pF (11.8 µm), Cc 42 × 42 µm and RZ of L 80 µm. On the extracted
core they give 265 to 267 kHz at the hot crossings and 63° for A3 at ff. The Miller-capacitor
fault patch was retyped against the new size (21 × 21 µm), and still takes pm_a3 to 10.7° at ff.
