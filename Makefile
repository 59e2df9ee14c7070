PDK_ROOT ?= /opt/pdk
export PDK_ROOT

SEQUENCER := build/sequencer
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.DELETE_ON_ERROR:
.PHONY: all sequencer netlists layout picture test clean

all: sequencer netlists layout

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

# LAYOUT
layout: build/gds/chopota.gds

build/gds/chopota.gds: layout/chopota.py
	mkdir -p $(@D)
	$(KLAYOUT) -r layout/chopota.py -rd out=$@

# the committed picture in doc/, made again with this target after a layout change
picture: build/gds/chopota.gds
	$(KLAYOUT) -r layout/picture.py -rd gds=$< -rd png=doc/chopota_layout.png

# TESTS
test:
	python3 -m pytest -q tests

clean:
	rm -rf build

# RUNS OUTSIDE CI
# The main bench (the whole macro with a 1 kHz tone) at typical, built from a fresh clone.
.PHONY: function crossings settle-mismatch ripple-corners logic flow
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

# The sequencer's bench and reset test in Icarus, with the channel model.
logic: sequencer
	python3 tests/logic/run_logic.py --out build/logic

# The sequencer through the kit's ORFS flow, timed at its slow and fast Liberty.
flow:
	python3 flow/run_flow.py --out build/flow

# The channel model's records, each from the model bench's parameters at its corner. Every
# target runs the model bench again, about 2 CPU minutes a corner, so that the parameters
# are those of the present netlists.
.PHONY: model-frequency model-distortion settled-offset
MODEL_CORNER ?= typ_1p20V_27C
model_run = signoff sim signoff/sibchopamp.toml model --corner $(1) --out build/signoff/model_$(1)

model-frequency: all
	$(call model_run,$(MODEL_CORNER))
	python3 benches/model_records.py frequency --corner $(MODEL_CORNER) \
	  --run build/signoff/model_$(MODEL_CORNER) --out build/model/frequency_$(MODEL_CORNER).csv

model-distortion: all
	$(call model_run,$(MODEL_CORNER))
	python3 benches/model_records.py distortion --corner $(MODEL_CORNER) \
	  --run build/signoff/model_$(MODEL_CORNER) --out build/model/distortion_$(MODEL_CORNER).csv

# The summing nodes' imbalance in 10 mismatch samples at typical (signoff runs mismatch at the
# typical corner only), and the model bench's own imbalance at the cold slow corner, where the
# pseudo-resistors are largest; then the model for seconds on each.
settled-offset: all
	$(call model_run,typ_1p20V_27C)
	$(call model_run,slow_1p08V_0C)
	signoff sim signoff/extra/settled_offset.toml imbalance --samples 10 -j $(or $(JOBS),2) \
	  --out build/signoff/settled_offset
	python3 benches/model_records.py settled --corner typ_1p20V_27C \
	  --run build/signoff/model_typ_1p20V_27C --samples build/signoff/settled_offset \
	  --out build/model/settled_typ_1p20V_27C.csv
	python3 benches/model_records.py settled --corner slow_1p08V_0C \
	  --run build/signoff/model_slow_1p08V_0C --out build/model/settled_slow_1p08V_0C.csv
