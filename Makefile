PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow fast

.PHONY: all cells check-cells main test unit signoff gmid stacks clean

all: cells

cells:
	$(PYTHON) cells/gen_ota.py

# generated netlists must match their generator
check-cells: cells
	git diff --exit-code -- cells/ota.spice cells/ota_in.spice

main: check-cells
	signoff sim signoff/channel.toml channel_ac --corner tt
	signoff sim signoff/channel.toml channel_tran --corner tt
	signoff sim signoff/channel.toml channel_supply --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: check-cells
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

clean:
	rm -rf build
