# kaoina build, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells tables sizing test typ signoff setup plots compare-tail opamp-cmrr crossings layout layout-plot rules model model-records model-plots chop-tran chop-records clean
.PHONY: datasheet load-range psrr overload noise-sweep mismatch-samples datasheet-plots

all: cells sizing layout model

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

# Verilog-A model of the front end
model: build/model/kaoina.osdi

build/model/kaoina.osdi: model/kaoina.va
	mkdir -p build/model
	openvaf $< -o $@

# Model records of each corner's worst transfer sample (lowest cmrr_20k_db), too long for CI.
# signoff sim empties a bench's folder on every call, so each corner is run and recorded in turn.
MODEL_RECORDS := runs/model_records
MODEL_CORNERS := typ slow_cold slow_hot fast_cold fast_hot
MODEL_SIM := build/signoff/kaoina.sim

model-records: model cells
	rm -rf $(MODEL_RECORDS) build/model_records
	mkdir -p $(MODEL_RECORDS) build/model_records
	status=0; for corner in $(MODEL_CORNERS); do \
		for bench in transfer model mismatch cmrr_sweep; do \
			signoff sim -j 2 signoff/kaoina.toml $$bench --corner $$corner --samples 30 \
				> build/model_records/$${corner}_$$bench.log 2>&1 || status=1; \
		done; \
		$(PYTHON) -m kaoina.model records $(MODEL_SIM).transfer/spec/transfer $(MODEL_SIM).model/spec/model \
			$(MODEL_SIM).mismatch/spec/mismatch $(MODEL_SIM).cmrr_sweep/spec/cmrr_sweep $(MODEL_RECORDS) $$corner || status=1; \
	done; \
	{ $(PYTHON) -m kaoina.model summary; for corner in $(MODEL_CORNERS); do \
		cat build/model_records/$${corner}_summary.txt; done; } > $(MODEL_RECORDS)/summary.txt; \
	cat $(MODEL_RECORDS)/summary.txt; exit $$status

# Model plots from the records above
model-plots:
	mkdir -p doc/plots
	$(PYTHON) -m kaoina.plots model_rejection $(MODEL_RECORDS) doc/plots/model_rejection.png
	$(PYTHON) -m kaoina.plots spectrum build/model_records/typ/model_waves.txt doc/plots/spectrum.png

# Drawn core: the kit's PCells for the passives first, then the rows and wiring
layout: build/gds/core.gds

build/gds/core.gds: layout/core.py layout/pcells.py cells/core.spice cells/chopamp.spice cells/chopper.spice \
		cells/clockgen.spice cells/bias.spice
	mkdir -p build/gds
	klayout -zz -r layout/pcells.py -rd out=build/gds/pcells.gds
	$(PYTHON) layout/core.py $@

# LU.b tie reach and wide-metal spacing on the built core
rules: build/gds/core.gds
	$(PYTHON) -m kaoina.rules $< core

layout-plot: build/gds/core.gds
	mkdir -p doc/plots
	$(PYTHON) layout/plot.py $< doc/plots/core_layout.png

# whole front end in the transient bench, typical corner, core extracted
typ: cells layout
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
	done; \
	for corner in $(CROSSINGS); do \
		signoff sim benches/crossings.toml chop_tran --corner $$corner; \
		signoff sim benches/crossings.toml chop_offset --corner $$corner --samples 30; \
	done; } 2>&1 | grep -v '^Not a sign-off' | tee runs/crossings.txt

# Chopped transient at 1 kHz with the 20 kHz tone, 1.25 ms at every corner, too long for CI:
# the distortion, ripple and output spectrum
CHOP_TRAN_CORNERS := typ,slow_cold,slow_hot,fast_cold,fast_hot

chop-tran: cells layout
	$(call record,chop_tran,signoff sim -j 2 signoff/kaoina.toml chop_tran --corner $(CHOP_TRAN_CORNERS),Chopped transient at 1 kHz with the 20 kHz tone over 1.25 ms (make chop-tran))

# Chopped mode at typ: recovery after CHOP is raised and lowered under the signal, nominal and
# three mismatch samples, and the chopped rows for CLK from 200 kHz to 1 MHz. Each record keeps a
# failed run's output.
CLOCK_PERIODS := 5u 2.5u 1.6667u 1.25u 1u

chop-records: cells layout
	$(call record,chop_mode,signoff sim -j 4 signoff/kaoina.toml chop_mode --corner typ && \
		signoff sim -j 4 signoff/kaoina.toml chop_mode --corner typ --samples 3 && \
		signoff sim -j 4 signoff/kaoina.toml chop_mode --corner slow_hot,Recovery to 1 % of full scale after CHOP is raised at 400 us and lowered at 1.2 ms (make chop-records))
	$(call record,chop_clock,for period in $(CLOCK_PERIODS); do \
			signoff sim -j 4 signoff/kaoina.toml chop_tran --corner typ --at clock_period=$$period && \
			signoff sim -j 4 signoff/kaoina.toml chop_offset --corner typ --samples 30 --at clock_period=$$period \
			|| { failed=1; break; }; done && [ -z "$$failed" ],Chopped rows at typ for CLK periods of $(CLOCK_PERIODS) (make chop-records))

# Datasheet benches at every corner, core extracted unless named schematic. Each record in
# runs/ keeps a failed run's output, and make still stops on it. A signoff sim run empties its
# bench's folder, and samples of a bench that no row reads run at typ alone unless a corner is
# named, so psrr runs one corner at a time, keeps a copy of each, and leaves the plain corners.
SIM := build/signoff/kaoina.sim
DATASHEET_CORNERS := typ slow_cold slow_hot fast_cold fast_hot
PSRR_SAMPLES := build/datasheet/psrr_samples

define record
	mkdir -p runs build/datasheet
	{ $(2); } > build/datasheet/$(1).txt 2>&1; status=$$?; \
	{ echo "$(3)"; echo; cat build/datasheet/$(1).txt; \
		[ $$status = 0 ] || echo "FAILED with exit status $$status"; } > runs/$(1).txt; \
	cat runs/$(1).txt; exit $$status
endef

datasheet: load-range psrr overload noise-sweep mismatch-samples opamp-cmrr datasheet-plots

load-range: cells
	$(call record,load_range,signoff sim -j 2 signoff/kaoina.toml load_range && \
		$(PYTHON) -m kaoina.datasheet load-range $(SIM).load_range/spec/load_range,A3 phase margin against the load on OUT (make load-range))

psrr: cells
	$(call record,psrr,rm -rf $(PSRR_SAMPLES) && mkdir -p $(PSRR_SAMPLES) && \
		for corner in $(DATASHEET_CORNERS); do \
			signoff sim -j 2 signoff/kaoina.toml psrr --corner $$corner --samples 30 && \
			cp -rp $(SIM).psrr/spec/psrr/. $(PSRR_SAMPLES)/ || { failed=1; break; }; \
		done && [ -z "$$failed" ] && \
		$(PYTHON) -m kaoina.datasheet psrr-samples $(PSRR_SAMPLES) && \
		signoff sim -j 2 signoff/kaoina.toml psrr,Supply rejection at VDD over 30 mismatch samples and without mismatch (make psrr))

overload: cells
	$(call record,overload,signoff sim -j 2 signoff/kaoina.toml overload,Recovery from a twice full-scale input and settling from a full-scale step (make overload))

noise-sweep: cells
	$(call record,noise_sweep,signoff sim -j 2 signoff/kaoina.toml noise_sweep,Input-referred noise density (make noise-sweep))

mismatch-samples: cells
	$(call record,mismatch_samples,signoff sim -j 2 signoff/kaoina.toml mismatch --samples 30 --schematic && \
		$(PYTHON) -m kaoina.datasheet mismatch $(SIM).mismatch/spec/mismatch,Mismatch spreads over 30 samples at every corner on the schematic (make mismatch-samples))

# Plots from the runs above, the tail comparison and a finished signoff run
datasheet-plots:
	mkdir -p doc/plots
	$(PYTHON) -m kaoina.plots histograms $(SIM).mismatch/spec/mismatch doc/plots/mismatch.png
	$(PYTHON) -m kaoina.plots gain $(SIGNOFF_RUNS)/values.csv doc/plots/gain_corners.png
	$(PYTHON) -m kaoina.plots noise $(SIM).noise_sweep/spec/noise_sweep doc/plots/noise.png
	$(PYTHON) -m kaoina.plots psrr $(SIM).psrr/spec/psrr $(PSRR_SAMPLES) doc/plots/psrr.png
	$(PYTHON) -m kaoina.plots load $(SIM).load_range/spec/load_range doc/plots/load_range.png
	$(PYTHON) -m kaoina.plots overload $(SIM).overload/spec/overload/typ doc/plots/overload.png
	$(PYTHON) -m kaoina.plots opamp_rejection $(OPAMP_CMRR_RUN) $(OPAMP_CMRR)/plain_tail/$(OPAMP_CMRR_RUN) \
		doc/plots/opamp_rejection.png

clean:
	rm -rf build
