# dustack: FSCL cells for IHP SG13G2

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
KIT := $(PDK_ROOT)/ihp-sg13g2
# numpy and ngspice each on one thread, as the cores are shared among runs
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1
PYTHON ?= .venv/bin/python
# Workers of every parallel step: the cores that this process may use, or JOBS=N on the command line.
# nproc would follow the OMP_NUM_THREADS exported above, so it runs without it
ifndef JOBS
JOBS := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
endif
BUILD := build
GENERATOR := $(BUILD)/generator/dustack-gen
TEMPLATE := template/dustack.toml

ROW_CELLS := buf_x1 buf_x2 and2_x1 and3_x1 cmos2fscl fscl2cmos tie tap fill_2 fill_3 fill_4
FIXED_SITES_fill_2 := 2
FIXED_SITES_fill_3 := 3
FIXED_SITES_fill_4 := 4
RLIMIT := 200000000
TOTAL := 300000000
SEED := 1

SETUP_DONE := .venv/setup.done
DEBIAN_MISSING := $(shell scripts/setup --missing)

CORNERS := typ_3p30V_27C slow_3p00V_125C fast_3p60V_m40C

GDS := $(ROW_CELLS:%=$(BUILD)/gds/%.gds)
BUILT_LEF := $(ROW_CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/dustack_site.lef
NETLISTS := $(ROW_CELLS:%=$(BUILD)/extracted/%.spice)
LIBS := $(CORNERS:%=$(BUILD)/lib/dustack_%.lib)
MODELS := $(ROW_CELLS:%=$(BUILD)/verilog/%.v)

.PHONY: all setup environment generator gds lef extract char lib datasheet check check-template check-solver check-paths
.PHONY: check-wiring check-caps unit block study
.PHONY: signoff pending clean FORCE
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: environment gds $(BUILT_LEF) extract char

# SET-UP
# The set-up runs again when a Debian package is missing or the Python requirements change
environment: $(SETUP_DONE)

$(SETUP_DONE): requirements.txt scripts/setup $(if $(DEBIAN_MISSING),FORCE)
	scripts/setup

setup:
	scripts/setup

FORCE:

# GENERATOR
generator: $(GENERATOR)

# A build folder configured for another copy of the project is started afresh
$(GENERATOR): $(SETUP_DONE) generator/CMakeLists.txt $(wildcard generator/src/*) $(wildcard generator/tests/*)
	@mkdir -p $(BUILD)
	@grep -qsx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)/generator' $(BUILD)/generator/CMakeCache.txt || rm -rf $(BUILD)/generator
	cmake -S generator -B $(BUILD)/generator -DCMAKE_BUILD_TYPE=Release -DDUSTACK_PYTHON=$(abspath $(PYTHON)) > $(BUILD)/generator.cmake.log
	cmake --build $(BUILD)/generator -j $(JOBS) > $(BUILD)/generator.build.log

# CELLS
# The generator writes each cell's LEF beside its GDS, and the site LEF comes with them
# The three-level cell builds longest, so it starts first and the other workers share the rest
gds: $(BUILD)/gds/and3_x1.gds $(GDS) $(BUILD)/lef/dustack_site.lef

$(BUILD)/gds/%.gds: cells/$$*/$$*.cdl $(TEMPLATE) $(GENERATOR)
	@mkdir -p $(BUILD)/gds $(BUILD)/lef $(BUILD)/solver
	$(GENERATOR) --cell $* --cdl $< --template $(TEMPLATE) --kit $(KIT) \
	    --gds $@ --lef $(BUILD)/lef/$*.lef --solver $(BUILD)/solver \
	    --rlimit $(RLIMIT) --total $(TOTAL) --seed $(SEED) $(if $(FIXED_SITES_$*),--sites $(FIXED_SITES_$*))

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds
	@test -f $@

$(BUILD)/lef/dustack_site.lef: $(TEMPLATE) $(GENERATOR)
	$(GENERATOR) --template $(TEMPLATE) --kit $(KIT) --site-lef $@

# Committed LEF views are refreshed from the built ones
lef: $(BUILT_LEF)
	@mkdir -p lef
	cp $(BUILT_LEF) lef/

# EXTRACTION
extract: $(NETLISTS)

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds cells/$$*/$$*.cdl
	signoff extract signoff/dustack.toml $*

# CHARACTERISATION
# One ngspice process for each cell and corner, and one for each chain of the path check, in one pool; the
# Liberty files, the Verilog models and the chain delays are written together
CHAINS := $(BUILD)/char/chains.json

char: $(LIBS) $(MODELS) $(CHAINS)

$(LIBS) $(MODELS) $(CHAINS) &: $(NETLISTS) $(wildcard char/*.py) checks/paths/chains.py char/cells.toml \
        signoff/dustack.toml signoff/dustack.limits.toml $(foreach cell,$(ROW_CELLS),cells/$(cell)/$(cell).v) \
        $(ROW_CELLS:%=lef/%.lef)
	$(PYTHON) char/characterise.py --jobs $(JOBS) --cells $(ROW_CELLS)

# Committed Liberty and Verilog views are refreshed from the built ones
lib: $(LIBS) $(MODELS)
	@mkdir -p lib
	cp $(LIBS) lib/
	for cell in $(ROW_CELLS); do cp $(BUILD)/verilog/$$cell.v cells/$$cell/$$cell.v; done

# BLOCK
# The first placed and routed block, on the committed views; its GDS holds the cells as built in build/gds
BLOCK := $(BUILD)/block
BLOCK_THREADS ?= $(JOBS)
TECH_LEF := $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

block: $(BLOCK)/dustack_block.gds

$(BLOCK)/dustack_block.odb $(BLOCK)/dustack_block.def &: block/flow.tcl block/dustack_block.v \
        $(ROW_CELLS:%=lef/%.lef) lef/dustack_site.lef lib/dustack_typ_3p30V_27C.lib
	@mkdir -p $(BLOCK)
	BLOCK_THREADS=$(BLOCK_THREADS) openroad -no_init -exit block/flow.tcl > $(BLOCK)/flow.log 2>&1 \
	    || { tail -n 20 $(BLOCK)/flow.log; exit 1; }

$(BLOCK)/dustack_block.gds: $(BLOCK)/dustack_block.def block/merge.py $(GDS) $(SETUP_DONE)
	$(PYTHON) block/merge.py --def $< --lef $(TECH_LEF) lef/dustack_site.lef $(ROW_CELLS:%=lef/%.lef) \
	    --gds $(GDS) --lyp $(KIT)/libs.tech/klayout/tech/sg13g2.lyp --out $@

# OWN CHECKS
# The template check reads what is built and builds nothing, so that a fault copy rebuilds one cell only
check-template: $(SETUP_DONE)
	$(PYTHON) checks/template/check_template.py --template $(TEMPLATE) --kit $(KIT) \
	    --gds $(BUILD)/gds --lef $(BUILD)/lef --site $(BUILD)/lef/dustack_site.lef $(ROW_CELLS)

# The solver check holds each cell's z3 record to a CP-SAT model of its problem file
check-solver: $(SETUP_DONE)
	$(PYTHON) checks/solver/check_solver.py --solver $(BUILD)/solver $(ROW_CELLS)

# Wiring capacitance of each differential pair, from the extracted netlists
check-wiring: $(NETLISTS)
	$(PYTHON) checks/wiring/pair_caps.py --extracted $(BUILD)/extracted $(ROW_CELLS)

# Total capacitance of each output pair at its operating point, in ngspice on the extracted netlists
check-caps: $(NETLISTS) $(SETUP_DONE)
	$(PYTHON) checks/wiring/output_caps.py --extracted $(BUILD)/extracted --work $(BUILD)/caps $(ROW_CELLS)

# OpenSTA on the committed Liberty against the ngspice chains of the extracted cells
check-paths: $(CHAINS)
	$(PYTHON) checks/paths/check_paths.py --chains $(CHAINS) --lib lib --work $(BUILD)/paths $(ROW_CELLS)

# STUDY CELLS
# The schematics of template/study, each built with the row cells' limits into build/study/NAME/ and held to the
# solver check; make check does not run them
STUDY := $(basename $(notdir $(wildcard template/study/*.cdl)))

study: $(STUDY:%=$(BUILD)/study/%/solver.txt)

$(BUILD)/study/%/solver.txt: template/study/%.cdl $(TEMPLATE) $(GENERATOR) checks/solver/check_solver.py
	@mkdir -p $(@D)
	cell=$$(awk 'toupper($$1) == ".SUBCKT" { print $$2; exit }' $<); \
	$(GENERATOR) --cell $$cell --cdl $< --template $(TEMPLATE) --kit $(KIT) --gds $(@D)/$$cell.gds \
	    --lef $(@D)/$$cell.lef --solver $(@D) --rlimit $(RLIMIT) --total $(TOTAL) --seed $(SEED) && \
	$(PYTHON) checks/solver/check_solver.py --solver $(@D) $$cell > $@.part; status=$$?; cat $@.part; \
	[ $$status -eq 0 ] && mv $@.part $@

# TESTS AND SIGN-OFF
unit: $(SETUP_DONE) $(GENERATOR)
	cd $(BUILD)/generator && ctest --output-on-failure -j $(JOBS)
	$(PYTHON) -m pytest -q -n $(JOBS) tests/python

# The datasheets of every logic cell are refreshed from the last sign-off run, characterisation and path check
datasheet:
	$(PYTHON) char/datasheet.py

# Each step prints its own time for the CI budget in doc/ci.rst. The build steps do nothing after a plain make.
check:
	@echo "check: $(JOBS) workers"
	@for step in environment unit gds check-template check-solver extract check-wiring check-caps char check-paths block pending signoff; do \
	    start=$$(date +%s); \
	    $(MAKE) -j$(JOBS) --no-print-directory $$step || exit 1; \
	    echo "step $$step: $$(( $$(date +%s) - start )) s"; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@grep -v -E '^[[:space:]]*(#|$$)' signoff/pending

signoff:
	signoff run signoff/dustack.toml

clean:
	rm -rf $(BUILD)
