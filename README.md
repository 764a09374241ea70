# SLAB

SLAB is the analog front end for a 3 kΩ resistive bridge on SKY130 (sky130A): a
three-op-amp instrumentation amplifier with a gain of 20 around a 0.9 V reference pin, and a
6-bit current DAC that trims the input-referred offset in production. It is delivered as a
hard macro for pressure and strain sensing and runs from 1.62 to 1.98 V at −40 to 85 C. A
serial trim register (slab_trim_reg, SystemVerilog on sky130_fd_sc_hd) holds the code, which
the host writes after every reset, and a Verilog-A model of the channel serves records too
long for transistor runs.

```
   SCK SDI CS_N RST_N ──► slab_trim_reg ──► SDO          (macro top: slab_top)
                               │ TRIM[5:0] through two inv_1 a bit
                               ▼ B0..B5
          slab_bias ──► IB of A1, A2, A3 and of the DAC loop
                         │
 INP ──► A1(+) ── OA ─ Rf ─ NA ─ Rg ─ NB ─ Rf ─ OB ── A2(+) ◄── INN
          A1(−) ◄── NA              NB ──► A2(−)
             ▲                             ▲
   TA, TB ───┘ slab_trim_dac (B0..B5, REF) └─── DA, DB (mid-scale dummy; EA, EB to A3)

 OA ─ R3 ─ NP ─ R4 ─ REF        NP ──► A3(+)
 OB ─ R1 ─ NM ─ R2 ─ OUT        NM ──► A3(−)   A3 ──► OUT = REF + 20 (INP − INN)
```

The trim DAC sinks 64 binary-weighted units of about 1 µA from the drains of A1's input
pair through 32:1 attenuators, and the same mid-scale current from the pair drains of A2 and
A3. Its unit current is VREF/2 across a res_high_po resistor, and A1's transconductance
follows a beta multiplier whose resistor is the same unit, so the trim step is a ratio of
like resistors. The op-amp (slab_opamp, which serves all three) is a folded cascode: the
pair's drain currents fold through pfet_01v8_lvt cascodes into a degenerated nfet_01v8 mirror,
which drives an nfet_01v8 common-source second stage with Miller compensation. Its schematic
is drawn by hand in xschem, and it and the gain network (slab_gain_net) are drawn in Magic;
every bench simulates them as extracted. The register goes through the stock OpenROAD flow,
and the macro top's bench co-simulates it in Icarus through ngspice's d_cosim with the
channel in transistors. The design, the register's frame, the model and the budgets are
described in doc/datasheet.rst, and the review of the plan, of the first cut, of the built
specification and of the second op-amp is in doc/design_review.rst.

## Results

The figures below come from the sign-off run of `.ci/run` on a fresh clone of commit
bb33a0a (`signoff run signoff/slab.toml`, build/signoff/slab/spec/values.csv), unless a row
names another run. In every such run slab_opamp and slab_gain_net are simulated from their
capacitance-only extraction and the other cells from their schematics with estimated wire
loads; "extracted" in the table means this mix, which signoff's own table calls "on the
schematic" while any cell is still a schematic. The corners are tt (27 C, 1.8 V), ss (−40 C,
1.62 V, resistors and capacitors high) and ff (85 C, 1.98 V, low).

| Row | Bench | Limit | tt | ss | ff | Netlist |
|---|---|---|---|---|---|---|
| chain_typical, chain | chain | 19.7 to 20.3 V/V | 20.011 | 20.005 | 20.017 | extracted |
| gain | gain | 19.7 to 20.3 V/V | 19.995 | 19.998 | 19.996 | extracted |
| gain, 24 samples at ff (run once outside CI on the design of 03c300e) | gain | 19.7 to 20.3 V/V | | | 19.945 to 20.064 | extracted |
| offset_sigma | offset, 24 samples | ≤ 2.0 mV | 0.651 | | | extracted |
| cmrr, worst sample | cmrr, 24 samples | ≥ 70 dB | 83.9 (sample 9) | | | extracted |
| trim_step | trim_sweep | 0.25 to 0.4 mV | 0.3091 | 0.3170 | 0.3050 | extracted |
| trim_range | trim_sweep | ≥ 7.5 mV | 9.578 | 9.840 | 9.449 | extracted |
| trim_monotonic, worst of 24 samples | trim_sweep | ≥ 0 mV | 0.185 (sample 6) | 0.157 (sample 6) | 0.196 (sample 6) | extracted |
| bandwidth | bw | ≥ 200 kHz | | 246.0 | | extracted |
| pm_a1, pm_a2, worst of -FS, 0, +FS | stab | ≥ 55° | 73.5 | 76.9 | 68.7 | extracted |
| pm_a3, worst of -FS, 0, +FS | stab | ≥ 55° | 68.5 | 71.6 | 64.2 | extracted |
| pm_tref | stab | ≥ 55° | 71.7 | 69.9 | 73.4 | extracted |
| bias_start | bias_start | ≤ 20 µs | 0.29 | 0.79 | 0.11 | extracted |
| bias_live | bias_start | 1 | 1 | 1 | 1 | extracted |
| power | power | ≤ 1.3 mW | 0.948 | | | extracted |
| noise (stretch) | noise | ≤ 60 nV/√Hz | 56.8 | 54.6 | 58.9 | extracted |
| headroom | headroom | ≥ 50 mV | 100.1 | 77.9 | 68.0 | extracted |
| headroom_ff_low | headroom at ff, 1.62 V | ≥ 50 mV | | | 69.2 | extracted |
| opamp_gain | opamp_ol | ≥ 85 dB | 109.31 | 110.43 | 107.69 | slab_opamp.toml, extracted op-amp alone |
| opamp_gain_loaded (as A1) | opamp_loaded | ≥ 80 dB | 99.40 | 99.86 | 98.18 | extracted |
| opamp_gain_loaded_a2 | opamp_loaded | ≥ 80 dB | 97.58 | 98.07 | 96.35 | extracted |
| opamp_gain_loaded_a3 | opamp_loaded | ≥ 80 dB | 104.50 | 104.82 | 103.35 | extracted |
| gain_net (network alone) | gain_net_alone | 19.7 to 20.3 V/V | 20.0 | 20.0 | 20.0 | slab_gain_net.toml, extracted |
| offset_trimmed_supply, worst of 24 samples | trim | ≤ 1.0 mV | 0.180 (sample 21) | 0.185 (sample 21) | 0.167 (sample 12) | extracted |
| offset_trimmed_temp, worst of 24 samples | trim | ≤ 2.0 mV | 0.210 (sample 21) | 0.250 (sample 21) | 0.192 (sample 21) | extracted |
| offset_trimmed_temp_stretch, worst of 24 samples | trim | ≤ 1.0 mV | 0.210 | 0.250 | 0.192 | extracted |
| model_fit | model | ≤ 0.15 mV | 0.019 | 0.028 | 0.016 | Verilog-A model against the extracted core |
| top_code | top | 0 wrong bits | 0 | 0 | 0 | extracted, register co-simulated in Icarus |
| top_readback | top | 0 wrong bits | 0 | 0 | 0 | extracted, register co-simulated in Icarus |
| top_step | top | 0.25 to 0.4 mV | 0.3079 | 0.3154 | 0.3040 | extracted, register co-simulated in Icarus |
| logic_failures, logic_checks | logic | 0, ≥ 100 | 0, 536 | | | RTL in Icarus |
| logic_reset, logic_reset_checked | logic_reset | 0, ≥ 1 | 0, 42 | | | RTL in Icarus |
| flow_violations | flow | 0 | 0 | | | routed on sky130hd |
| flow_setup_slow, flow_hold_slow | flow | ≥ 0 ns | 18.53, 0.98 | | | routed, slow corner, 5 % derate |
| flow_setup_fast, flow_hold_fast | flow | ≥ 0 ns | 19.42, 0.31 | | | routed, fast corner, 5 % derate |

| Drawn cell | Area | DRC | LVS |
|---|---|---|---|
| slab_opamp | 54,903 µm² | no violation (KLayout deck and Magic; antenna rules not run) | 183 devices and 8 ports match |
| slab_gain_net | 6,110.9 µm² | no violation (KLayout deck and Magic; antenna rules not run) | 44 devices and 5 ports match |

The offset after the production trim is the main figure. Sign-off runs the production
trim procedure on every mismatch sample at every corner: it finds codes 27 to 37 over the
72 samples, none at the end of the range, and holds the offset within 0.19 mV over supply
and 0.25 mV over temperature (ss, sample 21), inside the 1.0 mV stretch row too. The second
op-amp, a folded cascode, meets the loaded open-loop gain as A1, A2 and A3 with 16 dB or more
to spare (doc/notes/opamp-folded-cascode.rst), and the noise stretch row at 54.6 to 58.9
nV/√Hz. The Verilog-A model follows the transistors' offset against code within 0.028 mV at
every corner, and the production trim run on the model over 1,200 drawn channels leaves at
most 0.171 mV with none out of range (doc/model_trim_record.txt, made with the first op-amp's
fitted step and not run again). Through the macro top, the host's write of a recorded code at
10 MHz reaches B0 to B5 and moves the offset by 0.30 to 0.32 mV a code at every corner, and a
short frame leaves the code as it was. Every open item is in signoff/pending, which CI prints.

The four planted faults are caught in that run: a Miller capacitor of half its area fails
pm_a3 (49.7°, 53.1° and 45.2° at tt, ss and ff); trim DAC units steered by the bit below
their own fail model_fit (0.302 to 0.314 mV); a gain unit shorted by a misplaced dummy tie fails LVS of slab_gain_net; and the
register's bit counter cleared by CS_N only on an SCK edge fails the logic bench
(260 failures). The Miller fault was a quarter of the area with the first op-amp; with
the second, a quarter made the benches' transient start crawl as an oscillating loop does
(about two minutes an operating point at tt, an hour for the three stab runs), so half is
planted. The five crossings of the operating
ranges (ss and ff at both temperature ends with the passives against the transistors, ff hot at
1.62 V) were run once outside CI on commit bb33a0a; their table, with the crossings'
definitions and the runs behind each row, is in doc/crossings.rst:

| Figure (limit) | ss_cold_low | ff_hot_high | ff_hot_1v62 | ss_hot | ff_cold |
|---|---|---|---|---|---|
| bw, kHz (≥ 200) | 420.6 | 235.2 | 398.9 | 234.8 | 422.7 |
| pm_a1 / pm_a3, deg (≥ 55) | 66.0 / 62.2 | 80.0 / 73.8 | 67.9 / 63.6 | 78.8 / 72.9 | 67.2 / 63.0 |
| pm_tref, deg (≥ 55) | 72.5 | 70.8 | 74.7 | 72.5 | 69.8 |
| trim step, mV (0.25 to 0.4) | 0.3149 | 0.3070 | 0.3058 | 0.3108 | 0.3109 |
| smallest step, mV (≥ 0) | 0.3093 | 0.2988 | 0.3026 | 0.3047 | 0.3046 |
| trim range, mV (≥ 7.5) | 9.76 | 9.52 | 9.48 | 9.63 | 9.64 |
| gain, V/V (19.7 to 20.3) | 19.989 | 19.999 | 19.991 | 19.989 | 19.996 |
| headroom, mV (≥ 50) | 88.9 | 77.5 | 69.2 | 84.2 | 93.9 |
| bias start, µs (≤ 20) | 0.43 | 0.27 | 0.25 | 0.43 | 0.19 |
| opamp_ol, dB (≥ 85) | 109.3 | 108.6 | 106.7 | 108.1 | 109.8 |
| opamp_loaded A1 / A2 / A3, dB (≥ 80) | 99.7 / 97.8 / 104.7 | 98.5 / 96.7 / 103.6 | 97.5 / 95.7 / 102.4 | 98.4 / 96.6 / 103.4 | 100.0 / 98.1 / 105.1 |
| offset at mid code, mV | -0.0014 | -0.0134 | -0.0145 | -0.0105 | -0.0040 |

Every row that the corners meet is met at the crossings; the bandwidth at the hot crossings
with high passives (234.8 and 235.2 kHz) is the thinnest against the 240 kHz aimed at.

## Run time

Plain Newton iteration from zero fails on the channel, and a point reached by gmin or source
stepping does not continue to the next point of a sweep, so every bench takes its operating
points from a transient from rest (benches/op_transient.inc, doc/notes/operating-point.rst).
The second op-amp did not change that: one fresh operating point still needs gmin stepping
(3,749 Newton iterations at tt), and its transient start takes 1,635 iterations, about 14 s
at tt, against about 600 for the first op-amp. signoff notes the transient start of every
channel bench ("an operating point converged only by ngspice's transient fallback"), since
ngspice reports the transient operating point as a fallback.

The whole of `.ci/run`, on a fresh clone of commit bb33a0a with an empty HOME and 8 cores,
took 59.7 minutes (3,579 s) and 6.41 CPU-hours (22,734 s user and 340 s system);
`make test` took about 1.3 minutes when run alone, and the last 12 minutes, the planted
faults, shared the machine with the crossing runs below. That is over the 30-minute and 3-CPU-hour aims and
over the 4-hour bound that a 2-core machine with 120 minutes allows (about 3.2 hours on two cores); ci_runtime
stays in signoff/pending. The later run on a fresh clone of commit 3489428 (empty HOME, 8 cores), whose change
touched documents only, took 58.1 minutes (3,484 s) and 6.55 CPU-hours (23,323 s user and
265 s system) with the machine to itself, so the bounds are still missed. The measured
cost of each bench in the run of bb33a0a, summed over its runs
(wall time of each one-thread run, with eight runs side by side; the register's logic benches
and their fault write no run folder that this can be read from, and are left out):

| Bench | Runs | Time (min) | Share |
|---|---|---|---|
| trim_sweep | 75 | 171.0 | 44.1 % |
| trim | 72 | 99.3 | 25.6 % |
| cmrr | 24 | 24.5 | 6.3 % |
| fault miller_half | 3 | 18.4 | 4.7 % |
| stab | 3 | 15.0 | 3.9 % |
| fault dac_steering_shift | 3 | 9.7 | 2.5 % |
| offset | 24 | 9.5 | 2.4 % |
| bias_start | 3 | 9.3 | 2.4 % |
| chain | 3 | 7.6 | 2.0 % |
| model | 3 | 7.3 | 1.9 % |
| gain | 3 | 4.5 | 1.1 % |
| top | 3 | 4.2 | 1.1 % |
| headroom | 4 | 2.9 | 0.8 % |
| noise | 3 | 1.4 | 0.4 % |
| flow | 1 | 1.2 | 0.3 % |
| opamp_loaded | 3 | 1.2 | 0.3 % |
| bw | 1 | 0.4 | 0.1 % |
| power | 1 | 0.4 | 0.1 % |
| opamp_ol | 3 | 0.1 | 0.0 % |
| all benches | | 388 | |

The trim sweep and the trim bench are most of it, because each of their runs (75 and 72)
steps the whole channel through a transient: the staircase of 64 codes
at 4 µs a code (about 90 s a run at tt, trim_sweep_runtime in signoff/pending) and the
production trim's 17 settled points (about 80 s a run, trim_runtime). The cuts tried, a
shorter staircase, larger time steps, looser tolerances and a shorter trim settle, either
saved a few per cent or moved the figures, and are in doc/notes/trim-sweep-time.rst and
doc/notes/operating-point.rst. The earlier runs: 92ff5d6 (first op-amp, with the model, the
register and the top) took 33.0 minutes and 3.89 CPU-hours, c3eb3b7 29.8 minutes and 3.62.

## Set-up and use

The machine needs ngspice (with its d_cosim library for Icarus), xschem, Magic, netgen,
KLayout, Icarus Verilog, OpenVAF, Yosys, OpenROAD with OpenROAD-flow-scripts under
`FLOW_HOME` (default /opt/orfs/flow), the sky130A PDK under `PDK_ROOT` (default /opt/pdk),
Tcl with tcllib, and `signoff`, the project's sign-off command. `signoff` is a tool the
project needs and does not contain. Only its last line, `SIGNOFF PASS`, is a sign-off;
`SIGNOFF OPEN` means that every failing item is on the list in signoff/pending.

On a fresh machine two commands do the set-up and the work:

```
make channel   # netlists, the drawn core, then the whole channel at tt: gain and offset
make test      # the project's own tests (tcltest), one real trim run at tt among them
```

`make signoff` runs `signoff run` on every configuration in signoff/ and prints
signoff/pending. `.ci/run` installs what is missing, runs `make test` and then
`make signoff`. `make logic` runs the register's Icarus benches, `make flow` takes it
through the stock flow into build/flow, and `make cosim` compiles it for the macro top's
bench. Records outside CI are make targets: `make trim-record` (the production trim at tt,
ss and ff without mismatch), `make model-trim-record` (the production trim on the model over
1,200 drawn channels, copied to doc/model_trim_record.txt), `make schematic-record` (the
benches on the schematic core, the datasheet's schematic column), `make crossings` (short
benches at the crossings) and `make overdrive` (VGS − VT of each matched group). `make plots`
makes the datasheet's curves from fresh runs (matplotlib comes into a venv in build/), and
`make pictures` redraws the layout pictures in doc/.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (slab_bias, slab_opamp, slab_gain_net, slab_diff_net, slab_trim_dac); slab_opamp.sch is drawn by hand, and its sizes are repeated in opamp_sizes.tcl, which the layout script reads (LVS holds the two together); the other four are typed out by the Tcl scripts beside them (bias.tcl, networks.tcl, trim_dac.tcl, sharing schematic.tcl), so edit a script and run it, never those schematics |
| layout/ | Magic scripts of the drawn core (slab_opamp.tcl, slab_gain_net.tcl) and the picture script |
| spice/ | hand-written upper levels: slab_diffamp, slab_channel and the macro top slab_top |
| rtl/ | the trim register, slab_trim_reg.sv |
| tb/ | the register's Icarus benches and the co-simulation wrapper of the macro top |
| model/ | the Verilog-A model of the channel and its description |
| benches/ | ngspice decks, one for each bench, and their measurement includes |
| scripts/ | the production trim procedure and its bench, the model bench and the model's trim record, the register's logic and flow scripts (with scripts/flow/), the crossings runner and the plot script |
| signoff/ | slab.toml, the drawn cells' configurations, the locked limits and the pending list |
| tests/ | tcltest suites of the measurements, the trim, the model fit, the logic and flow reports and the top bench, with their cases and the planted faults |
| doc/ | datasheet, review table, crossings, the model trim record, plots and layout pictures, and in doc/notes a note on each design failure met so far |
