# urlac build and checks

PYTHON ?= python3
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export TMPDIR ?= /tmp

STAMP := build/.installed

.PHONY: all cells views test signoff check clean

all: cells

# Install the Python packages that the generator and the tests import
$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet --no-cache-dir -e ".[test]"
	@mkdir -p $(dir $@) && touch $@

# Draw every cell: GDS into build/gds, LEF into lef/ for committing
cells: $(STAMP)
	$(PYTHON) -m urlac.layout.build --gds build/gds --lef lef

# Draw again with the LEF in build/lef, which signoff compares with lef/
views: $(STAMP)
	@start=$$(date +%s); $(PYTHON) -m urlac.layout.build --gds build/gds --lef build/lef || exit $$?; \
	echo "stage views: $$(( $$(date +%s) - start )) s"

test: $(STAMP)
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests || exit $$?; \
	echo "stage tests: $$(( $$(date +%s) - start )) s"

signoff: views
	signoff run signoff/urlac.toml

check: views test
	@start=$$(date +%s); status=0; signoff run signoff/urlac.toml || status=$$?; \
	echo "stage signoff: $$(( $$(date +%s) - start )) s"; \
	echo; echo "Open items in signoff/pending:"; grep -v '^\s*\(#\|$$\)' signoff/pending; exit $$status

clean:
	rm -rf build
