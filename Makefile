# ------------------------------------------------------------------
# Makefile  Build, sign off and test apposedpairs
# ------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := signoff/primitives.toml
TABLES  := cells/primitives.toml

.PHONY: all deps layouts signoff tables test tools clean

all: signoff

# ------------------------------------------------------------------
# Layouts and schematics
# ------------------------------------------------------------------

layouts: deps tools
	$(PYTHON) -m apposedpairs.build $(TABLES) --out build

# ------------------------------------------------------------------
# Sign-off, every configuration whole
# ------------------------------------------------------------------

signoff: layouts
	@status=0; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config | tee build/$$(basename $$config .toml).signoff.txt; \
	    tail -n 1 build/$$(basename $$config .toml).signoff.txt | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	exit $$status

# ------------------------------------------------------------------
# gm/ID tables of the thick-oxide devices
# ------------------------------------------------------------------

tables:
	$(PYTHON) -m apposedpairs.sizing.gmid --out build/gmid

# ------------------------------------------------------------------
# Tests of the project's own code
# ------------------------------------------------------------------

test: deps
	$(PYTHON) -m pytest -q tests

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

tools:
	@for tool in ngspice magic netgen klayout $(SIGNOFF); do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool (see README)"; exit 1; }; \
	done
	@$(PYTHON) -c "import klayout.db, jinja2" || { echo "missing Python packages: pip install -r requirements.txt"; exit 1; }

clean:
	rm -rf build
