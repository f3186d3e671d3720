# recast-pga
# Every target and bench post runs the virtual environment's Python, since the system's own
# may be marked externally managed and refuse pip.
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := gain pm_core pm_inverter pm_vmid pm_vmid_any offset noise thd thd_550k power startup function \
  decoder code_settle vmid_drive psrr wake off_current open_pins model

.PHONY: all deps gmid layout model typical check test signoff offset-300 crossings plots spectra datasheet clean

all: gmid

deps: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# gm/ID tables from ngspice sweeps of the kit's hv devices
gmid: build/gmid/sg13_hv_nmos_tt.csv
build/gmid/sg13_hv_nmos_tt.csv: sizing/gmid.py
	$(PYTHON) sizing/gmid.py --out build/gmid

# drawn blocks, one GDS target a block, each redrawn every time so a patched script never
# leaves an old GDS
BLOCKS := $(filter-out pga_opamp,$(patsubst layout/%.py,%,$(wildcard layout/pga_*.py)))
layout: $(addprefix layout-,$(BLOCKS))
layout-%: deps
	$(PYTHON) layout/$*.py --out build/gds/$*.gds

# Verilog-A model of rx_pga, loaded by every simulation of signoff/pga.toml
model: build/rx_pga.osdi
build/rx_pga.osdi: model/rx_pga.va
	@mkdir -p build
	openvaf model/rx_pga.va -o $@

# whole PGA at the typical corner, every bench
typical: deps gmid layout model
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  $(SIGNOFF) sim signoff/pga.toml $$bench --corner tt || exit 1; \
	done
	$(SIGNOFF) sim signoff/pga_core.toml core_loop --corner tt

# measurement tests, then the whole sign-off on every configuration
check: test layout signoff

test: deps
	$(PYTHON) -m pytest -v tests

signoff: gmid layout model
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# longer runs, recorded in doc/results.rst
offset-300: model
	@for corner in tt ss_cold ff_hot; do \
	  echo "== offset, 300 samples at $$corner"; \
	  $(SIGNOFF) sim signoff/pga.toml offset --corner $$corner --samples 300 --schematic || exit 1; \
	done

# each block's shortest bench at the crossings of the specified ranges, as config:bench
CROSSING_BENCHES := pga:gain pga:pm_core pga:pm_inverter pga:pm_vmid pga:pm_vmid_any pga:vmid_drive \
  pga:startup pga:decoder pga:thd_550k pga_core:core_loop
CROSSINGS := "ss_cold --at temp=125" "ff_hot --at vdd=3.0" "ff_hot --at vdd=3.0 --at temp=-40"
crossings: layout model
	@mkdir -p build
	@for entry in $(CROSSING_BENCHES); do \
	  config=$${entry%%:*}; bench=$${entry#*:}; \
	  for crossing in $(CROSSINGS); do \
	    echo "== $$bench at $$crossing"; \
	    $(SIGNOFF) sim signoff/$$config.toml $$bench --corner $$crossing || exit 1; \
	  done; \
	  for corner in ss_bcs ff_wcs; do \
	    echo "== $$bench at $$corner"; \
	    $(SIGNOFF) sim crossings/$${config}_crossings.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done 2>&1 | tee build/crossings.log

# datasheet plots from named signoff runs
plots: deps layout model
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/layout_png.py --gds build/gds/pga_core.gds --out doc/pga_core_layout.png

# multitone, THD and level sweeps on the Verilog-A model, fitted at every corner
spectra: deps layout model
	$(PYTHON) model/spectra.py

# datasheet table from a whole signoff run of the PGA, named by RUN
datasheet:
	@test -n "$(RUN)" || { echo "name the run: make datasheet RUN='signoff run signoff/pga.toml on DATE'"; exit 1; }
	$(PYTHON) doc/datasheet_table.py build/signoff/pga/spec/values.csv --run "$(RUN)" --output doc/datasheet_table.rst

clean:
	rm -rf build spec
