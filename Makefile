# ------------------------------------------------------------------------------
# Makefile   ZINSD benches, tests and sign-off
# ------------------------------------------------------------------------------
CONFIG   := signoff/zinsd.toml
CORNER   ?= tt
CORNERS  := tt ss_cold ff_hot
PYTHON   ?= python3
SIGNOFF  ?= signoff

.PHONY: burst test signoff blocks mismatch crossings noise-ramp temperature cal-burst divider rtl rtl-test clean

# noise sequences of make noise-ramp
NOISE_SEQUENCES := 1,2,3
CROSSINGS   := ff_hot_low,ss_cold_bcs,ff_hot_wcs
JOBS        ?= 4

# main figures: the burst ramp at one corner
burst:
	$(SIGNOFF) sim $(CONFIG) burst --corner $(CORNER)

# product tests of the Python code and the sequencer testbench
test: rtl-test
	$(PYTHON) -m pytest -q tests

# whole sign-off of every configuration
signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# block benches, recorded in the README
blocks:
	@for bench in bias threshold squarer noise clamp oscillator por; do \
	  for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

# mismatch run of the 20 samples at the outer corners, recorded in the README
mismatch:
	$(SIGNOFF) sim $(CONFIG) assert_mc --corner ss_cold,ff_hot --samples 20 -j $(JOBS) \
	  --out build/signoff/mismatch

# block benches and the power-up at the crossings of the ranges
crossings:
	$(SIGNOFF) sim benches/crossings.toml bias threshold squarer comparator clamp oscillator \
	  por power_up --corner $(CROSSINGS) -j $(JOBS)

# burst ramp under noise at every corner, and a quiet input under noise at
# ff_hot
NOISE_RUNS := $(foreach corner,$(CORNERS),noise-ramp-$(corner))

noise-ramp: $(NOISE_RUNS) noise-quiet

noise-ramp-%:
	$(SIGNOFF) sim $(CONFIG) noise_ramp --corner $* \
	  --at noise_sequence=$(NOISE_SEQUENCES) -j $(JOBS) --out build/signoff/noise_ramp_$*

noise-quiet:
	$(SIGNOFF) sim $(CONFIG) noise_quiet --corner ff_hot --at noise_sequence=1 \
	  --out build/signoff/noise_quiet

# window at 27 C, then the burst ramp at -40 C and 100 C with the trims held
# from 27 C and with each temperature's own window
temperature:
	$(SIGNOFF) sim $(CONFIG) temp_hold --corner tt --out build/signoff/temp_hold
	$(PYTHON) tools/hold_params.py build/signoff/temp_hold/spec/temp_hold/tt/run.log \
	  build/temp_hold.inc
	$(SIGNOFF) sim $(CONFIG) temp_cross burst --corner tt --at temp=-40,100 -j $(JOBS) \
	  --out build/signoff/temperature

# CAL raised during a 40 mVppd burst
cal-burst:
	$(SIGNOFF) sim $(CONFIG) cal_burst --corner tt --out build/signoff/cal_burst

# sequencer and the d_cosim check's counter, compiled for d_cosim
rtl: build/rtl/sd_sequencer build/rtl/cosim_counter

build/rtl/sd_sequencer: rtl/sd_sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/sd_sequencer.sv

build/rtl/cosim_counter: tests/cases/cosim_counter.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ tests/cases/cosim_counter.sv

rtl-test: rtl
	iverilog -g2012 -s sd_sequencer_tb -o build/rtl/sd_sequencer_tb rtl/sd_sequencer.sv rtl/sd_sequencer_tb.sv
	vvp -n build/rtl/sd_sequencer_tb

# divider netlist from its generator
divider:
	$(PYTHON) tools/gen_divider.py cells/sd_divider.spice

clean:
	rm -rf build
