# snowfield-dac build and checks

PYTHON ?= python3
BUILD := build
RTL := rtl/dwa_encoder.sv rtl/dwa_encoder_cosim.sv
STIMULI := $(addprefix $(BUILD)/stimulus/,codes.sp stream.sp settle.sp power.sp startup.sp testmode.sp)
STREAM := tests/cases/stream_1khz_m3dbfs.txt

.PHONY: all cosim stimuli stream stream-plot test signoff clean

all: cosim stimuli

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

$(STIMULI) &: snowfield/stimulus.py snowfield/modulator.py $(STREAM)
	$(PYTHON) -m snowfield.stimulus $(BUILD)/stimulus

# regenerate the committed modulator record
stream:
	$(PYTHON) -m snowfield.stream $(STREAM)

# convert the modulator record at typical and plot it against the ideal response
stream-plot: all
	signoff sim signoff/snowfield_dac.toml stream --corner tt
	$(PYTHON) -m snowfield.plot stream $(BUILD)/signoff/snowfield_dac.sim.stream/spec/stream/tt doc/stream_tt.png

test: all
	$(PYTHON) -m pytest -v tests

signoff: all
	signoff run signoff/snowfield_dac.toml

clean:
	rm -rf $(BUILD)
