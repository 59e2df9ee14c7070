PDK_ROOT ?= /opt/pdk
export PDK_ROOT

SEQUENCER := build/sequencer

.DELETE_ON_ERROR:
.PHONY: all sequencer netlists test clean

all: sequencer netlists

# SEQUENCER NETLIST
sequencer: $(SEQUENCER)/sequencer.spice

$(SEQUENCER):
	mkdir -p $@

$(SEQUENCER)/sequencer.v: rtl/sequencer.sv flow/sequencer_synth.tcl | $(SEQUENCER)
	TMPDIR=/tmp OUT=$(SEQUENCER) yosys -q -l $(SEQUENCER)/yosys.log -c flow/sequencer_synth.tcl

$(SEQUENCER)/sequencer.cdl: $(SEQUENCER)/sequencer.v flow/sequencer_cdl.tcl
	OUT=$(SEQUENCER) openroad -exit -no_init -no_splash -threads 1 \
	  -log $(SEQUENCER)/openroad.log flow/sequencer_cdl.tcl > /dev/null

$(SEQUENCER)/sequencer.spice: $(SEQUENCER)/sequencer.cdl flow/cdl_to_spice.py Makefile
	python3 flow/cdl_to_spice.py $< $@ --cell sequencer \
	  --masters $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl \
	  --ports vdd_seq vss chop enable bias_en rst ready --supply VDD=vdd_seq --supply VSS=vss \
	  --source rtl/sequencer.sv --command "make sequencer"

# GENERATED NETLISTS
netlists: spice/cin_array.sp

spice/cin_array.sp: spice/gen_cin_array.py
	python3 spice/gen_cin_array.py $@

# TESTS
test:
	python3 -m pytest -q tests

clean:
	rm -rf build

# RUNS OUTSIDE CI
# The main bench (the whole macro with a 1 kHz tone) at typical, built from a fresh clone.
.PHONY: function crossings settle-mismatch ripple-corners
function: all
	signoff sim signoff/sibchopamp.toml function --corner typ_1p20V_27C --out build/signoff/function

# Each block's shortest bench at corners that cross the locked ones.
crossings: all
	signoff sim signoff/extra/crossings.toml bias_start clkgen low_corner loops restart powerup gain \
	  -j $(or $(JOBS),4) --out build/signoff/crossings

# The channel settling bench in 10 mismatch samples at typical.
settle-mismatch: all
	signoff sim signoff/extra/settle_mismatch.toml settle -j $(or $(JOBS),4) \
	  --out build/signoff/settle_mismatch

# The ripple bench in 30 mismatch samples at each locked corner.
ripple-corners: all
	signoff sim signoff/extra/ripple_corners.toml ripple -j $(or $(JOBS),4) \
	  --out build/signoff/ripple_corners
