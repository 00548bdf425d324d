PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow fast

.PHONY: all cells check-cells main main-% layout test unit signoff gmid stacks crossings mismatch clean

all: cells

cells:
	$(PYTHON) cells/gen_ota.py

# generated netlists must match their generator
check-cells: cells
	git diff --exit-code -- cells/ota.spice cells/ota_in.spice

MAIN_BENCHES := channel_ac channel_tran channel_supply

# side by side, each in its own folder, output grouped by bench
main: check-cells layout
	@$(MAKE) --no-print-directory -j3 -O $(MAIN_BENCHES:%=main-%)

main-%:
	signoff sim signoff/channel.toml $* --corner tt --out build/main/$*

# the drawn ota and ota_in; the script needs KLayout's Python
layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: it must name a Python that imports klayout"; exit 1; }
	$(PYTHON_EXE) layout/ota.py

unit:
	$(PYTHON) -m pytest -q tests

signoff: check-cells layout
	@for config in $(CONFIGS); do \
		echo "=== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: unit signoff
	@echo "=== signoff/pending"
	@cat signoff/pending

gmid:
	$(PYTHON) tools/gmid.py

stacks:
	@for corner in $(CORNERS); do \
		signoff sim signoff/channel.toml stacks --corner $$corner || exit 1; \
	done

# outside CI: tables written into doc/design.rst
crossings: check-cells layout
	$(PYTHON) tools/crossings.py

mismatch: check-cells layout
	$(PYTHON) tools/mismatch.py

clean:
	rm -rf build
