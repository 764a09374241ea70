# SLAB build: netlists from the xschem leaf cells, then sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := slab_bias slab_opamp slab_gain_net slab_diff_net slab_trim_dac
NETLISTS := $(CELLS:%=build/xschem/%.spice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LAYOUTS := build/layout/slab_opamp.gds build/layout/slab_gain_net.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists generated layout pictures crossings overdrive trim-record channel test check signoff clean
all: netlists generated layout

netlists: $(NETLISTS)

# the regular schematics typed out again by their scripts, for comparison with the
# committed ones
generated:
	@mkdir -p build/gen
	tclsh xschem/networks.tcl build/gen
	tclsh xschem/trim_dac.tcl build/gen
	tclsh xschem/bias.tcl build/gen/slab_bias.sch
	tclsh xschem/opamp.tcl build/gen/slab_opamp.sch

# xschem comments out the top cell's .subckt lines, which are restored here so that
# the netlist can be included as it is
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem/raw $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o build/xschem/raw -N $*.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/xschem/raw/$*.spice > $@

# the drawn core, from the Magic scripts; the opamp script takes its sizes from the
# schematic's own size table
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

# Trim at each corner without mismatch, a record for the datasheet; CI runs the same bench
# over every sample in signoff/slab.toml
trim-record: netlists layout
	for corner in tt ss ff; do \
	  signoff sim signoff/slab.toml trim --corner $$corner --samples 0 --out build/trim_record/$$corner > build/trim_record_$$corner.log 2>&1 & \
	done; wait; grep -h "^trim " build/trim_record_*.log

test: netlists layout
	tclsh tests/all.tcl

# every configuration, whole; the open items are printed after the verdicts
signoff: netlists generated layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf build
