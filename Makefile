# Exit-Swing. `make` builds and signs off every cell; `make test` runs the test suite.
# Both install what they use first (Python packages into the current Python 3.11).
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
NPROC    := $(shell nproc)
JOBS     ?= $(NPROC)
export PDK_ROOT
# numpy's BLAS one thread per process, as ngspice: its threads spun against the parallel ngspice
# runs (a loop of dot products took seconds per call on a loaded machine)
export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS = 1
# PDK is not set here: every tool gets it from exitswing.kit.tool_env(), whatever the caller's PDK is.

.PHONY: all setup library test clean

all: library

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -e .

library: setup
	$(PYTHON) -m exitswing.build --jobs $(JOBS)

test: setup
	$(PYTHON) -m pytest -q -rfEsx --junitxml=build/pytest.xml

clean:
	rm -rf build
