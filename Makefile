# kaoina build, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells tables sizing test typ signoff setup clean

all: cells sizing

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

# whole front end in the transient bench, typical corner
typ: cells
	signoff sim signoff/kaoina.toml tran --corner typ

signoff: all
	@for config in $(CONFIGS); do \
		start=$$(date +%s); \
		signoff run $$config || exit 1; \
		echo "$$config took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
