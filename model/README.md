# SLAB channel model

`slab.va` is a behavioural model of slab_channel with the same pins, so it can replace the
channel in any deck. It is compiled with OpenVAF and loaded into ngspice as an OSDI library
(`osdi slab.osdi` in `.spiceinit`), and an instance takes the prefix N:

    nch vdda 0 inp inn ref out b0 b1 b2 b3 b4 b5 slab_fitted

The output is REF + gain (INP - INN + vos + en) through one pole. Each code bit is read
against half the supply with a tanh of 20 mV width, so a bit driven by a kit inverter counts
exactly as 0 or 1. The offset is a straight line in code, because the DAC injects its current
at the drains of A1's input pair. The input noise is a white floor with a flicker term whose
exponent is fitted. The model draws no supply current and has no input current, CMRR or
output limit.

| Parameter | Unit | Meaning |
|---|---|---|
| gain | V/V | DC gain from INP - INN to OUT - REF |
| fpole1 | Hz | closed-loop pole, set to the measured -3 dB frequency |
| vos_mid | V | input-referred offset at code 32 (100000) |
| vos_step | V | offset change per code |
| en_white | V/rtHz | white input noise density |
| flicker_corner | Hz | frequency where the flicker term equals the white one |
| flicker_exponent | | slope of the flicker power density, 1 for 1/f |
| bit_width | V | width of the bit threshold |

## Characterisation

`scripts/model_bench.tcl` is the model bench of the sign-off configuration. At its corner it
runs the channel in transistors in one ngspice process. A `.noise` sweep from 10 Hz to
10 MHz at code 32 gives the gain and the -3 dB frequency (onoise over inoise is the magnitude
of the transfer, so no separate AC analysis is needed) and the input noise. The transient
staircase of the trim sweep then gives the offset at all 64 codes. The bench fits a
least-squares line to the offset and white plus flicker noise to the points up to 20 kHz,
after taking out the thermal noise of the bridge (1.5 kOhm at each input). It then runs the
compiled model in the same fixture and prints max_err_mv, the largest difference between the
two offset curves, which the specification holds to 0.15 mV.

The offset is printed as the output over 20, as in the other benches, so the fitted line is
taken back to the input with the measured gain before it goes into the model. Note that the
line is fitted to the printed curve: a model gain other than the measured one would tilt the
model's curve by the gain error.

The bench writes the fitted card (`slab_fitted.spice`) and both curves (`model_vos.txt`) into
its run folder. One run takes about 90 to 100 s on one thread, most of it the staircase.

Results without mismatch, extracted core, from the model bench in the sign-off run of `.ci/run` on commit bb33a0a (`signoff sim signoff/slab.toml model --corner tt,ss,ff --samples 0` makes the same runs):

| Corner | max_err_mv | Gain (V/V) | -3 dB (kHz) | Noise at 1 kHz (nV/rtHz) | Step (mV) |
|---|---|---|---|---|---|
| tt | 0.0193 | 19.995 / 19.995 | 312.28 / 312.28 | 56.84 / 56.38 | 0.3086 |
| ss | 0.0281 | 19.995 / 19.995 | 246.94 / 246.94 | 54.63 / 54.19 | 0.3164 |
| ff | 0.0159 | 19.994 / 19.994 | 404.01 / 404.01 | 58.91 / 58.44 | 0.3046 |

Pairs are transistors / model. The noise includes the bridge in both. The model's noise is
0.8 % low at 1 kHz, because the channel's flicker spectrum bends slightly and a single power
law is fitted from 10 Hz to 20 kHz.

## Trim record

`make model-trim-record` runs the production trim (`::trim::run` of scripts/trim.tcl) on the
compiled model over 1,200 drawn channels, and writes the distribution of the trimmed offset
into build/model_trim_record/model_trim_record.txt, which the target copies to doc/model_trim_record.txt. The draws take the tt, ss and ff step in
turn, each with the sigma of the step over the 24 mismatch samples at that corner, and an
untrimmed offset with the sigma of the offset_sigma row (0.957 mV at tt). The figures are
typed into the script with their source. A record of 1,200 trims takes about 20 s.

Record of 1,200 trims, seed 20240601:

| Figure | Value |
|---|---|
| Trims, failures, out of range | 1,200, 0, 0 |
| Trimmed offset mean and sigma | 0.0043 mV, 0.0910 mV |
| Worst trimmed offset | 0.1706 mV |
| 0.1 % and 99.9 % points | -0.1668 mV, 0.1671 mV |

The sigma is that of a uniform residual within half a step (0.322 mV / √12 = 0.093 mV). The
model has no supply or temperature dependence, so the record covers the search and the step
spread only. With an untrimmed sigma of 0.957 mV, no draw comes near the ±10 mV trim range.
