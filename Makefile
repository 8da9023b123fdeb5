# screenfilter build

VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
WHOLE_BAND := $(BUILD)/taps/lowpass_6mhz_wholeband.txt
TAP_TABLES := $(BUILD)/taps/lowpass_6mhz.hex $(BUILD)/taps/bandpass_31mhz.hex $(WHOLE_BAND)
BIN_NUMBERS := 01 02 03 04 05 06 07 08 09 10 11 12 13 14
TAP_TABLES += $(foreach number,$(BIN_NUMBERS),$(BUILD)/taps/bins/bin_k$(number).hex)
STIMULI := $(BUILD)/stim/function.txt $(BUILD)/stim/stopband.txt $(BUILD)/stim/image.txt
COSIM := $(BUILD)/cosim/sequencer.vvp
RTL := rtl/sf_clock_gate.sv rtl/sf_sequencer.sv
KERNEL := tools/kernel.csv
DAC_CAPS := $(BUILD)/layout/sf_dac_caps.txt
KERNEL_SOURCES := $(BUILD)/kernel/kernel_sources.spice
KERNEL_CORNERS := tt,slow_cold,fast_hot
CORNER ?= tt
WEIGHT_TAPS ?= 32
WEIGHTS_OUT ?= doc/kernel_weights_$(CORNER).csv
LAYOUT := $(BUILD)/layout/sf_dac.gds
EXTRACTED := $(BUILD)/layout/sf_dac_extracted.spice
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: all test function signoff plots clean

all: $(TAP_TABLES) $(STIMULI) $(COSIM) $(LAYOUT) $(EXTRACTED)

.PHONY: layout layout-png

layout: $(LAYOUT) $(EXTRACTED)

$(LAYOUT): layout/sf_dac.tcl layout/extblock.py tools/gradient.py
	mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/sf_dac_magic.gds $(BUILD)/layout/sf_dac_lines.txt $(BUILD)/layout/sf_dac_columns.txt
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sf_dac.tcl </dev/null >$(BUILD)/layout.log 2>&1 || (cat $(BUILD)/layout.log; false)
	grep '^sf_dac:' $(BUILD)/layout.log
	$(KLAYOUT_PYTHON) tools/gradient.py $(BUILD)/layout/sf_dac_columns.txt
	$(KLAYOUT_PYTHON) layout/extblock.py $(BUILD)/layout/sf_dac_magic.gds $@

$(EXTRACTED): $(LAYOUT) cells/sf_dac.spice signoff/sf_dac.toml tools/fingers.py tools/gatelines.py $(PYTHON)
	signoff extract -D extracted= signoff/sf_dac.toml sf_dac
	$(PYTHON) tools/fingers.py $(BUILD)/extracted/sf_dac.spice $@ --caps $(BUILD)/layout/sf_dac_caps.txt \
		--lines $(BUILD)/layout/sf_dac_lines.txt

layout-png: $(LAYOUT) layout/png.py
	$(KLAYOUT_PYTHON) layout/png.py $(LAYOUT) doc/img/sf_dac_layout.png

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

$(TAP_TABLES) &: tools/taps.py $(KERNEL) $(EXTRACTED) $(PYTHON)
	$(PYTHON) tools/taps.py --bins --out $(BUILD)/taps --kernel $(KERNEL) $(if $(wildcard $(DAC_CAPS)),--caps $(DAC_CAPS))

$(BUILD)/stim/%.txt: tools/frames.py $(PYTHON)
	$(PYTHON) tools/frames.py stimulus $* $@

# The stop-band bench adds a tone at the 6 MHz table's whole-band worst frequency
$(BUILD)/stim/stopband.txt: $(WHOLE_BAND)

$(COSIM): $(RTL) benches/cosim/sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

all: $(KERNEL_SOURCES)

$(KERNEL_SOURCES): tools/kernel.py $(PYTHON)
	$(PYTHON) tools/kernel.py sources $@

# Copy sf_cmgen with its decoupling channels in series segments for the segmented kick bench
SEGMENTED_CMGEN := $(BUILD)/cmgen/sf_cmgen_segmented.spice
all: $(SEGMENTED_CMGEN)

$(SEGMENTED_CMGEN): tools/channels.py cells/sf_cmgen.spice $(PYTHON)
	$(PYTHON) tools/channels.py cells/sf_cmgen.spice $@ --segments 3 --name sf_cmgen_segmented

# Fit the slot kernel at every corner; a run whose post script fails still leaves its wave for the fit
.PHONY: kernel kernel-weights
kernel: $(KERNEL_SOURCES) $(EXTRACTED) $(PYTHON)
	signoff sim signoff/screenfilter.toml kernel --corner $(KERNEL_CORNERS) -j 3 --out $(BUILD)/signoff/kernel || echo "kernel: a run reported a failure, fitting what the runs left"
	$(PYTHON) tools/kernel.py fit --out $(KERNEL) $(if $(wildcard $(DAC_CAPS)),--caps $(DAC_CAPS)) \
		--tt $(BUILD)/signoff/kernel/spec/kernel/tt \
		--slow-cold $(BUILD)/signoff/kernel/spec/kernel/slow_cold \
		--fast-hot $(BUILD)/signoff/kernel/spec/kernel/fast_hot

# Measure the frame weight of each tap of the 6 MHz table at one corner (outside CI, tens of CPU minutes)
kernel-weights: all
	$(PYTHON) tools/kernel.py weight-sources $(BUILD)/kernel/weights_sources.spice \
		--table $(BUILD)/taps/lowpass_6mhz.hex --taps $(WEIGHT_TAPS)
	signoff sim benches/kernel_weights.toml kernel_weights --corner $(CORNER) --out $(BUILD)/signoff/kernel_weights_$(CORNER)
	$(PYTHON) tools/kernel.py weights $(BUILD)/signoff/kernel_weights_$(CORNER)/spec/kernel_weights/$(CORNER) \
		--table $(BUILD)/taps/lowpass_6mhz.hex --taps $(WEIGHT_TAPS) --corner $(CORNER) --out $(WEIGHTS_OUT) \
		--made-by "make kernel-weights CORNER=$(CORNER)" $(if $(wildcard $(DAC_CAPS)),--caps $(DAC_CAPS))

test: all
	$(PYTHON) -m pytest tests

# Scan every bin on the model at tt from the committed parameters (about a minute)
.PHONY: scan model-params
scan: $(TAP_TABLES) $(PYTHON)
	$(PYTHON) tools/scan.py

# Measure the model's parameters at tt on the block benches and commit them for make scan
model-params: all
	signoff sim signoff/screenfilter.toml model --corner tt --out $(BUILD)/model/params_tt
	$(PYTHON) tools/model.py keep --run $(BUILD)/model/params_tt/spec/model/tt --out model/params_tt.txt \
		--made-by "make model-params"

function: all
	signoff sim signoff/screenfilter.toml function --corner tt
	@cat $(BUILD)/signoff/screenfilter.sim.function/spec/function/tt/post.log

# Plot the datasheet's curves from the last `make signoff`; name the run they come from
PLOT_SOURCE ?= the signoff run in build/signoff
plots: $(PYTHON)
	$(PYTHON) tools/plots.py --source "$(PLOT_SOURCE)"

# Write the datasheet's performance tables from the same run
.PHONY: tables
tables: $(PYTHON)
	$(PYTHON) tools/tables.py --source "$(PLOT_SOURCE)"

signoff: all
	signoff run signoff/sf_dac.toml
	signoff run signoff/screenfilter.toml

clean:
	rm -rf $(BUILD) $(VENV)

# Crossed corners, outside CI
CROSSED_CORNERS := ss_hot,ff_low_hot,ff_cold,sf_cold,sf_hot,fs_cold,fs_hot,ss_passive_fast,ff_passive_slow
CROSSED_BENCHES := dac_ron drivers cmgen vcm cmgen_kick cmgen_kick_segmented follower dnl

.PHONY: crossed
# Record every result, failures too: a missed row must not stop the sweep
crossed: all
	-signoff sim corners/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 -j 4 --out $(BUILD)/crossed/blocks
	-signoff sim corners/crossed.toml stopband image --corner slow_cold --at source_cm=0.28,0.32 -j 4 --out $(BUILD)/crossed/scanner

# Sequencer flow on the kit's stock OpenROAD flow
FLOW_WORK := $(CURDIR)/$(BUILD)/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/sf_sequencer/base
FLOW_REPORT := $(FLOW_WORK)/logs/ihp-sg13g2/sf_sequencer/base/6_report.log
FLOW_SOURCES := $(RTL) $(wildcard flow/*.mk flow/*.sdc flow/*.tcl)
FLOW_THREADS ?= 2

.PHONY: flow
flow: $(FLOW_REPORT)

all: $(FLOW_REPORT)

# Start from an empty work folder, so that no stage of an older run is kept
$(FLOW_REPORT): $(FLOW_SOURCES)
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	cd $(FLOW_WORK) && $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) NUM_CORES=$(FLOW_THREADS) \
		$(FLOW_REPORT) $(FLOW_RESULTS)/6_final.sdc >$(FLOW_WORK)/flow.log 2>&1 \
		|| (tail -40 $(FLOW_WORK)/flow.log; false)
	@grep -h 'Elapsed time' $(FLOW_WORK)/logs/ihp-sg13g2/sf_sequencer/base/*.log | wc -l | sed 's/^/flow: steps timed: /'
