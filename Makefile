PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias lna mixer tia dac comparator
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))
DRAWN := tia dac comparator bias lna mixer
MERGED := $(DRAWN:%=build/extracted/merged/%.spice)

.PHONY: all install build netlists layout merged test pytest signoff chain review-runs linearity crossings plots channel-header low-gain-samples clean

all: install build chain

install:
	$(PYTHON) -m pip install --quiet -r requirements.txt

build: netlists rtl layout

netlists: $(NETLISTS)

# xschem exits 0 even when a symbol is missing, so the netlist is checked for its subcircuit
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $@"; rm -f $@; exit 1; }
	@! grep -qE '\bnet[0-9]+\b' $@ || { echo "unlabelled net in $@"; rm -f $@; exit 1; }

# magic writes its cell and gds into the current folder, so each script runs inside build/layout;
# layout/draw.tcl holds the drawing procedures that every script sources. Magic exits 0 after an
# error in a script, so the last gds goes first, or the check below would pass on it.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@, see build/layout/$*.log"; exit 1; }

# the merged netlists belong to the layout, so that every build of it, a fault's too, renews them
layout: $(LAYOUTS) merged

merged: $(MERGED)

# signoff extract hands back the netlist that a configuration names, so Magic's own comes from a
# copy of the receiver's configuration without its extracted entries
build/extracted/magic.toml: signoff/olarx.toml
	@mkdir -p build/extracted
	grep -v '^extracted = ' $< > $@

# a layout that does not match its schematic gets no merged netlist, which leaves lvs to report it
# and keeps a stale one out of every simulation
build/extracted/merged/%.spice: build/layout/%.gds build/cells/%.spice build/extracted/magic.toml olarx/fingers.py
	@rm -f $@
	@if signoff extract build/extracted/magic.toml $*; then $(PYTHON) -m olarx.fingers build/extracted/$*.spice $@; \
	else echo "no merged netlist of $*, since its layout does not match its schematic"; fi

include rtl.mk

chain: build
	signoff sim signoff/olarx.toml chain --corner tt

# longer whole-circuit runs for the design review, kept out of ci
review-runs: build
	signoff sim benches/review/review.toml en_pulse --corner ss_cold --out build/review/en_pulse
	signoff sim benches/review/review.toml tia_high --corner ss_cold --out build/review/tia_high
	signoff sim benches/review/review.toml tia_offset --corner tt --samples 16 -j 2 --out build/review/tia_offset
	signoff sim benches/review/review.toml mixer_dc --corner tt --samples 16 -j 2 --out build/review/mixer_dc
	signoff sim benches/review/review.toml balance --corner tt --samples 8 -j 2 --out build/review/balance \
		--at f_rf=5.205g --at f_lo=5.2g --at incident=2m --at lo_start=1n \
		--at lower_incident=0 --at f_lower=5.19g

# large-signal runs of the whole receiver at tt, kept out of ci for their eight cpu hours. A run
# that fails leaves its folder for the summary to list, so each sweep may fail and the rest go on.
# With low_gain high the levels reach past the 1 dB point, near 260 mV incident at tt, and those
# runs took 1.6 cpu hours more on the schematic netlists.
LINEARITY := signoff sim benches/linearity/linearity.toml
LINEARITY_CORES ?= 5
LINEARITY_RUN = $(LINEARITY) $(1) --corner tt -j $(LINEARITY_CORES) --out build/linearity/$(2)
linearity: build
	@mkdir -p build/linearity
	{ git describe --always --dirty; git status --short --untracked-files=no; } > build/linearity/commit
	-$(call LINEARITY_RUN,compression,compression) --at incident=2m,5m,10m,20m,28m,40m,56m,80m
	-$(call LINEARITY_RUN,two_tone,two_tone) --at incident=5m,10m,20m,28m
	-$(call LINEARITY_RUN,compression,compression_low) --at low_setting=1 \
		--at incident=10m,28m,40m,56m,71m,80m,100m,125m,160m,200m,250m,320m
	-$(call LINEARITY_RUN,two_tone,two_tone_low) --at low_setting=1 --at incident=56m,80m,113m,160m
	-$(call LINEARITY_RUN,channel,channel) --at f_lo=5.15g,5.2g,5.35g --at sideband=-1,1
	-$(call LINEARITY_RUN,two_tone_trtol,two_tone_trtol) --at incident=2.5m,5m,7m
	-$(call LINEARITY_RUN,two_tone,two_tone_samples) --samples 8 --at incident=10m,20m
	$(PYTHON) -m olarx.linearity build/linearity

# the change of setting while receiving at the 16 mismatch samples at tt, kept out of ci. The summary
# lists every sample, and a sample without figures fails the target. LOW_GAIN_SAMPLES_VIEW=--schematic
# runs them on the xschem netlists.
LOW_GAIN_SAMPLES_VIEW ?=
low-gain-samples: build
	@mkdir -p build/low_gain_samples
	{ git describe --always --dirty; git status --short --untracked-files=no; } > build/low_gain_samples/commit
	-signoff sim signoff/olarx.toml setting --corner tt --samples 16 -j 3 $(LOW_GAIN_SAMPLES_VIEW) \
		--out build/low_gain_samples/runs
	$(PYTHON) -m olarx.setting_samples build/low_gain_samples/runs

# each block's shortest bench once at the crossings of the specification's ranges, kept out of ci
CROSSINGS := ss_cold ff_hot ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := olarx:startup olarx:sparam olarx:noise olarx:stability olarx:wake olarx:ramp \
	olarx:receive dac:steps comparator:offset
crossings: build
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for item in $(CROSSING_BENCHES); do \
		config=$${item%%:*}; bench=$${item##*:}; \
		samples=$$([ $$config = olarx ] && echo "--samples 0" || echo "--samples 4"); \
		signoff sim benches/crossings/$$config.toml $$bench --corner $$corner $$samples -j 3 \
			--out build/crossings/$$bench.$$corner 2>&1 | grep -E '^row |^receive |^SIGNOFF|rror' | sed "s/^/$$bench $$corner: /"; \
	done; done | tee build/crossings/results.txt

# curves and layouts of the datasheet, from the folders of the last signoff run and build
PYTHON_EXE ?= python3
LAYOUT_WIDTH := tia:700 dac:1000 comparator:700 lna:900 mixer:700 bias:700
plots:
	$(PYTHON) doc/plots.py build/signoff/olarx/spec
	@for item in $(LAYOUT_WIDTH); do cell=$${item%%:*}; \
		$(PYTHON_EXE) doc/layout_png.py build/layout/$$cell.gds doc/layout_$$cell.png $${item##*:} || exit 1; \
	done
	$(PYTHON) doc/characteristics.py build/signoff $(shell git rev-parse --short HEAD)

# the logic's channel model takes its step and offsets from the python model at tt
channel-header: build
	signoff sim signoff/olarx.toml model --corner tt --out build/model
	$(PYTHON) -m olarx.channel_header build/model/spec/model/tt/model.json \
		"the model bench at tt of commit $(shell git rev-parse --short HEAD)" tests/logic/channel_model.svh

pytest: build
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, the receiver's on all eight cores, since its chain runs are
# the longest and start first and it keeps every core busy once the others are done, the
# comparator's offset searches on two more, and the tia's and the dac's short runs on one each
signoff: build
	@$(MAKE) --no-print-directory -j $(words $(CONFIGS)) --output-sync=target \
		$(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

signoff-%:
	signoff run -j $(if $(filter olarx,$*),8,$(if $(filter comparator,$*),2,1)) signoff/$*.toml

test: install build pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
