# creeptune: quiet delay cells for IHP SG13G2.
#   make        venvs (if missing), every cell built and signed off, reports
#   make test   the test suite: unit tests, then every sign-off check
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
export PYTHONPATH := $(CURDIR)

PY311 ?= $(firstword $(wildcard /root/.pyenv/versions/3.11*/bin/python) $(shell command -v python3.11))
PY312 ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python) $(shell command -v python3.12))
NL := .venv-netlist/bin/python
TOOLS := .venv-tools/bin/python
FLOW := $(TOOLS) -m creeptune.flow

.PHONY: all venvs netlist gds drc lvs pex sim mono xor report views views-check liberty liberty-update liberty-check liberty-cells block mixblock test unit size bench-size bench-ci kit-compare clean
all: venvs
	$(FLOW) all

venvs: $(NL) $(TOOLS)

$(NL): requirements-netlist.txt
	rm -rf .venv-netlist && $(PY311) -m venv .venv-netlist
	.venv-netlist/bin/pip install -q -r requirements-netlist.txt
	touch $@

$(TOOLS): requirements-tools.txt
	rm -rf .venv-tools && $(PY312) -m venv .venv-tools
	.venv-tools/bin/pip install -q -r requirements-tools.txt
	touch $@

netlist: venvs
	$(FLOW) netlist
gds: venvs
	$(FLOW) gds
# each check rebuilds what it reads from source first
drc: gds
	$(FLOW) drc
lvs: netlist gds
	$(FLOW) lvs
pex: netlist gds
	$(FLOW) pex
sim: pex
	$(FLOW) sim
# monotonicity of every PDL's tap codes (typ and slow, both edges)
mono: pex
	$(FLOW) mono
xor: gds
	$(FLOW) xor
report:
	$(FLOW) report
# library views (LEF, Verilog, CDL): `make views` regenerates them and updates
# the committed views/; `make views-check` fails when views/ differs (byte-exact)
# from what the current cells give, or when the LEF does not match the GDS
views: netlist gds
	$(FLOW) views
	cp -R build/views/. views/
views-check: netlist gds
	$(FLOW) views-check
# Liberty (NLDM) at typ/slow/fast from our ngspice benches on the extracted
# netlists: `make liberty` writes build/views/lib, `make liberty-update` copies
# the .lib files to views/lib; `make liberty-check` regenerates and compares
# (numbers within 1 %), re-simulates one arc per cell (10 %) and reads each
# file in OpenSTA
liberty: pex
	$(FLOW) liberty
liberty-update: liberty
	mkdir -p views/lib && cp build/views/lib/*.lib views/lib/
liberty-check: pex
	$(FLOW) liberty-check
# re-characterise only the cells that changed and splice their groups into
# views/lib: `make liberty-cells CELLS=a,b` (liberty-check still compares the
# whole library with a full run)
liberty-cells: pex
	$(TOOLS) -m creeptune.views.liberty characterise --cells $(CELLS) --out build/views/lib_cells
	$(TOOLS) -m creeptune.views.liberty splice build/views/lib_cells views/lib

# pytest: one xdist worker per core (os.sched_getaffinity), each pinned to its
# core; the longest tests first; the damage table once all have run
# (tests/conftest.py)
unit: venvs
	$(NL) -m unittest discover -s tests -p "test_schematics.py"
	$(TOOLS) -m pytest -q --durations=12 -n auto --dist loadgroup tests

# the unit tests run after the sign-off steps so that the tests needing their
# outputs (extracted netlists, regenerated Liberty) run rather than skip; the
# kit comparison fails only when a quiet target has no verdict; the last line
# prints the not-met list (quiet targets, then the CI budget).  Each step
# prints its wall time as "== time <step>: <s> s" (.ci/run sums them up).
timed = s=$$(date +%s); $(2); rc=$$?; echo "== time $(1): $$(( $$(date +%s) - s )) s"; exit $$rc
test: venvs
	@$(call timed,netlist,$(FLOW) netlist)
	@$(call timed,gds,$(FLOW) gds)
	@$(call timed,drc,$(FLOW) drc)
	@$(call timed,lvs,$(FLOW) lvs)
	@$(call timed,pex,$(FLOW) pex)
	@$(call timed,sim,$(FLOW) sim)
	@$(call timed,mono,$(FLOW) mono)
	@$(call timed,xor,$(FLOW) xor)
	@$(call timed,views-check,$(FLOW) views-check)
	@$(call timed,liberty-check,$(FLOW) liberty-check)
	@$(call timed,unit,$(MAKE) --no-print-directory unit)
	@$(call timed,block,$(TOOLS) -m creeptune.block)
	@$(call timed,mixblock,$(TOOLS) -m creeptune.mixblock)
	@$(call timed,kit-compare,$(TOOLS) -m creeptune.kitcompare --test)
	@$(call timed,report,$(FLOW) report)
	@$(TOOLS) -m creeptune.unmet

# place and route tests/cases/block.v, merged GDS through the kit DRC and LVS
block: netlist gds
	$(TOOLS) -m creeptune.block

# kit cells and our v2 cells in the same rows: place and route
# tests/cases/mixed_block.v, placement check from the DEF, kit DRC and LVS
mixblock: netlist gds
	$(TOOLS) -m creeptune.mixblock

# sizing loop (creeptune.size): `make size CELL=ct_csinv_x1 TARGET=300p [CORNER=typ]
# [MAXEVALS=32] [POLISH=24]` writes the chosen sizes to creeptune/cells/sizes.json and
# reports/size_<cell>.md; `make bench-size` times it (reports/bench_size.md)
size: venvs
	$(TOOLS) -m creeptune.size $(CELL) --target-delay $(TARGET) $(if $(CORNER),--corner $(CORNER)) $(if $(MAXEVALS),--maxevals $(MAXEVALS)) --polish $(or $(POLISH),24)
bench-size: venvs
	$(TOOLS) -m creeptune.bench_size

# CI benchmark: this commit's .ci/run against the previous commit's (BASE=rev),
# clean clones on 2 cores each, side by side when the machine has 4 or more;
# writes the ratio to reports/bench_ci.md (creeptune.bench_ci)
bench-ci: venvs
	$(TOOLS) -m creeptune.bench_ci $(if $(BASE),--base $(BASE))

# our cells vs the nearest kit cells, same bench, targets from creeptune/spec.py.
# make test runs `kitcompare --test` (the targets' corners and loads; writes
# build/reports/ only, then prints the not-met list build/reports/unmet.md);
# make kit-compare adds the fast corner and the csinv stages and rewrites the
# committed reports/kit_compare.md
kit-compare: venvs
	$(TOOLS) -m creeptune.kitcompare

clean:
	rm -rf build
