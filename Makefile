# urlac build and checks

PYTHON ?= python3
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export TMPDIR ?= /tmp

STAMP := build/.installed
BLOCK := build/block

.PHONY: all cells views sizing extracted bound characterise lib block d-check compare test toggle toggle-kit toggle-picture drivers latches signoff check clean

all: cells

# Install the Python packages that the generator and the tests import
$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet --no-cache-dir -e ".[test]"
	@mkdir -p $(dir $@) && touch $@

# Draw every cell: GDS into build/gds, LEF into lef/ and the bank's netlist into block/ for committing
cells: $(STAMP)
	$(PYTHON) -m urlac.layout.build --gds build/gds --lef lef
	$(PYTHON) block/bank.py --out block/bank.v

# Draw again with the LEF in build/lef, which signoff compares with lef/
views: $(STAMP)
	@start=$$(date +%s); $(PYTHON) -m urlac.layout.build --gds build/gds --lef build/lef || exit $$?; \
	echo "stage views: $$(( $$(date +%s) - start )) s"

# Size the cells again into build/rules, which signoff compares with rules/sizing.yaml
sizing: $(STAMP)
	@start=$$(date +%s); $(PYTHON) -m urlac.sizing --out build/rules/sizing.yaml --runs build/sizing --jobs $$(nproc) || exit $$?; \
	echo "stage sizing: $$(( $$(date +%s) - start )) s"

# Extract the characterised cells, for the characteriser and the benches that the tests run
extracted: views
	@start=$$(date +%s); signoff extract signoff/urlac.toml inv_1 inv_4 buf_2 tiehl wplatch pglatch lcbso_4 lcbcvsl_4 > build/extract.log 2>&1 || { tail -n 20 build/extract.log; exit 1; }; \
	echo "stage extracted: $$(( $$(date +%s) - start )) s"

# Find the D-pin bound of each driver again into build/rules, which signoff compares with rules/d_bound.yaml
bound: extracted
	@start=$$(date +%s); $(PYTHON) -m urlac.characterise.bound --out build/rules/d_bound.yaml --runs build/bound --jobs $$(nproc) \
	  > build/bound.log 2>&1 || { tail -n 20 build/bound.log; exit 1; }; grep -v ' ns pulse: ' build/bound.log; \
	echo "stage bound: $$(( $$(date +%s) - start )) s"

CHARACTERISE = $(PYTHON) -m urlac.characterise --out build/lib --runs build/char --jobs $$(nproc)

# Characterise the extracted cells into build/lib, and write the models' delays from lib/ into build/cells;
# signoff compares both with the committed views
characterise: extracted
	@start=$$(date +%s); $(CHARACTERISE) || exit $$?; \
	$(PYTHON) -m urlac.characterise.specify --lib lib --out build/cells > /dev/null || exit $$?; \
	echo "stage characterise: $$(( $$(date +%s) - start )) s (line 900 s with the bound)"

# Commit the characterised Liberty, then write the models' delays from it; the committed Liberty
# is not read before it is replaced, so a newly characterised cell needs no entry in it yet
lib: extracted
	$(CHARACTERISE)
	mkdir -p lib && cp build/lib/*.lib lib/
	$(PYTHON) -m urlac.characterise.specify --lib lib --out cells

# Place and route the register bank on the drawn cells, and stream its GDS
block: views
	@start=$$(date +%s); mkdir -p $(BLOCK) && \
	$(PYTHON) block/bank.py --out $(BLOCK)/bank.v || exit $$?; \
	NUM_CORES=$$(nproc) BLOCK_DIR=$(BLOCK) openroad -no_init -exit block/flow.tcl > $(BLOCK)/flow.log 2>&1; \
	status=$$?; grep '^block:' $(BLOCK)/flow.log; \
	if [ $$status -ne 0 ]; then tail -n 30 $(BLOCK)/flow.log; echo "block: openroad failed, see $(BLOCK)/flow.log"; exit 1; fi; \
	$(PYTHON) block/stream.py --def $(BLOCK)/bank.def --out $(BLOCK)/bank.gds || exit $$?; \
	echo "stage block: $$(( $$(date +%s) - start )) s"

# Check the wplatch D pins of the routed bank: every driver's max_fanout and the wire on each D pin
d-check: block
	@start=$$(date +%s); $(PYTHON) block/d_check.py || exit $$?; \
	echo "stage d-check: $$(( $$(date +%s) - start )) s"

# Set lcbso_4, lcbcvsl_4 and the kit's sg13g2_LevelUp side by side at 50 fF and at the routed bank's largest
# buffered clock load, and simulate each buffer entry a second way; both records go to build/benches/lcb_compare
COMPARE = $(PYTHON) benches/lcb_compare.py --jobs $$(nproc) && $(PYTHON) benches/lcb_second.py --jobs $$(nproc)

compare: d-check extracted
	@start=$$(date +%s); $(COMPARE) || exit $$?; \
	echo "stage compare: $$(( $$(date +%s) - start )) s"

# Run the toggle bench on a latch at several corners side by side: $(call toggle_at,LATCH,CORNERS)
toggle_at = mkdir -p build/toggle; status=0; pids=; \
	for corner in $(2); do \
	  $(PYTHON) benches/toggle.py $(1) --corner $$corner > build/toggle/$(1)_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(2); do grep -v '^toggle:' build/toggle/$(1)_$$corner.log | sed "s/^/$$corner: /"; done; \
	exit $$status

# Toggle wplatch and pglatch at the three sign-off corners, as signoff run does; the tests read
# the records in build/toggle/wplatch and build/toggle/pglatch
CORNERS := typ_1p20V_3p30V_25C slow_1p08V_3p00V_125C fast_1p32V_3p60V_m40C

toggle: $(STAMP)
	@$(call toggle_at,wplatch,$(CORNERS))
	@$(call toggle_at,pglatch,$(CORNERS))

# Toggle the kit's sg13g2_dlhq_1 at its 1.2 V corners, as context for doc/use_cases.rst
toggle-kit: $(STAMP)
	@$(call toggle_at,dlhq_1,typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C)

# Draw doc/toggle_wplatch.png, the windows against rate, from the three corners' records in
# build/toggle/wplatch; the picture is committed
toggle-picture: $(STAMP)
	$(PYTHON) -m pip install --quiet --no-cache-dir -e ".[picture]"
	$(PYTHON) benches/toggle_picture.py --out doc/toggle_wplatch.png

# Time inv_1, inv_4 and buf_2 beside the kit's thin-oxide drivers at the typical corner, for doc/cells.rst
drivers: $(STAMP)
	$(PYTHON) benches/drivers.py

# Set wplatch and pglatch beside the kit's sg13g2_dlhq_1 for doc/use_cases.rst, from the committed Liberty
# and the toggle records that signoff run (or make toggle) and make toggle-kit write
latches: $(STAMP)
	$(PYTHON) benches/latches.py

test: $(STAMP)
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests || exit $$?; \
	echo "stage tests: $$(( $$(date +%s) - start )) s"

signoff: block sizing bound characterise
	signoff run signoff/urlac.toml

# signoff runs before the unit tests, because its toggle bench writes the records that they read
check: block sizing bound characterise
	@status=0; $(PYTHON) block/d_check.py || status=1; \
	start=$$(date +%s); { $(COMPARE); } || status=1; echo "stage compare: $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); signoff run signoff/urlac.toml || status=$$?; \
	echo "stage signoff: $$(( $$(date +%s) - start )) s (line 1500 s)"; \
	$(MAKE) --no-print-directory test || status=1; \
	echo; echo "Open items in signoff/pending:"; grep -v '^\s*\(#\|$$\)' signoff/pending; exit $$status

clean:
	rm -rf build
