# ------------------------------------------------------------------
# Makefile  Build, sign off and test apposedpairs
# ------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS   := cells/primitives.toml
TABLES  := $(foreach device,nfet_g5v0d10v5 pfet_g5v0d10v5,\
               $(foreach corner,tt_27_3v3 ss_m40_3v0 ff_125_3v6,build/gmid/$(device)_$(corner).csv))

.PHONY: all deps tools tables sizing views hand-model bias-corners allowance probe layouts checks signoff datasheet crossings resistor-study test clean

all: sizing views bias-corners allowance probe checks signoff datasheet

# ------------------------------------------------------------------
# Sizing: gm/ID tables, op-amp sizes and schematic, own checks
# ------------------------------------------------------------------

tables: $(TABLES)

# one sweep writes every table, and a missing table starts it again
$(TABLES) &: apposedpairs/sizing/gmid.py | deps tools
	$(PYTHON) -m apposedpairs.sizing.gmid --out build/gmid

sizing: tables
	$(PYTHON) -m apposedpairs.sizing.opamp --tables build/gmid --out build/opamp

# the committed views must equal the ones just built
views: sizing
	cmp build/opamp/opamp.spice apposedpairs/sizing/opamp.spice
	cmp build/opamp/opamp.sizes.toml apposedpairs/sizing/opamp.sizes.toml

hand-model: tables
	$(PYTHON) -m apposedpairs.checks.hand_model --tables build/gmid --out build/hand_model

bias-corners: tables
	$(PYTHON) -m apposedpairs.sizing.bias_corners --tables build/gmid --out build/bias_corners.rst
	cmp build/bias_corners.rst doc/bias_corners.rst

# loop gain with the wiring allowance and R(T), a design check of the phase budget
allowance: tables
	$(PYTHON) -m apposedpairs.checks.allowance --tables build/gmid --runs build/allowance --out build/allowance.rst
	cmp build/allowance.rst doc/allowance.rst

# the ac bench's probe against a loop broken by L and C, at tt_27_3v3
probe: deps tools
	$(PYTHON) -m apposedpairs.checks.probe --runs build/probe

# ------------------------------------------------------------------
# Layouts and schematics of the primitives
# ------------------------------------------------------------------

layouts: deps tools
	$(PYTHON) -m apposedpairs.build $(CELLS) --out build

# centroid of every matched group and the ring around every pair and array
checks: layouts
	@status=0; \
	for cell in pair_w2_l1_u4 pair_w6_l2_u8 sinks_n_w3_l8 mirror_n_1to2 mirror_p_1to1 cap_pair_4u; do \
	    $(PYTHON) -m apposedpairs.checks.centroid build/gds/$$cell.gds cells/$$cell.design.toml || status=1; \
	done; \
	for cell in pair_w2_l1_u4 pair_w6_l2_u8 sinks_n_w3_l8 mirror_n_1to2 mirror_p_1to1; do \
	    $(PYTHON) -m apposedpairs.checks.guard_ring build/gds/$$cell.gds cells/$$cell.design.toml || status=1; \
	done; \
	exit $$status

# ------------------------------------------------------------------
# Sign-off, every configuration whole
# ------------------------------------------------------------------

signoff: layouts
	@status=0; \
	for config in $(CONFIGS); do \
	    log=build/$$(basename $$config .toml).signoff.txt; \
	    $(SIGNOFF) run $$config | tee $$log; \
	    tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	exit $$status

# first page of the op-amp datasheet, from the last run of signoff/opamp.toml
datasheet:
	$(PYTHON) -m apposedpairs.checks.datasheet --run build/signoff/opamp --limits signoff/opamp.limits.toml --out build/opamp_datasheet.rst
	cmp build/opamp_datasheet.rst doc/opamp_datasheet.rst

# ------------------------------------------------------------------
# Studies outside CI: the op-amp's benches at more corners
# ------------------------------------------------------------------

# A missed row ends a run in SIGNOFF FAIL, which a study lists; only a
# run that did not end at all stops the target.  The run folder is
# removed first, so the page is never written from an earlier run.
STUDY_VERDICT := '^SIGNOFF \(PARTIAL\|FAIL\)'

crossings: deps tools
	rm -rf build/signoff/opamp-crossings
	mkdir -p build
	$(SIGNOFF) run studies/crossings/opamp.toml --only spec | tee build/opamp-crossings.signoff.txt
	tail -n 1 build/opamp-crossings.signoff.txt | grep -q $(STUDY_VERDICT)
	$(PYTHON) -m apposedpairs.studies.crossings --run build/signoff/opamp-crossings --out build/crossings.rst
	cmp build/crossings.rst doc/crossings.rst

resistor-study: deps tools
	rm -rf build/signoff/opamp-modeled build/signoff/opamp-rt
	$(PYTHON) -m apposedpairs.studies.resistor_tc prepare --out build/studies/resistor
	@for variant in modeled rt; do \
	    log=build/opamp-$$variant.signoff.txt; \
	    $(SIGNOFF) run build/studies/resistor/$$variant/opamp.toml --only spec | tee $$log; \
	    tail -n 1 $$log | grep -q $(STUDY_VERDICT) || exit 1; \
	done
	$(PYTHON) -m apposedpairs.studies.resistor_tc page --modeled build/signoff/opamp-modeled --rt build/signoff/opamp-rt --out build/resistor_study.rst
	cmp build/resistor_study.rst doc/resistor_study.rst

# ------------------------------------------------------------------
# Tests of the project's own code
# ------------------------------------------------------------------

# pytest, then the hand model of the sizing against ngspice
test: deps tables
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m apposedpairs.checks.hand_model --tables build/gmid --out build/hand_model

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

tools:
	@for tool in ngspice magic netgen klayout $(SIGNOFF); do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool (see README)"; exit 1; }; \
	done
	@$(PYTHON) -c "import klayout.db, jinja2" || { echo "missing Python packages: pip install -r requirements.txt"; exit 1; }

clean:
	rm -rf build
