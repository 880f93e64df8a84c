# tesmo: one Makefile drives the library (the plan, section 3).
#   make         set-up, build every slice (GDS, LEF), sign-off: the main job
#   make test    set-up, build, the project's tests, and signoff run whole
# Every step writes only under build/; jobs run in parallel by count.

PYTHON  ?= python3
JOBS    ?= $(shell env -u OMP_NUM_THREADS nproc)
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export OMP_NUM_THREADS := 1
# tesmo runs from this checkout (no install of its own, so that two clones never
# share one installed copy); set-up installs only the packages it imports.
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all setup build signoff pytest test pending clean

all: signoff

setup: build/.setup
build/.setup: pyproject.toml
	$(PYTHON) -m pip install -q 'PyYAML>=6' 'klayout>=0.30' 'pytest>=7'
	@mkdir -p build && touch $@

build: setup
	$(PYTHON) -m tesmo.cli build slices/ -j $(JOBS)

pending:
	@echo "== signoff/pending: open items (no release while it holds a row)"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true

signoff: build pending
	signoff run signoff/tesmo.toml

pytest: setup
	$(PYTHON) -m pytest -q

test: build pytest signoff

clean:
	rm -rf build
