# PROJECT
.PHONY: all chain test clean

CONFIG := signoff/plexflash.toml

all: cosim extracted model

chain: packages cosim extracted model
	signoff sim $(CONFIG) chain --corner tt --samples 0

test: packages cosim extracted model
	python3 -m pytest -q tests
	signoff run $(CONFIG) -j $$(nproc)
	signoff run signoff/comp_bank.toml -j $$(nproc)

clean:
	rm -rf build

# PYTHON PACKAGES
.PHONY: packages

PACKAGES_DONE := build/requirements.installed

packages: $(PACKAGES_DONE)

# For a user who cannot write the interpreter's own site-packages, pip falls back to a user installation.
$(PACKAGES_DONE): requirements.txt
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(dir $@) && cp requirements.txt $@

# LOGIC
.PHONY: cosim

COSIM_DIR := build/cosim
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
COSIM_SHIM := $(dir $(VLNGGEN))src
LOGIC_RTL := rtl/cal_fsm_cosim.sv rtl/cal_fsm.sv

cosim: $(COSIM_DIR)/cal_fsm_cosim.so

# The stock shim shifts an int, so bits 32 and up of dout would alias bits 0
# to 25. A widened copy under src/ is found first on ngspice's source path.
# vlnggen names the library after a .v file and gets none, hence the rename.
# Paths stay relative and in lower case because ngspice may fold their case.
$(COSIM_DIR)/cal_fsm_cosim.so: $(LOGIC_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)/src
	cp -r $(COSIM_SHIM)/ngspice $(COSIM_SHIM)/verilator_main.cpp $(COSIM_DIR)/src/
	sed 's/(1 << /(1ULL << /g' $(COSIM_SHIM)/verilator_shim.cpp >$(COSIM_DIR)/src/verilator_shim.cpp
	! grep -q '(1 << ' $(COSIM_DIR)/src/verilator_shim.cpp
	cd $(COSIM_DIR) && ngspice -b $(VLNGGEN) -- $(addprefix ../../,$(LOGIC_RTL)) --top-module cal_fsm_cosim >vlnggen.log 2>&1
	mv $(COSIM_DIR)/.so $@

# MODEL
.PHONY: model

MODEL_OSDI := build/osdi/plexflash_model.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): va/plexflash_model.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# CROSSINGS
.PHONY: crossing

# Shortest bench of each block at the crossing corners, outside CI. Every run goes on after a
# failed one, and the target fails at the end if any did.
CROSSING_CORNERS := ss_cold ff_hot_1v08 ss_cold_bcs ff_hot_wcs
CROSSING_DECKS := tests/cases/comparator_trim.sp tests/cases/mux_gate.sp tests/cases/enable_switch.sp \
	tests/cases/ref_taps.sp tests/cases/attenuator.sp

crossing:
	@status=0; \
	for deck in $(CROSSING_DECKS); do \
		for corner in $(CROSSING_CORNERS); do \
			echo "== $$deck $$corner"; \
			scripts/run_block.sh $$corner $$deck || status=1; \
		done; \
	done; \
	exit $$status

# TRIM CODES
.PHONY: bank-corners

# bank_step on the extracted bank at trim codes 0, 64 and 127, at tt and at ss_cold's and
# ff_hot's process and passives with every pairing of 1.08 and 1.32 V and -40 and 85 C, outside
# CI. The ramp runs from 0.2 V to 0.8 V at every code, because the ends of the trim move the trip
# points by about 0.1 V at vc, and at ff and 1.08 V code 64 trips below the CI ramp's 0.4 V.
# Every run goes on after a failed one, and the target fails at the end if any run failed or
# missed the latency row.
BANK_RUNS := build/bank_corners
BANK_SIM := signoff sim signoff/comp_bank.toml bank_step --samples 0 -j 3 --at code=0,64,127 \
	--at vc_low=0.2 --at vc_high=0.8

bank-corners: extracted
	rm -rf $(BANK_RUNS) && mkdir -p $(BANK_RUNS)
	@status=0; \
	$(BANK_SIM) --corner tt --out $(BANK_RUNS)/tt || status=1; \
	$(BANK_SIM) --corner ss_cold,ff_hot --at vdd=1.08,1.32 --at temp=-40,85 --out $(BANK_RUNS)/sweep || status=1; \
	for run in $(BANK_RUNS)/*/spec/bank_step/*; do \
		test -f $$run/run.sp || { status=1; continue; }; \
		latency=$$(sed -n 's/^latency_ns = //p' $$run/post.log 2>/dev/null); \
		cat $$run/run.sp $$run/run.log 2>/dev/null | awk -v latency="$${latency:-failed}" \
			'/^\* run at / { gsub(/,/, ""); condition = $$4 " " $$5 " V " $$7 " C " (NF >= 12 ? $$10 "/" $$12 : "typ/typ") } \
			/^\.param code=/ { split($$2, pair, "="); code = pair[2] + 0 } \
			/^slice [0-6] trips at / { trips = trips sprintf(" %.1f/%.1f", 1000 * $$5, 1000 * $$9) } \
			END { printf "%-24s %4s %8s %s\n", condition, code, latency, trips }'; \
	done > $(BANK_RUNS)/table.txt; \
	echo; \
	echo "process, supply, temperature, res/cap, code, latency (ns),"; \
	echo "trip points of slices 0 to 6 rising/falling (mV at vc)"; \
	sort -k1,1 -k2,2n -k4,4n -k7,7n $(BANK_RUNS)/table.txt; \
	exit $$status

# MODEL CHECK
.PHONY: model-check

# The model and enob benches at the three corners, outside CI (benches/model_check.toml).
MODEL_RUNS := build/model_check

model-check: packages cosim extracted model
	rm -rf $(MODEL_RUNS)
	@status=0; \
	for bench in model enob; do \
		signoff sim benches/model_check.toml $$bench --samples 0 -j 3 --out $(MODEL_RUNS)/$$bench || status=1; \
	done; \
	exit $$status

# SUPPLY SHIFT
.PHONY: supply-shift

# Calibrated thresholds at 1.16, 1.20 and 1.24 V with the codes of a calibration at 1.2 V, at tt,
# outside CI: the ripple bench calibrates, and scripts/supply_shift.py holds its codes.
SUPPLY_RUNS := build/supply_shift

supply-shift: cosim extracted
	rm -rf $(SUPPLY_RUNS)
	signoff sim $(CONFIG) ripple --corner tt --samples 0 --out $(SUPPLY_RUNS)
	python3 scripts/supply_shift.py $(SUPPLY_RUNS)/spec/ripple/tt --spiceinit $(SUPPLY_RUNS)/spice

# LAYOUT
.PHONY: layout layout-picture

KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# -zz rather than -b: batch mode skips the autorun macros, which load the kit's PCell libraries.
# The script runs on every call, since it takes seconds and a patched copy may carry old times.
layout:
	test -d $(KIT_KLAYOUT)/tech
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r scripts/layout_bank.py

layout-picture: layout
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r scripts/layout_png.py

# EXTRACTED NETLIST
.PHONY: extracted

# Magic's netlist has a device for every finger. Benches simulate the merged copy, in which
# exactly parallel fingers are one instance with m. Magic's netlist is extracted with the
# configuration's own netlist taken away and kept in its own folder, because signoff extract
# otherwise copies the merged netlist to build/extracted/comp_bank.spice.
extracted: layout
	signoff extract signoff/comp_bank.toml comp_bank -D simulated= --to build/extracted/magic
	python3 scripts/merge_extracted.py build/extracted/magic/comp_bank.spice build/extracted/comp_bank_merged.spice
