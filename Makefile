# ==============================================================================
# Makefile  --  cdtwa netlists, simulation and tests
# ==============================================================================

LEAVES   := gain_cell bias_mirror base_line collector_line ptat_bias cascode_bias
NETLISTS := $(LEAVES:%=build/%.spice)
CONFIG   := signoff/cdtwa.toml
CORNERS  := tt,ss_cold,ss_hot,ff_cold,ff_hot
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3

.PHONY: all setup netlists sim test pytest signoff review-run rsil-study crossings plots clean

all: netlists

# ------------------------------------------------------------------------------
# Python packages of rf/ and the plots
# ------------------------------------------------------------------------------
setup:
	PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_ROOT_USER_ACTION=ignore PIP_NO_CACHE_DIR=1 \
	    $(PYTHON) -m pip install --quiet numpy scikit-rf pytest matplotlib

# ------------------------------------------------------------------------------
# xschem leaves to SPICE
# ------------------------------------------------------------------------------
# xschem wants a writable ~/.xschem, so it runs with its own HOME under build/.
build/%.spice: hw/%.sch | build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    --rcfile $(XSCHEMRC) -o $(CURDIR)/build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* in $@" >&2; rm -f $@; exit 1; }

build/home/.xschem:
	mkdir -p $@

netlists: $(NETLISTS)

# ------------------------------------------------------------------------------
# Main job: S-parameters and noise at typical
# ------------------------------------------------------------------------------
sim: netlists
	-signoff sim $(CONFIG) sp noise --corner tt --samples 0
	@cat build/signoff/cdtwa.sim.sp+noise/spec/table.md

# ------------------------------------------------------------------------------
# Tests: known answers of rf/, then the sign-off
# ------------------------------------------------------------------------------
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Recorded runs, longer than CI
# ------------------------------------------------------------------------------
review-run: netlists
	signoff sim $(CONFIG) dcop sp --corner $(CORNERS) --samples 0 | tee build/review-run.log

# The 45 ohm terminations in rsil (2 um x 11.6 um) in place of rppd, for DR11
RPPD_TERM := rppd w=10e-6 l=1.46e-6
RSIL_TERM := rsil w=2e-6 l=11.6e-6

rsil-study: netlists
	mkdir -p build/rsil
	for leaf in base_line collector_line; do \
	  grep -q '$(RPPD_TERM)' build/$$leaf.spice || { echo "no rppd termination in $$leaf" >&2; exit 1; }; \
	  sed 's/$(RPPD_TERM)/$(RSIL_TERM)/' build/$$leaf.spice > build/rsil/$$leaf.spice; \
	done
	signoff sim $(CONFIG) sp -D lines=build/rsil --corner ss_hot,ff_cold --samples 0 | tee build/rsil-study.log

# The specification's crossings: slow and cold at high supply, fast and hot at low
# supply, and the passives against the transistors
CROSSINGS := x_ff_hot_lowv,x_ss_cold_highv
CROSSINGS := $(CROSSINGS),x_hbt_slow_passives_fast_hot,x_hbt_slow_passives_fast_cold
CROSSINGS := $(CROSSINGS),x_hbt_fast_passives_slow_cold,x_hbt_fast_passives_slow_hot

crossings: netlists
	signoff sim studies/crossings.toml sp noise dcop function startup loop swing --corner $(CROSSINGS) \
	    --samples 0 | tee build/crossings.log

# Datasheet figures; docs/plots.py writes docs/sparams.png and docs/noise.png
plots: netlists
	signoff sim $(CONFIG) sp noise --corner $(CORNERS) --samples 0
	$(PYTHON) docs/plots.py

clean:
	rm -rf build
