# snowfield-dac build and checks

PYTHON ?= python3
BUILD := build
RTL := rtl/dwa_encoder.sv rtl/dwa_encoder_cosim.sv
MODEL := $(BUILD)/model/snowfield_model
MODEL_SOURCES := model/snowfield_model.sv rtl/dwa_encoder.sv
STIMULI := $(addprefix $(BUILD)/stimulus/,codes.sp stream.sp settle.sp power.sp startup.sp testmode.sp array.sp)
STREAM := tests/cases/stream_1khz_m3dbfs.txt
PACKAGES := $(BUILD)/python-packages.stamp
SIM := $(BUILD)/signoff/snowfield_dac.sim

# a stream run folder and where its plot goes, for plot-stream
STREAM_RUN ?= $(SIM).stream/spec/stream/tt
STREAM_PNG ?= doc/stream_tt.png

# a whole sign-off run and where the datasheet's curves go, for datasheet-plots
DATASHEET_RUN ?= $(BUILD)/signoff/snowfield_dac
DATASHEET_PLOTS ?= doc

# crossing runs, outside CI
CROSSING_CONFIG := crossings/snowfield_dac.toml
CROSSINGS := fast_low_supply slow_high_supply slow_low_passives fast_high_passives
CROSSING_BENCHES := opamp noise clocks switches startup settle
CROSSING_JOBS ?= 2

# the drawn array, and the Python that has KLayout for its picture
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all cosim stimuli layout model model-lint layout-plot stream stream-plot plot-stream noise-plot datasheet-plots encoder-bench encoder-reset encoder-flow test signoff crossings clean

all: cosim stimuli layout model

# install what the Python steps import, the bench scripts that signoff runs among them
$(PACKAGES): requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# build the encoder for d_cosim; vlnggen names its library after a .v source
# and finds none among .sv files, so it writes .so and the rule renames it
cosim: $(BUILD)/cosim/dwa_encoder.so

$(BUILD)/cosim/dwa_encoder.so: $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module dwa_encoder_cosim -Wall $(abspath $(RTL)) > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	mv $(BUILD)/cosim/.so $@
	@echo "cosim: built $@"

# build the real-number model, after a clean -Wall lint of it and the encoder
model: $(MODEL)

model-lint:
	verilator --lint-only -Wall --timing --top-module snowfield_model $(MODEL_SOURCES)

$(MODEL): $(MODEL_SOURCES)
	$(MAKE) --no-print-directory model-lint
	rm -rf $(BUILD)/model && mkdir -p $(BUILD)/model
	verilator --binary -j 2 --top-module snowfield_model --Mdir $(BUILD)/model/obj -o $(abspath $@) \
		$(MODEL_SOURCES) > $(BUILD)/model/verilator.log 2>&1 || { tail -20 $(BUILD)/model/verilator.log; exit 1; }
	@echo "model: built $@"

# draw the array and the op-amp; Magic writes each GDS and LEF abstract, never committed
DRAWN := cap_array opamp
layout: $(foreach cell,$(DRAWN),$(BUILD)/gds/$(cell).gds $(BUILD)/lef/$(cell).lef)

$(BUILD)/gds/opamp.gds $(BUILD)/lef/opamp.lef: layout/opamp_core.tcl layout/opamp_cmfb.tcl

$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: layout/%.tcl layout/draw.tcl layout/lef.tcl
	mkdir -p $(BUILD)/gds $(BUILD)/lef && rm -f $(BUILD)/gds/$*.gds $(BUILD)/lef/$*.lef
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl > $(BUILD)/gds/$*.log 2>&1 \
		|| { tail -20 $(BUILD)/gds/$*.log; exit 1; }
	for file in $(BUILD)/gds/$*.gds $(BUILD)/lef/$*.lef; do \
		test -s $$file || { tail -20 $(BUILD)/gds/$*.log; echo "layout: Magic wrote no $$file"; exit 1; }; \
	done
	@echo "layout: built $(BUILD)/gds/$*.gds and $(BUILD)/lef/$*.lef"

# pictures of the drawn cells for the documentation
layout-plot: layout
	for cell in $(DRAWN); do \
		PYTHONPATH=. $(PYTHON_EXE) -m snowfield.layout_picture $(BUILD)/gds/$$cell.gds doc/$$cell.png || exit 1; \
	done

# write the bench stimuli
stimuli: $(STIMULI)

$(STIMULI) &: snowfield/stimulus.py snowfield/modulator.py $(STREAM) $(PACKAGES)
	$(PYTHON) -m snowfield.stimulus $(BUILD)/stimulus

# regenerate the committed modulator records
stream: $(PACKAGES)
	$(PYTHON) -m snowfield.stream tests/cases

# convert the modulator record at typical and plot it against the ideal response
stream-plot: all
	signoff sim signoff/snowfield_dac.toml stream --corner tt
	$(MAKE) plot-stream

plot-stream: $(PACKAGES)
	$(PYTHON) -m snowfield.plot stream $(STREAM_RUN) $(STREAM_PNG)

# op-amp noise at typical against the first cut's spectrum
noise-plot: $(PACKAGES)
	signoff sim signoff/snowfield_dac.toml noise --corner tt
	$(PYTHON) -m snowfield.plot noise $(SIM).noise/spec/noise/tt doc/noise.png --before doc/noise_first_cut_tt.txt

# the datasheet's curves at typical from the folders of a whole sign-off run
datasheet-plots: $(PACKAGES)
	mkdir -p $(DATASHEET_PLOTS)
	$(PYTHON) -m snowfield.plot datasheet $(DATASHEET_RUN) $(DATASHEET_PLOTS)

# the encoder's self-checking bench and reset test on the RTL, each in its own run folder
encoder-bench: $(PACKAGES)
	$(PYTHON) -m snowfield.encoder bench --out $(BUILD)/encoder/bench

encoder-reset: $(PACKAGES)
	$(PYTHON) -m snowfield.encoder reset --out $(BUILD)/encoder/reset

test: all
	$(PYTHON) -m pytest -v tests

signoff: all
	signoff run signoff/snowfield_dac.toml

# Run the short benches at each crossing, one crossing a run, so that every
# verdict that signoff prints belongs to one crossing. Missed rows fail the
# target only after the page is written. The mismatch rows are left out with
# --samples 0, because they belong to their own corner.
crossings: private SHELL := bash
crossings: private .SHELLFLAGS := -o pipefail -c
crossings: all
	rm -rf $(BUILD)/crossings && mkdir -p $(BUILD)/crossings
	{ git rev-parse HEAD && git status --porcelain; } > $(BUILD)/crossings/source.txt
	started=$$(date +%s); status=0; \
	for crossing in $(CROSSINGS); do \
		echo "crossings: $$crossing"; \
		signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $$crossing --samples 0 -j $(CROSSING_JOBS) \
			--out $(BUILD)/crossings/$$crossing 2>&1 | tee $(BUILD)/crossings/$$crossing.log || status=1; \
	done; \
	elapsed=$$(( $$(date +%s) - started )); \
	echo "crossings: $$elapsed s of wall time"; \
	$(PYTHON) -m snowfield.crossings $(BUILD)/crossings doc/crossings.md \
		--crossings "$(CROSSINGS)" --benches "$(CROSSING_BENCHES)" \
		--config $(CROSSING_CONFIG) --limits signoff/snowfield_dac.limits.toml \
		--jobs $(CROSSING_JOBS) --wall-seconds $$elapsed || exit 1; \
	exit $$status

# the encoder through the kit's stock OpenROAD flow in its own run folder; signoff runs the same script as encoder_flow
encoder-flow: $(PACKAGES)
	$(PYTHON) -m snowfield.flow --out $(BUILD)/flow

clean:
	rm -rf $(BUILD)
