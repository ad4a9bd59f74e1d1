PDK_ROOT ?= /opt/pdk
export PDK_ROOT

PYTHON ?= python3
YOSYS ?= yosys

.PHONY: decoder gmid

# DECODER
decoder: ip/tektrim_decoder.sp

# yosys runs with a short TMPDIR of its own and a time limit (tektrimref/tools.py)
build/decoder/trim_decoder_mapped.v: rtl/trim_decoder.sv rtl/trim_decoder.tcl tektrimref/tools.py
	mkdir -p build/decoder
	YOSYS=$(YOSYS) $(PYTHON) -m tektrimref.tools yosys build/decoder/yosys_output.log \
		-q -l build/decoder/yosys.log -c rtl/trim_decoder.tcl

ip/tektrim_decoder.sp: build/decoder/trim_decoder_mapped.v rtl/decoder_spice.py
	$(PYTHON) rtl/decoder_spice.py $< $@

# STEPS DECKS
# tb/steps.sp, tb/array.sp, tb/tc_steps.sp and tb/tc_array.sp are typed out by their generator and committed
.PHONY: steps-decks
steps-decks:
	$(PYTHON) tb/steps_gen.py

# GM/ID TABLES
gmid:
	$(PYTHON) -m tektrimref.gmid

# SET-UP
.PHONY: setup trim test
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# MAIN JOB
# trims the reference at the typical corner and prints the code, Ibase and the trimmed error
trim: setup decoder layout
	signoff sim signoff/tektrimref.toml trim --corner typ

# TESTS AND SIGN-OFF
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# pytest and the configurations run side by side, each printed whole when all have ended: the analog
# configurations, the plan's targets and the tests fill the cores that the reference's last long runs leave idle.
# signoff divides a configuration's cores among its planted faults; the reference's three faults take 12, so that
# the model fault's three corners run at once, four cores each, rather than in two waves.
FAULT_CORES = 12
test: setup decoder layout
	@start=$$(date +%s); status=0; \
	mkdir -p build/ci; pids=""; \
	$(PYTHON) -m pytest -q tests > build/ci/pytest.log 2>&1 & pids="$$!"; \
	for config in $(CONFIGS); do \
		jobs=""; [ $$config = signoff/tektrimref.toml ] && jobs="-j $(FAULT_CORES)"; \
		signoff run $$jobs $$config > build/ci/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	echo "== pytest"; cat build/ci/pytest.log; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/ci/$$(basename $$config .toml).log; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== wall time $$(( $$(date +%s) - start )) s"; \
	exit $$status

# LAYOUT
.PHONY: layout layout-plot
layout:
	mkdir -p build/layout
	$(PYTHON) layout/tektrim_array.py build/layout/tektrim_array.gds
	$(PYTHON) layout/tektrim_bias.py build/layout/tektrim_bias.gds
	$(PYTHON) layout/tektrim_ctat.py build/layout/tektrim_ctat.gds
	$(PYTHON) layout/tektrim_tc.py build/layout/tektrim_tc.gds
	$(PYTHON) layout/tektrim_tree.py build/layout/tektrim_tree.gds

layout-plot:
	mkdir -p build/layout doc/plots
	$(PYTHON) layout/tektrim_array.py build/layout/tektrim_array.gds --png doc/plots/layout.png
	$(PYTHON) layout/tektrim_bias.py build/layout/tektrim_bias.gds --png doc/plots/bias_layout.png
	$(PYTHON) layout/tektrim_ctat.py build/layout/tektrim_ctat.gds --png doc/plots/ctat_layout.png
	$(PYTHON) layout/tektrim_tc.py build/layout/tektrim_tc.gds --png doc/plots/tc_layout.png
	$(PYTHON) layout/tektrim_tree.py build/layout/tektrim_tree.gds --png doc/plots/tree_layout.png

# DECODER FLOW
# the decoder through the kit's stock OpenROAD flow, timed at slow and fast
.PHONY: flow
flow:
	signoff sim signoff/tektrimref.toml flow --out build/flow

# PRODUCTION TRIM TABLE
# the model bench at the three corners, then the bands of the code-00000 current and their check
.PHONY: trim-table
trim-table: setup decoder layout
	rm -rf build/trim_table
	signoff sim signoff/tektrimref.toml model --corner typ,slow,fast -j 3 --out build/trim_table
	$(PYTHON) -m tektrimref.trim_table build/trim_table tektrimref/trim_table.csv

# DATASHEET PLOTS
# drawn from the logs of the last signoff run, so run make test first
.PHONY: plots
plots:
	$(PYTHON) -m tektrimref.plots

# SECOND OUTPUT
# the second output's production trim at 40 mismatch samples of each corner, with its summary
.PHONY: tc-yield tc-plots
tc-yield: setup decoder layout
	rm -rf build/tc_yield
	signoff sim signoff/tektrimref_targets.toml tc_trim --corner typ,slow,fast --samples 40 --out build/tc_yield || true
	$(PYTHON) -m tektrimref.tc_yield build/tc_yield

# the second output over temperature at TC codes 0, 4, 8, 12 and 15 at typical, then the datasheet's plots
tc-plots: setup decoder layout
	rm -rf build/tc_sweep
	signoff sim signoff/tektrimref_targets.toml tc_sweep --corner typ --out build/tc_sweep
	$(PYTHON) -m tektrimref.plots
