# ==============================================================================
# Makefile  --  cdtwa netlists, simulation and tests
# ==============================================================================

LEAVES   := gain_cell bias_mirror base_line collector_line ptat_bias cascode_bias
NETLISTS := $(LEAVES:%=build/%.spice)
CONFIG   := signoff/cdtwa.toml
CORNERS  := tt,ss_cold,ss_hot,ff_cold,ff_hot
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3

.PHONY: all setup netlists model layout layout-png layout-caps sim test pytest signoff review-run rsil-study q10-study \
        crossings plots clean mismatch-groups large-signal plots-large-signal rc-study feed-study

all: netlists

# ------------------------------------------------------------------------------
# Python packages of rf/ and the plots
# ------------------------------------------------------------------------------
setup:
	PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_ROOT_USER_ACTION=ignore PIP_NO_CACHE_DIR=1 \
	    $(PYTHON) -m pip install --quiet numpy scipy scikit-rf pytest matplotlib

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
# Verilog-A model of the amplifier
# ------------------------------------------------------------------------------
# OpenVAF builds for the host CPU unless told otherwise; generic runs anywhere.
model: build/cdtwa.osdi

build/cdtwa.osdi: model/cdtwa.va
	@mkdir -p build
	openvaf --target_cpu generic -o $@ $<

# ------------------------------------------------------------------------------
# Layout of the drawn core, gain_row
# ------------------------------------------------------------------------------
# npn13G2 of Nx > 1 from the kit's KLayout PCell, the row in Magic, then the
# resistors' EXTBlock (and rhigh's nSD) that Magic leaves out. The cells' Nx
# are read from the script's size lines (ce_nx, cb_nx).
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_KL ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
NPN_NX    := $(sort $(shell sed -n 's/^set c[eb]_nx *\([0-9]*\).*/\1/p' layout/gain_row.tcl))

layout: build/gain_row.gds

build/layout/npn13G2_x%.gds: layout/npn_pcell.py
	$(PYTHON_KL) layout/npn_pcell.py build/layout $*

build/gain_row.gds: layout/gain_row.tcl layout/extblock.py $(NPN_NX:%=build/layout/npn13G2_x%.gds)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/gain_row.tcl \
	    $(CURDIR)/build/layout > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -q '^gain_row: ' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_KL) layout/extblock.py build/layout/gain_row_magic.gds $@

# The picture in doc/ is committed; the GDS is not. It carries a 50 um scale bar and
# a caption naming this target.
LAYOUT_PNG ?= doc/gain_row_layout.png
layout-png: build/gain_row.gds
	$(PYTHON_KL) layout/png.py build/gain_row.gds $(LAYOUT_PNG) 1600

# Wiring capacitance of the RF nets in signoff's extracted row
CAP_NETS := x1 x2 x3 x4 mid1 mid2 mid3 mid4 e1 e2 e3 e4 b1 b2 b3 b4 c1 c2 c3 c4 bias vb
layout-caps: netlists build/gain_row.gds
	signoff extract signoff/gain_row.toml gain_row
	$(PYTHON) layout/netcap.py build/extracted/gain_row.spice $(CAP_NETS)

# ------------------------------------------------------------------------------
# Main job: S-parameters, noise and the model at typical
# ------------------------------------------------------------------------------
sim: netlists layout model
	-signoff sim $(CONFIG) sp noise model --corner tt --samples 0 -j 3
	@cat build/signoff/cdtwa.sim.sp+noise+model/spec/table.md

# ------------------------------------------------------------------------------
# Tests: known answers of rf/, then the sign-off
# ------------------------------------------------------------------------------
test: pytest signoff

# tests/test_layout.py measures the drawn row's paths in build/gain_row.gds through
# layout/paths.py under KLayout's Python ($PYTHON_EXE)
pytest: build/gain_row.gds
	PYTHON_EXE=$(PYTHON_KL) $(PYTHON) -m pytest -q tests

signoff: netlists layout model
	signoff run $(CONFIG)
	signoff run signoff/gain_row.toml

# ------------------------------------------------------------------------------
# Recorded runs, longer than CI
# ------------------------------------------------------------------------------
review-run: netlists layout model
	signoff sim $(CONFIG) dcop sp --corner $(CORNERS) --samples 0 --schematic | tee build/review-run.log

# $(call line_variant,FOLDER,TEXT,NEW): both line leaves with TEXT replaced by NEW, in build/FOLDER
define line_variant
	mkdir -p build/$(1)
	for leaf in base_line collector_line; do \
	  grep -q '$(2)' build/$$leaf.spice || { echo "no '$(2)' in $$leaf" >&2; exit 1; }; \
	  sed 's/$(2)/$(3)/' build/$$leaf.spice > build/$(1)/$$leaf.spice; \
	done
endef

# The drawn row extracted with its wiring's resistance against capacitance only (sp, power and
# the cells' currents at the five corners); the table goes to build/rc-study.md
rc-study: netlists layout model
	$(PYTHON) studies/rc_study.py --corner $(CORNERS) -j 3 --out build/rc-study.md

# The attempts at the base-feed rule (doc/failures.md 16.1): the extracted row edited by
# studies/feed_rule.py, attempt 0 as drawn; five corners, then the passband's mismatch
# samples at the outer corners. Each attempt's log goes to build/feed_rule/N.log.
FEED_ATTEMPTS := 0 1 2 3 4
feed-study: netlists layout model
	signoff extract signoff/gain_row.toml gain_row
	for attempt in $(FEED_ATTEMPTS); do \
	  $(PYTHON) studies/feed_rule.py $$attempt --out build/feed_rule/$$attempt || exit 1; \
	  signoff sim studies/feed_rule.toml levels sp feed loop startup function power -D attempt=build/feed_rule/$$attempt \
	      --corner $(CORNERS) --samples 0 -j 3 | tee build/feed_rule/$$attempt.log; \
	  signoff sim studies/feed_rule.toml sp -D attempt=build/feed_rule/$$attempt --corner ss_cold,ss_hot,ff_cold,ff_hot \
	      --samples 10 -j 3 | tee -a build/feed_rule/$$attempt.log; \
	done

# The 45 ohm terminations in rsil (2 um x 11.6 um) in place of rppd, for DR11
RPPD_TERM := rppd w=10e-6 l=1.46e-6
RSIL_TERM := rsil w=2e-6 l=11.6e-6

rsil-study: netlists layout model
	$(call line_variant,rsil,$(RPPD_TERM),$(RSIL_TERM))
	set -o pipefail; signoff sim $(CONFIG) sp -D lines=build/rsil --corner ss_hot,ff_cold --samples 0 | tee build/rsil-study.log

# The line spirals at Q = 10 (20 GHz) in place of 15, for the datasheet
q10-study: netlists layout model
	$(call line_variant,q10,q=15 fq=20e9,q=10 fq=20e9)
	set -o pipefail; signoff sim $(CONFIG) sp -D lines=build/q10 --corner $(CORNERS) --samples 0 -j 3 | tee build/q10-study.log

# The specification's crossings: slow and cold at high supply, fast and hot at low
# supply, and the passives against the transistors
CROSSINGS := x_ff_hot_lowv,x_ss_cold_highv
CROSSINGS := $(CROSSINGS),x_hbt_slow_passives_fast_hot,x_hbt_slow_passives_fast_cold
CROSSINGS := $(CROSSINGS),x_hbt_fast_passives_slow_cold,x_hbt_fast_passives_slow_hot

crossings: netlists layout model
	signoff sim studies/crossings.toml sp noise function startup loop swing --corner $(CROSSINGS) \
	    --samples 0 -j 4 | tee build/crossings.log

# Datasheet figures; doc/plots.py writes doc/sparams.png, doc/noise.png, doc/group_delay.png
# and doc/model.png
plots: netlists layout model
	set -o pipefail; signoff sim $(CONFIG) sp noise model --corner $(CORNERS) --samples 0 -j 3 | tee build/plots.log
	$(PYTHON) doc/plots.py

# Output P1dB at 20 GHz (bench p1db, about 6.5 minutes a corner on one core), the
# transistors' group delay (bench sp) and the model's figures, at tt and ss_hot
large-signal: netlists layout model
	set -o pipefail; signoff sim studies/large_signal.toml p1db sp model --corner tt,ss_hot --samples 0 -j 3 \
	    | tee build/large-signal.log

# doc/p1db.png from the large-signal run
plots-large-signal: large-signal
	$(PYTHON) doc/plots.py large-signal

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Cell-current spread by device group, one group's mismatch at a time
# ------------------------------------------------------------------------------
MM_CORNER  ?= ff_hot
MM_SAMPLES ?= 10

mismatch-groups: netlists layout model
	$(PYTHON) studies/mismatch_groups.py --corner $(MM_CORNER) --samples $(MM_SAMPLES) -j 3 \
	    --out build/mismatch_groups.md
