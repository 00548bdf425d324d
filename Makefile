PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow fast

.PHONY: all cells check-cells loops osdi main main-% layout test unit signoff gmid stacks crossings common-mode mismatch drift long-runs records linearity plots clean

all: cells

cells:
	$(PYTHON) cells/gen_ota.py
	$(PYTHON) cells/gen_caps.py

# the Verilog-A OTA, which every channel run loads
OSDI := build/osdi/ota.osdi

osdi: $(OSDI)

$(OSDI): model/ota.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# the channel with its common-mode loops cut, for cmfb_loop
LOOPS := build/loops/channel_open.spice

loops: $(LOOPS)

$(LOOPS): cells/channel.spice tools/open_loops.py
	$(PYTHON) tools/open_loops.py --out $@

# generated netlists must match their generator
check-cells: cells
	git diff --exit-code -- cells/ota.spice cells/ota_in.spice cells/cap_array1.spice cells/cap_array2.spice

MAIN_BENCHES := channel_ac channel_tran channel_supply

# side by side, each in its own folder, output grouped by bench
main: check-cells layout osdi loops
	@$(MAKE) --no-print-directory -j3 -O $(MAIN_BENCHES:%=main-%)

main-%: osdi
	signoff sim signoff/channel.toml $* --corner tt --out build/main/$*

# the drawn ota, ota_in, integrator arrays, cmfb, enable, level_up, bias and clamp; the
# scripts need KLayout's Python, and the clamp's own extraction KLayout and Magic
layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: it must name a Python that imports klayout"; exit 1; }
	$(PYTHON_EXE) layout/ota.py
	$(PYTHON_EXE) layout/caps.py
	$(PYTHON_EXE) layout/cmfb.py
	$(PYTHON_EXE) layout/enable.py
	$(PYTHON_EXE) layout/level_up.py
	$(PYTHON_EXE) layout/bias.py
	$(PYTHON_EXE) layout/clamp.py
	$(PYTHON) layout/extract_clamp.py

# the coupling tests read the extracted ota and ota_in
unit: layout
	signoff extract signoff/ota.toml ota ota_in
	$(PYTHON) -m pytest -q tests

# every configuration side by side, output grouped by configuration; the
# channel's run is the longest, and the others share the cores beside it
signoff: check-cells layout osdi loops
	@$(MAKE) --no-print-directory -j$(words $(CONFIGS)) -O $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%:
	@echo "=== signoff run signoff/$*.toml"
	@signoff run signoff/$*.toml

test: unit signoff
	@echo "=== signoff/pending"
	@cat signoff/pending

gmid:
	$(PYTHON) tools/gmid.py

stacks: osdi
	@for corner in $(CORNERS); do \
		signoff sim signoff/channel.toml stacks --corner $$corner || exit 1; \
	done

# outside CI: tables written into doc/design.rst
crossings: check-cells layout osdi loops
	$(PYTHON) tools/crossings.py

# outside CI: cutoff, THD and wake-up at 1.3 and 1.7 V of input common mode
# at slow and fast, table written into doc/datasheet.rst
common-mode: check-cells layout osdi
	$(PYTHON) tools/common_mode.py

mismatch: check-cells layout osdi
	$(PYTHON) tools/mismatch.py

# outside CI: the cutoff over 0 to 70 C and 3.0 to 3.6 V with the code
# trimmed at 27 C and 3.3 V at tt, ss_wcs and ff_bcs, table written into
# doc/datasheet.rst
drift: check-cells layout osdi
	$(PYTHON) tools/drift.py

# outside CI: bias_start over 3 ms, against the 1 ms of sign-off
long-runs: check-cells layout osdi
	@for corner in tt slow fast ss_bcs; do \
		signoff sim signoff/channel.toml bias_start --corner $$corner --at stop=0.003 \
			--out build/long/bias_start_$$corner || exit 1; \
	done

# outside CI: records of records/channel.toml, extracted ota and ota_in
records: check-cells layout osdi
	signoff sim records/channel.toml resistor_noise --corner tt --out build/records/resistor_noise
	signoff sim records/channel.toml channel_noise --corner tt --out build/records/channel_noise
	signoff sim records/channel.toml channel_sleep --corner tt --out build/records/channel_sleep

linearity: check-cells layout osdi
	$(PYTHON) tools/linearity.py

plots:
	$(PYTHON) doc/plot.py

clean:
	rm -rf build

