PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
SIGNOFF    ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VVP     := build/rtl/backend_cosim.vvp
WAKE_VVP := build/rtl/backend_cosim_wake.vvp

GDS     := build/layout/folder_bank.gds
MAGIC   := build/extracted/folder_bank.spice
MERGED  := build/extracted/folder_bank_merged.spice

.PHONY: all typical layout layout-rules merged test unit rtl-test py-test signoff-run results plots crossed records power-down-blocks clean

# TYPICAL CONVERSION
all: typical

# The ramp bench also runs the model on the same ramp (model_agreement). A missed row
# makes sim exit non-zero, and the table says which; make test is the gate.
typical: $(VVP) $(GDS)
	-$(SIGNOFF) sim signoff/fold_adc.toml ramp sine --corner tt --samples 0 -j 2 --out build/signoff/typical
	@cat build/signoff/typical/spec/table.md

# BACK END
# The conversion benches start awake, as their operating point has EN high; the wake-up
# and power-down benches take the back end as it leaves EN low.
$(VVP): rtl/clock_gate.sv rtl/backend.sv rtl/backend_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -DAWAKE -o $@ $^

$(WAKE_VVP): rtl/clock_gate.sv rtl/backend.sv rtl/backend_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/rtl/backend_tb.vvp: rtl/clock_gate.sv rtl/backend.sv tests/rtl/backend_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

rtl-test: build/rtl/backend_tb.vvp
	vvp -n $< | tee build/rtl/backend_tb.log
	@grep -Eq '^backend: [0-9]+ passed, 0 failed$$' build/rtl/backend_tb.log

# FOLDER BANK LAYOUT
layout: $(GDS)

$(GDS): layout/folder_bank.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/folder_bank.py $@

# nsd.5a and psd.5a, which the kit's DRC decks do not check (tools/implant_check.py).
layout-rules: $(GDS)
	$(PYTHON_EXE) tools/implant_check.py $(GDS)

# Magic's extraction with the fingers merged back into multi-finger instances, 280
# transistors to 60. The converter's benches still take Magic's own, because fixed-seed
# mismatch samples are drawn again and hold_gain_error moves with the time steps.
merged: $(MERGED)

$(MAGIC): $(GDS) spice/folder_bank.spice signoff/folder_bank.toml
	$(SIGNOFF) extract signoff/folder_bank.toml folder_bank

$(MERGED): $(MAGIC) tools/merge_fingers.py
	$(PYTHON) tools/merge_fingers.py $< $@

# MEASUREMENT SCRIPTS
py-test:
	$(PYTHON) -m pytest -q tests

unit: rtl-test py-test layout-rules

# SIGN-OFF
# Every configuration is run whole, and the first failure is kept for the exit code.
signoff-run: $(VVP) $(WAKE_VVP) $(GDS)
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: unit signoff-run

results:
	$(PYTHON) tools/results_table.py build/signoff/fold_adc/spec/values.csv README.md

RUN := build/signoff/fold_adc/spec
plots:
	$(PYTHON) tools/plots.py $(RUN)/ramp/tt/codes.txt $(RUN)/sine/tt/codes.txt \
	  $(RUN)/offset/tt_sample_1/fine_signals.txt $(RUN)/bandwidth/ss_hot/transitions.txt \
	  $(RUN)/bandwidth/ss_cold/transitions.txt doc/plots

# CROSSED CORNERS
# Each block's shortest bench once at the corners of benches/crossed/corners.toml, outside CI.
CROSSED := ss_cold_fast_supply,ff_hot_slow_supply,ff_cold,ss_rc_low,ff_rc_high
crossed: $(VVP) $(GDS)
	@mkdir -p build/crossed
	-$(SIGNOFF) sim benches/crossed/fold_adc.toml track_hold clock_gen comparator ladder preamp \
	  bandwidth step --corner $(CROSSED) --samples 0 -j 8 --out build/crossed/fold_adc \
	  | tee build/crossed/fold_adc.log
	-$(SIGNOFF) sim benches/crossed/folder_bank.toml folder_bank --corner $(CROSSED) -j 5 \
	  --out build/crossed/folder_bank | tee build/crossed/folder_bank.log

# MODEL RECORDS
# Linearity and SNDR against input frequency from the model at tt and the slow corners,
# outside CI; the page and plots are committed with this command.
records: $(VVP) $(GDS)
	$(SIGNOFF) sim benches/records/fold_adc.toml records --corner tt,ss_hot,ss_cold -j 3 \
	  --out build/records
	$(PYTHON) tools/model_records.py build/records/spec/records doc/model-records.md doc/plots

# POWER-DOWN BLOCKS
# The bias wake-up on the static chain and the comparator and clock generator off currents
# at the four corners, outside CI.
power-down-blocks: $(GDS)
	$(SIGNOFF) sim benches/blocks/fold_adc.toml bias_wake comparator_off \
	  --corner tt,ss_hot,ss_cold,ff_hot --samples 0 -j 4 --out build/power-down-blocks

clean:
	rm -rf build
