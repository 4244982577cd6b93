PYTHON ?= python3
CONFIG := signoff/towpath.toml

.PHONY: all deps tables cosim sim plots results test clean

all: cosim

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

tables:
	$(PYTHON) scripts/gmid_sweep.py

cosim:
	rm -rf build/cosim
	mkdir -p build/cosim
	# vlnggen names the library after its first .v argument, so the wrapper is linked in under that suffix
	ln -s ../../rtl/sar_cosim.sv build/cosim/sar_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module sar_cosim ../../rtl/sar_search.sv sar_cosim.v < /dev/null
	test -f build/cosim/sar_cosim.so

sim: cosim
	signoff sim $(CONFIG) channel --corner tt --samples 0

# Plots need matplotlib, which CI doesn't install. RUN="..." names the runs' origin in the captions.
plots: cosim
	$(PYTHON) scripts/plots.py -j 2 $(if $(RUN),--run "$(RUN)")

# Prints the specification table by corner from the last signoff run
results:
	$(PYTHON) scripts/results_table.py

test: deps all
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG); status=$$?; echo "PENDING (signoff/pending)"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
