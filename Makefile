# screenfilter build

VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
TAP_TABLES := $(BUILD)/taps/lowpass_6mhz.hex $(BUILD)/taps/bandpass_31mhz.hex
STIMULI := $(BUILD)/stim/function.txt $(BUILD)/stim/stopband.txt $(BUILD)/stim/image.txt
COSIM := $(BUILD)/cosim/sequencer.vvp
RTL := rtl/sf_clock_gate.sv rtl/sf_sequencer.sv

.PHONY: all test function signoff plots clean

all: $(TAP_TABLES) $(STIMULI) $(COSIM)

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

$(TAP_TABLES) &: tools/taps.py $(PYTHON)
	$(PYTHON) tools/taps.py --out $(BUILD)/taps

$(BUILD)/stim/%.txt: tools/frames.py $(PYTHON)
	$(PYTHON) tools/frames.py stimulus $* $@

$(COSIM): $(RTL) benches/cosim/sequencer_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

test: all
	$(PYTHON) -m pytest tests

function: all
	signoff sim signoff/screenfilter.toml function --corner tt
	@cat $(BUILD)/signoff/screenfilter.sim.function/spec/function/tt/post.log

plots:
	$(PYTHON) tools/plots.py

signoff: all
	signoff run signoff/screenfilter.toml

clean:
	rm -rf $(BUILD) $(VENV)
