PDK_ROOT ?= /opt/pdk
export PDK_ROOT

PYTHON ?= python3
YOSYS ?= yosys

.PHONY: decoder gmid

# DECODER
decoder: ip/tektrim_decoder.sp

build/decoder/trim_decoder_mapped.v: rtl/trim_decoder.sv rtl/trim_decoder.tcl
	mkdir -p build/decoder
	TMPDIR=/tmp $(YOSYS) -q -l build/decoder/yosys.log -c rtl/trim_decoder.tcl

ip/tektrim_decoder.sp: build/decoder/trim_decoder_mapped.v rtl/decoder_spice.py
	$(PYTHON) rtl/decoder_spice.py $< $@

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

test: setup decoder layout
	@start=$$(date +%s); status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== wall time $$(( $$(date +%s) - start )) s"; \
	exit $$status

# LAYOUT
.PHONY: layout layout-plot
layout:
	mkdir -p build/layout
	$(PYTHON) layout/tektrim_array.py build/layout/tektrim_array.gds

layout-plot:
	mkdir -p build/layout doc/plots
	$(PYTHON) layout/tektrim_array.py build/layout/tektrim_array.gds --png doc/plots/layout.png

# DATASHEET PLOTS
# drawn from the logs of the last signoff run, so run make test first
.PHONY: plots
plots:
	$(PYTHON) -m tektrimref.plots
