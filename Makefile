# SLAB build: netlists from the xschem leaf cells, then sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := slab_bias slab_opamp slab_gain_net slab_diff_net slab_trim_dac
NETLISTS := $(CELLS:%=build/xschem/%.spice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LAYOUTS := build/layout/slab_opamp.gds build/layout/slab_gain_net.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists generated layout pictures plots crossings overdrive tolerance-record trim-record schematic-record model-trim-record logic flow cosim channel test check signoff clean
all: netlists generated layout cosim

netlists: $(NETLISTS)

# the regular schematics typed out again by their scripts, for comparison with the
# committed ones
generated:
	@mkdir -p build/gen
	tclsh xschem/networks.tcl build/gen
	tclsh xschem/trim_dac.tcl build/gen
	tclsh xschem/bias.tcl build/gen/slab_bias.sch

# xschem comments out the top cell's .subckt lines, which are restored here so that
# the netlist can be included as it is
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem/raw $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o build/xschem/raw -N $*.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/xschem/raw/$*.spice > $@

# slab_trim_reg for the macro top bench, which co-simulates it through d_cosim;
# the wrapper comes first so that its timescale also applies to the register
COSIM := build/top/slab_top_cosim.vvp
cosim: $(COSIM)

$(COSIM): tb/slab_top_cosim.sv rtl/slab_trim_reg.sv
	@mkdir -p build/top
	iverilog -g2012 -s slab_top_cosim -o $@ tb/slab_top_cosim.sv rtl/slab_trim_reg.sv

# the drawn core, from the Magic scripts; the opamp script takes its sizes from
# xschem/opamp_sizes.tcl, and LVS holds the hand-drawn schematic to the same values
layout: $(LAYOUTS)

build/layout/slab_opamp.gds: layout/slab_opamp.tcl xschem/opamp_sizes.tcl
	@mkdir -p build
	$(MAGIC) layout/slab_opamp.tcl > build/layout_slab_opamp.log 2>&1 || { cat build/layout_slab_opamp.log; exit 1; }

build/layout/slab_gain_net.gds: layout/slab_gain_net.tcl build/xschem/slab_gain_net.spice
	@mkdir -p build
	$(MAGIC) layout/slab_gain_net.tcl > build/layout_slab_gain_net.log 2>&1 || { cat build/layout_slab_gain_net.log; exit 1; }

# layout pictures for the documents (committed)
pictures: layout
	klayout -zz -r layout/snapshot.py

# curves for the datasheet (committed): offset against code from the transistors and the
# model, the closed-loop response, and the trimmed offset of the 24 samples at tt against
# temperature; matplotlib comes into a venv of its own
plots: netlists layout
	signoff sim signoff/slab.toml model bw --corner tt,ss,ff --samples 0 -j 4 --out build/plots/curves
	signoff sim signoff/slab.toml trim --corner tt -j 4 --out build/plots/trim_tt
	test -x build/venv/bin/python || { python3 -m venv build/venv && build/venv/bin/pip install matplotlib; }
	build/venv/bin/python scripts/plots.py build/plots doc

# main job: the whole channel at tt, gain from the clocked chain and offset at mid code
channel: netlists layout
	signoff sim signoff/slab.toml chain --corner tt --out build/channel/chain
	signoff sim signoff/slab.toml offset --corner tt --samples 0 --out build/channel/offset

# short benches at the crossings of the specification's ranges; not part of CI
crossings: netlists layout
	tclsh scripts/crossings.tcl 5

# VGS - VT of each matched group at tt and ss, a record for the datasheet; not part of CI.
# The deck names schematic devices, so it runs on a copy of the configuration with --schematic
overdrive: netlists
	@mkdir -p build/overdrive
	{ cat signoff/slab.toml; printf '\n[[bench]]\nname = "overdrive"\ndeck = "benches/overdrive.sp"\n'; } > build/overdrive/slab.toml
	signoff sim build/overdrive/slab.toml overdrive --corner tt --schematic --out build/overdrive/tt
	signoff sim build/overdrive/slab.toml overdrive --corner ss --schematic --out build/overdrive/ss

# The channel's offset at mid code and OUT at +FS at ff without mismatch, at five values of
# reltol, each against 1e-7 (doc/notes/solver-tolerance.rst); not part of CI. Copies of the
# deck under build/tolerance take each value for its RELTOL, and a copy of the configuration
# runs them
TOLERANCES := 1e-3 1e-4 1e-5 1e-6 1e-7
tolerance-record: netlists layout
	@mkdir -p build/tolerance
	cp signoff/slab.toml build/tolerance/slab.toml
	for tol in $(TOLERANCES); do \
	  sed -e "s/RELTOL/$$tol/" -e 's#^\.include #.include ../../benches/#' benches/tolerance.sp \
	    > build/tolerance/tolerance_$$tol.sp; \
	  printf '\n[[bench]]\nname = "tolerance_%s"\ndeck = "build/tolerance/tolerance_%s.sp"\n' $$tol $$tol >> build/tolerance/slab.toml; \
	done
	for tol in $(TOLERANCES); do \
	  signoff sim build/tolerance/slab.toml tolerance_$$tol --corner ff --samples 0 --out build/tolerance/$$tol \
	    > build/tolerance/$$tol.log 2>&1 & \
	done; wait; grep -h "^tolerance" build/tolerance/*.log

# Production trim on the Verilog-A model over 1,200 drawn channels, a record for the
# datasheet; not part of CI. It simulates only the compiled model, with ideal sources on the bits
model-trim-record:
	tclsh scripts/model_trim_record.tcl build/model_trim_record
	cp build/model_trim_record/model_trim_record.txt doc/model_trim_record.txt

# the trim register's Icarus benches
logic:
	tclsh scripts/logic.tcl logic
	tclsh scripts/logic.tcl logic_reset

# the trim register through the stock flow, in build/flow
flow:
	tclsh scripts/flow.tcl

# Trim at each corner without mismatch, a record for the datasheet; CI runs the same bench
# over every sample in signoff/slab.toml
trim-record: netlists layout
	for corner in tt ss ff; do \
	  signoff sim signoff/slab.toml trim --corner $$corner --samples 0 --out build/trim_record/$$corner > build/trim_record_$$corner.log 2>&1 & \
	done; wait; grep -h "^trim " build/trim_record_*.log

# The channel's benches on the schematic core, without mismatch, at the corners of their rows:
# the schematic column of the datasheet; not part of CI
SCHEMATIC_RUNS := gain:tt gain:ss gain:ff trim_sweep:tt trim_sweep:ss trim_sweep:ff \
  stab:tt stab:ss stab:ff noise:tt noise:ss noise:ff bias_start:tt bias_start:ss bias_start:ff \
  chain:tt chain:ss chain:ff bw:ss power:tt offset:tt cmrr:tt headroom:tt headroom:ss headroom:ff
schematic-record: netlists
	@mkdir -p build/schematic_record
	printf '%s\n' $(SCHEMATIC_RUNS) | tr ':' ' ' | xargs -P 2 -n 2 sh -c \
	  'signoff sim signoff/slab.toml $$0 --corner $$1 --samples 0 --schematic --out build/schematic_record/$$0_$$1 > build/schematic_record/$$0_$$1.log 2>&1'
	grep -h "^[a-z_]* [a-z]*:" build/schematic_record/*.log

test: netlists layout
	tclsh tests/all.tcl

# every configuration, whole; the open items are printed after the verdicts
signoff: netlists generated layout cosim
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build
