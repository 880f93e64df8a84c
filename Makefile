# tesmo: one Makefile drives the library.
#   make         set-up, slices (GDS, LEF), Liberty, sign-off: the main job
#   make test    set-up, build, Liberty, the project's tests and checks, and signoff run whole
# Every step writes only under build/; jobs run in parallel by count.

PYTHON   ?= python3
JOBS     ?= $(shell env -u OMP_NUM_THREADS nproc)
# characterisation runs on two workers, so that its time is the figure for a 2-core machine
LIB_JOBS ?= 2
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS := 1
# tesmo runs from this checkout (no install of its own, so that two clones never
# share one installed copy); set-up installs only the packages it imports.
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all setup build lib lib-commit specify sumcheck signoff pytest test pending clean

all: signoff

setup: build/.setup
build/.setup: pyproject.toml
	$(PYTHON) -m pip install -q 'PyYAML>=6' 'klayout>=0.30' 'pytest>=7'
	@mkdir -p build && touch $@

build: setup
	$(PYTHON) -m tesmo.cli build slices/ -j $(JOBS)

lib: build
	@start=$$(date +%s); \
	signoff extract signoff/tesmo.toml && \
	$(PYTHON) -m tesmo.cli char -j $(LIB_JOBS) && \
	echo "make lib: typ and slow, $(LIB_JOBS) jobs, $$(( $$(date +%s) - start )) s"

# after a change that moves the figures: commit lib/ and the models' specify delays
lib-commit: lib
	cp build/lib/*.lib lib/
	$(PYTHON) -m tesmo.cli specify

specify: setup
	$(PYTHON) -m tesmo.cli specify --check

sumcheck: lib
	$(PYTHON) -m tesmo.cli sumcheck --lib-dir build/lib --pending signoff/pending

pending:
	@echo "== signoff/pending: open items (no release while it holds a row)"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true

signoff: build lib pending
	signoff run signoff/tesmo.toml

pytest: lib
	$(PYTHON) -m pytest -q

test: build lib pytest specify sumcheck signoff

clean:
	rm -rf build
