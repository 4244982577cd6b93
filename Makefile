PYTHON ?= python3
CONFIG := signoff/towpath.toml

.PHONY: all deps tables cosim sim plots results layout crossings records test clean

all: cosim

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

tables:
	$(PYTHON) scripts/gmid_sweep.py
	$(PYTHON) scripts/res_sweep.py

cosim:
	rm -rf build/cosim
	mkdir -p build/cosim
	# vlnggen names the library after its first .v argument, so the wrapper is linked in under that suffix
	ln -s ../../rtl/sar_cosim.sv build/cosim/sar_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module sar_cosim ../../rtl/sar_search.sv sar_cosim.v < /dev/null
	test -f build/cosim/sar_cosim.so

# The channel simulates the core as drawn, so the layout comes first
sim: deps cosim layout
	signoff sim $(CONFIG) channel --corner tt --samples 0

# Plots need matplotlib, which CI doesn't install. RUN="..." names the runs' origin in the captions.
plots: cosim layout
	$(PYTHON) scripts/plots.py -j 2 $(if $(RUN),--run "$(RUN)")
	$(PYTHON) scripts/layout_png.py --run "$(or $(RUN),$$(git rev-parse --short HEAD))"

layout:
	$(PYTHON) layout/core.py

# The crossings of the specification's ranges that CI does not run, one run of each bench
CROSSINGS := ss_hot_high,ss_cold_high,ss_cold_1v98,ff_cold_high,ff_hot_1v62_low
crossings: cosim layout
	mkdir -p build
	signoff sim benches/crossings.toml ac stability noise pulse linearity channel --corner $(CROSSINGS) \
		--samples 0 -j $(or $(JOBS),4) --out build/crossings > build/crossings.log 2>&1 || true
	$(PYTHON) scripts/crossings_table.py build/crossings

# Long records on the model: the model bench fits it at the five corners, then scripts/records.py
# runs the linearity, the noise spectrum, the calibration over every code and the tracking on it (doc/records.rst)
CORNERS := tt,ss_hot_low,ss_cold_low,ff_cold_low,ff_hot_high
records: cosim layout
	mkdir -p build
	signoff sim $(CONFIG) model --corner $(CORNERS) -j $(or $(JOBS),4) --out build/records > build/records.log 2>&1
	$(PYTHON) scripts/records.py build/records --output doc/records.rst

# Prints the specification table by corner and the trim table from the last signoff run
results:
	$(PYTHON) scripts/results_table.py
	$(PYTHON) scripts/trim_table.py

test: deps all layout
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG); towpath=$$?; \
	signoff run signoff/core.toml; core=$$?; \
	echo "PENDING (signoff/pending)"; cat signoff/pending; \
	test $$towpath -eq 0 && test $$core -eq 0

clean:
	rm -rf build spec
