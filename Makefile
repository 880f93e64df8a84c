# tesmo: one Makefile drives the library.
#   make         set-up, slices (GDS, LEF), Liberty, the routed block, sign-off: the main job
#   make test    set-up, build, QA, Liberty, the routed block, the project's tests and checks,
#                and signoff run whole
# Steps write under build/, except set-up, which installs the Python packages, and
# lib-commit, which writes lib/ and the models' specify delays in slices/<cell>/<cell>.v;
# jobs run in parallel by count.

PYTHON   ?= python3
JOBS     ?= $(shell env -u OMP_NUM_THREADS nproc)
# characterisation, the block's flow and pytest run on two workers, so that their times are
# the figures for a 2-core machine
LIB_JOBS ?= 2
BLOCK_JOBS ?= 2
PYTEST_JOBS ?= 2
BLOCK_RESULTS := build/block/flow/results/ihp-sg13g2/tesmo_block/base
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS := 1
# tesmo runs from this checkout (no install of its own, so that two clones never
# share one installed copy); set-up installs only the packages it imports.
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

# each step of make test logs its time to build/steps, for CI's budget table
step_start = @mkdir -p build && date +%s > build/.start-$@
step_end = @echo "$@ $$(( $$(date +%s) - $$(cat build/.start-$@) ))" >> build/steps

.PHONY: all setup build qa extract lib lib-commit block specify sumcheck signoff pytest test pending clean

all: signoff

setup: build/.setup
build/.setup: pyproject.toml
	$(PYTHON) -m pip install -q 'setuptools>=70.1' 'PyYAML>=6' 'klayout>=0.30' 'pytest>=7' 'pytest-xdist>=3'
	@mkdir -p build && touch $@

build: setup
	$(step_start)
	$(PYTHON) -m tesmo.cli build slices/ -j $(JOBS)
	$(step_end)

# the QA commands on what is built: pitch, then tesmo pg on every slice, the fabric
# and the routed block (markers in build/qa), and pg's benchmark on 4 x 4 and 8 x 8
qa: build block
	$(step_start)
	$(PYTHON) -m tesmo.cli pitch
	@mkdir -p build/qa
	@for gds in build/gds/tesmo_*.gds; do \
		cell=$$(basename $$gds .gds); \
		$(PYTHON) -m tesmo.cli pg $$gds --spec tests/cases/pg_spec_slices.yaml --cell $$cell \
			--markers build/qa/$$cell.lyrdb > build/qa/$$cell.txt; status=$$?; \
		echo "$$cell: $$(tail -1 build/qa/$$cell.txt)"; \
		test $$status -eq 0 || { cat build/qa/$$cell.txt; exit 1; }; \
	done
	$(PYTHON) -m tesmo.cli pg build/fabric.gds --spec tests/cases/pg_spec.yaml \
		--markers build/qa/fabric.lyrdb
	$(PYTHON) -m tesmo.cli pg build/block/6_final.gds --spec block/pg_spec.yaml \
		--odb build/block/6_final.odb --run-dir build/qa/block --markers build/qa/block.lyrdb
	$(PYTHON) -m tesmo.qa.pg.scale
	$(step_end)

extract: build
	$(step_start)
	signoff extract signoff/tesmo.toml
	$(step_end)

lib: extract
	$(step_start)
	$(PYTHON) -m tesmo.cli char -j $(LIB_JOBS)
	$(step_end)

# after a change that moves the figures: commit lib/ and the models' specify delays
lib-commit: lib
	cp build/liberty/*.lib lib/
	$(PYTHON) -m tesmo.cli specify

# the routed block: ORFS (platform ihp-sg13g2) from block/config.mk, the committed
# LEF and Liberty and the GDS that build draws, run afresh into build/block/flow;
# then the routed block against its source netlist, and the isolation testbench on
# the routed netlist
block: build
	@test -n "$(FLOW_HOME)" || { echo "make block: FLOW_HOME is not set (OpenROAD-flow-scripts)"; exit 2; }
	$(step_start)
	rm -rf build/block && mkdir -p build/block
	$(MAKE) -C build/block -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		TESMO=$(CURDIR) WORK_HOME=$(CURDIR)/build/block/flow NUM_CORES=$(BLOCK_JOBS) \
		> build/block/flow.out 2>&1 || { tail -40 build/block/flow.out; exit 1; }
	cp $(addprefix $(BLOCK_RESULTS)/6_final.,odb gds v) build/block/
	$(PYTHON) -m tesmo.cli routed block/tesmo_block.v build/block/6_final.odb \
		--run-dir build/block/routed --report build/block/routed.md
	$(PYTHON) -m tesmo.cli isolation build/block/6_final.v --run-dir build/block/isolation
	$(step_end)

specify: setup
	$(PYTHON) -m tesmo.cli specify --check

sumcheck: lib
	$(PYTHON) -m tesmo.cli sumcheck --lib-dir build/liberty --pending signoff/pending

pending:
	@echo "== signoff/pending: open items (no release while it holds a row)"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true

signoff: build lib block pending
	$(step_start)
	signoff run signoff/tesmo.toml
	$(step_end)

# no test reads the Liberty that lib writes, so pytest waits only for the extraction;
# each test module runs whole on one worker, so that its fixtures run once
pytest: extract block
	$(step_start)
	$(PYTHON) -m pytest -q -rxX -n $(PYTEST_JOBS) --dist loadscope
	$(step_end)

test: build qa lib block pytest specify sumcheck signoff

clean:
	rm -rf build
