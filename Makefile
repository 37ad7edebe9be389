PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VVP     := build/rtl/backend_cosim.vvp

.PHONY: all typical test unit rtl-test py-test signoff-run results plots clean

# TYPICAL CONVERSION
all: typical

# The ramp bench also feeds model_agreement, whose model is not built yet, so sim exits
# non-zero; the table says which rows are met. make test is the gate.
typical: $(VVP)
	-$(SIGNOFF) sim signoff/fold_adc.toml ramp sine --corner tt -j 2 --out build/signoff/typical
	@cat build/signoff/typical/spec/table.md

# BACK END
$(VVP): rtl/backend.sv rtl/backend_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/rtl/backend_tb.vvp: rtl/backend.sv tests/rtl/backend_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

rtl-test: build/rtl/backend_tb.vvp
	vvp -n $< | tee build/rtl/backend_tb.log
	@grep -Eq '^backend: [0-9]+ passed, 0 failed$$' build/rtl/backend_tb.log

# MEASUREMENT SCRIPTS
py-test:
	$(PYTHON) -m pytest -q tests

unit: rtl-test py-test

# SIGN-OFF
# Every configuration is run whole, and the first failure is kept for the exit code.
signoff-run: $(VVP)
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
	  $(RUN)/offset/tt_sample_1/crossings.txt doc/plots

clean:
	rm -rf build
