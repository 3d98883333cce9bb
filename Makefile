# ------------------------------------------------------------------------------
# Makefile   ZINSD benches, tests and sign-off
# ------------------------------------------------------------------------------
CONFIG   := signoff/zinsd.toml
CORNER   ?= tt
CORNERS  := tt ss_cold ff_hot
PYTHON   ?= python3
SIGNOFF  ?= signoff

.PHONY: burst test signoff blocks divider clean

# main figures: the burst ramp at one corner
burst:
	$(SIGNOFF) sim $(CONFIG) burst --corner $(CORNER)

# product tests of the Python code
test:
	$(PYTHON) -m pytest -q tests

# whole sign-off of every configuration
signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# block benches, recorded in the README
blocks:
	@for bench in bias threshold squarer noise; do \
	  for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

# divider netlist from its generator
divider:
	$(PYTHON) tools/gen_divider.py cells/sd_divider.spice

clean:
	rm -rf build
