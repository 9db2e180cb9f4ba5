# kaoina build, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells tables sizing test typ signoff setup plots compare-tail opamp-cmrr crossings layout layout-plot rules clean

all: cells sizing layout

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

cells: cells/network.spice

cells/network.spice: cells/network.py
	$(PYTHON) cells/network.py > $@

tables: build/gmid/done

build/gmid/done: sizing/gmid_sweep.sp kaoina/gmid.py
	$(PYTHON) -m kaoina.gmid
	touch $@

sizing: build/sizing/first_cut.txt

build/sizing/first_cut.txt: build/gmid/done kaoina/sizing.py
	mkdir -p build/sizing
	$(PYTHON) -m kaoina.sizing > $@.tmp
	mv $@.tmp $@
	cat $@

test:
	$(PYTHON) -m pytest -q tests

# Drawn core: the kit's PCells for the passives first, then the rows and wiring
layout: build/gds/core.gds

build/gds/core.gds: layout/core.py layout/pcells.py cells/core.spice cells/opamp.spice cells/bias.spice
	mkdir -p build/gds
	klayout -zz -r layout/pcells.py -rd out=build/gds/pcells.gds
	$(PYTHON) layout/core.py $@

# LU.b tie reach and wide-metal spacing on the built core
rules: build/gds/core.gds
	$(PYTHON) -m kaoina.rules $< core

layout-plot: build/gds/core.gds
	mkdir -p doc/plots
	$(PYTHON) layout/plot.py $< doc/plots/core_layout.png

# whole front end in the transient bench, typical corner
typ: cells
	signoff sim signoff/kaoina.toml tran --corner typ

signoff: all
	@for config in $(CONFIGS); do \
		start=$$(date +%s); \
		signoff run $$config || exit 1; \
		echo "$$config took $$(( $$(date +%s) - start )) s"; \
	done

# Datasheet plots, from a finished signoff run and the tail comparison
SIGNOFF_RUNS := build/signoff/kaoina/spec

plots: compare-tail
	mkdir -p doc/plots
	$(PYTHON) -m kaoina.plots loop $(SIGNOFF_RUNS)/stability doc/plots/loop_gain.png
	$(PYTHON) -m kaoina.plots transient $(SIGNOFF_RUNS)/tran/typ doc/plots/transient.png
	$(PYTHON) -m kaoina.plots rejection build/signoff/kaoina.sim.cmrr_sweep/spec/cmrr_sweep \
		build/plain_tail/build/signoff/kaoina.sim.cmrr_sweep/spec/cmrr_sweep doc/plots/rejection.png

# Rejection with the cascoded tail and, in a patched copy, with a plain one, both on the
# schematic since the drawn core has the cascoded tail
compare-tail: cells
	signoff sim signoff/kaoina.toml cmrr_sweep --corner slow_hot --samples 30 --schematic
	rm -rf build/plain_tail
	mkdir -p build/plain_tail
	git ls-files cells benches kaoina signoff | grep -v '^signoff/pending' | xargs cp --parents -t build/plain_tail
	patch -d build/plain_tail -p1 < benches/variants/plain_tail.patch
	cd build/plain_tail && signoff sim signoff/kaoina.toml cmrr_sweep --corner slow_hot --samples 30 --schematic

# Each op-amp's own rejection against its tail zero at typ, cascoded and, in a patched copy, plain
OPAMP_CMRR := build/opamp_cmrr
OPAMP_CMRR_RUN := build/signoff/kaoina.sim.opamp_cmrr/spec/opamp_cmrr/typ

opamp-cmrr: cells
	rm -rf $(OPAMP_CMRR)/plain_tail
	mkdir -p $(OPAMP_CMRR)/plain_tail runs
	cp -r cells benches kaoina signoff $(OPAMP_CMRR)/plain_tail
	rm -rf $(OPAMP_CMRR)/plain_tail/signoff/pending
	patch -s -d $(OPAMP_CMRR)/plain_tail -p1 < benches/variants/plain_tail.patch
	signoff sim signoff/kaoina.toml opamp_cmrr --corner typ --schematic > $(OPAMP_CMRR)/cascoded.txt
	cd $(OPAMP_CMRR)/plain_tail && signoff sim signoff/kaoina.toml opamp_cmrr --corner typ --schematic > ../plain.txt
	$(PYTHON) -m kaoina.tail table $(OPAMP_CMRR_RUN) $(OPAMP_CMRR)/plain_tail/$(OPAMP_CMRR_RUN) > $(OPAMP_CMRR)/table.txt
	{ echo "Op-amp common-mode rejection at unity feedback, typ, schematic (make opamp-cmrr)"; echo; \
		cat $(OPAMP_CMRR)/table.txt; echo; \
		echo "cascoded tail:"; cat $(OPAMP_CMRR)/cascoded.txt; echo; \
		echo "plain tail (benches/variants/plain_tail.patch):"; cat $(OPAMP_CMRR)/plain.txt; } > runs/opamp_cmrr.txt
	cat runs/opamp_cmrr.txt

# Benches at the crossings of the specification's ranges, recorded with any misses
CROSSINGS := fast_hot_low slow_hot_bcs slow_cold_bcs fast_cold_wcs fast_hot_wcs

crossings: cells
	mkdir -p runs
	{ for corner in $(CROSSINGS); do \
		for bench in tran stability noise; do signoff sim benches/crossings.toml $$bench --corner $$corner; done; \
		signoff sim benches/crossings.toml mismatch --corner $$corner --samples 30; \
	done; \
	for corner in slow_cold_offset_up slow_cold_offset_down slow_hot_offset_up; do \
		signoff sim benches/crossings.toml tran --corner $$corner; \
	done; } 2>&1 | grep -v '^Not a sign-off' | tee runs/crossings.txt

clean:
	rm -rf build
