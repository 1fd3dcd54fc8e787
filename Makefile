# snowfield-dac build and checks

PYTHON ?= python3
BUILD := build
RTL := rtl/dwa_encoder.sv rtl/dwa_encoder_cosim.sv
STIMULI := $(addprefix $(BUILD)/stimulus/,codes.sp stream.sp settle.sp power.sp startup.sp testmode.sp)
STREAM := tests/cases/stream_1khz_m3dbfs.txt
PIP := $(PYTHON) -m pip install --quiet --disable-pip-version-check

# crossing runs, outside CI
CROSSING_CONFIG := crossings/snowfield_dac.toml
CROSSINGS := fast_low_supply slow_high_supply slow_low_passives fast_high_passives
CROSSING_BENCHES := opamp clocks switches startup settle
CROSSING_JOBS ?= 2

.PHONY: all packages cosim stimuli stream stream-plot test signoff crossings clean

all: cosim stimuli

# install what the scripts and tests import
packages:
	$(PIP) numpy pytest

# build the encoder for d_cosim; vlnggen names its library after a .v source
# and finds none among .sv files, so it writes .so and the rule renames it
cosim: $(BUILD)/cosim/dwa_encoder.so

$(BUILD)/cosim/dwa_encoder.so: $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module dwa_encoder_cosim -Wall $(abspath $(RTL)) > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	mv $(BUILD)/cosim/.so $@
	@echo "cosim: built $@"

# write the bench stimuli
stimuli: $(STIMULI)

$(STIMULI) &: snowfield/stimulus.py snowfield/modulator.py $(STREAM) | packages
	$(PYTHON) -m snowfield.stimulus $(BUILD)/stimulus

# regenerate the committed modulator record
stream:
	$(PYTHON) -m snowfield.stream $(STREAM)

# convert the modulator record at typical and plot it against the ideal response
stream-plot: all
	signoff sim signoff/snowfield_dac.toml stream --corner tt
	$(PYTHON) -m snowfield.plot stream $(BUILD)/signoff/snowfield_dac.sim.stream/spec/stream/tt doc/stream_tt.png

test: all packages
	$(PYTHON) -m pytest -v tests

signoff: all
	signoff run signoff/snowfield_dac.toml

# Run the short benches at each crossing, one crossing a run, so that every
# verdict that signoff prints belongs to one crossing. Missed rows fail the
# target only after the page is written.
crossings: private SHELL := bash
crossings: private .SHELLFLAGS := -o pipefail -c
crossings: all packages
	rm -rf $(BUILD)/crossings && mkdir -p $(BUILD)/crossings
	{ git rev-parse HEAD && git status --porcelain; } > $(BUILD)/crossings/source.txt
	started=$$(date +%s); status=0; \
	for crossing in $(CROSSINGS); do \
		echo "crossings: $$crossing"; \
		signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $$crossing -j $(CROSSING_JOBS) \
			--out $(BUILD)/crossings/$$crossing 2>&1 | tee $(BUILD)/crossings/$$crossing.log || status=1; \
	done; \
	elapsed=$$(( $$(date +%s) - started )); \
	echo "crossings: $$elapsed s of wall time"; \
	$(PYTHON) -m snowfield.crossings $(BUILD)/crossings doc/crossings.md \
		--crossings "$(CROSSINGS)" --benches "$(CROSSING_BENCHES)" \
		--config $(CROSSING_CONFIG) --limits signoff/snowfield_dac.limits.toml \
		--jobs $(CROSSING_JOBS) --wall-seconds $$elapsed || exit 1; \
	exit $$status

clean:
	rm -rf $(BUILD)
