# recast-pga
# Every target and bench post runs the virtual environment's Python, since the system's own
# may be marked externally managed and refuse pip.
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# the whole PGA's benches, longest first so that make typical ends sooner
BENCHES := pm_vmid_any model decoder thd_550k thd code_settle function offset psrr wake pm_vmid gain pm_core \
  pm_inverter noise power startup vmid_drive off_current open_pins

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
layout-%: | $(VENV)/.installed
	$(PYTHON) layout/$*.py --out build/gds/$*.gds

# Verilog-A model of rx_pga, loaded by every simulation of signoff/pga.toml
model: build/rx_pga.osdi
build/rx_pga.osdi: model/rx_pga.va
	@mkdir -p build
	openvaf model/rx_pga.va -o $@

# whole PGA at the typical corner, every bench side by side with one core and one folder each;
# make prints a bench's figures as it ends and fails if any bench fails
NPROC := $(shell nproc)
BLOCK_CONFIGS := $(filter-out pga,$(patsubst signoff/%.toml,%,$(CONFIGS)))
bench_names = $(shell awk '/^\[\[bench\]\]/ {bench = 1; next} bench && /^name = / {gsub(/"/, "", $$3); print $$3; bench = 0}' $(1))
TYPICAL := $(addprefix pga.,$(BENCHES)) \
  $(foreach config,$(BLOCK_CONFIGS),$(addprefix $(config).,$(call bench_names,signoff/$(config).toml)))
typical: deps gmid layout model
	@$(MAKE) --no-print-directory -k -j$(NPROC) --output-sync=target $(addprefix typical-,$(TYPICAL))

typical-%:
	@echo "== $(subst ., ,$*) at tt"
	@$(SIGNOFF) sim -j 1 --out build/typical/$* signoff/$(word 1,$(subst ., ,$*)).toml $(word 2,$(subst ., ,$*)) --corner tt

# measurement tests, then the whole sign-off on every configuration
check: test layout signoff

test: deps
	$(PYTHON) -m pytest -v tests

# The whole PGA's configuration runs beside the drawn blocks' with all cores but one, and the
# drawn blocks' run one after another on the last core. make prints each lane when it ends.
PGA_JOBS ?= $(shell [ $(NPROC) -gt 1 ] && echo $$(( $(NPROC) - 1 )) || echo 1)
signoff: gmid layout model
	@status=0; \
	$(MAKE) --no-print-directory -k -j2 --output-sync=target signoff-pga signoff-blocks || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

signoff-pga:
	@echo "== signoff run -j $(PGA_JOBS) signoff/pga.toml"
	@$(SIGNOFF) run -j $(PGA_JOBS) signoff/pga.toml

signoff-blocks:
	@status=0; \
	for config in $(BLOCK_CONFIGS); do \
	  echo "== signoff run -j 1 signoff/$$config.toml"; \
	  $(SIGNOFF) run -j 1 signoff/$$config.toml || status=1; \
	done; \
	exit $$status

# longer runs, recorded in doc/results.rst
offset-300: model
	@for corner in tt ss_cold ff_hot; do \
	  echo "== offset, 300 samples at $$corner"; \
	  $(SIGNOFF) sim signoff/pga.toml offset --corner $$corner --samples 300 --schematic || exit 1; \
	done

# each block's shortest bench at the crossings of the specified ranges, as config:bench
CROSSING_BENCHES := pga:gain pga:pm_core pga:pm_inverter pga:pm_vmid pga:pm_vmid_any pga:vmid_drive \
  pga:startup pga:decoder pga:thd_550k pga_core:core_loop \
  pga_inverter:inverter_loop pga_decoder:decoder_order pga_vmid:vmid_loop pga_bias:bias_startup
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
	@for block in $(BLOCKS); do \
	  $(PYTHON) doc/layout_png.py --gds build/gds/$$block.gds --out doc/$${block}_layout.png || exit 1; \
	done

# multitone, THD and level sweeps on the Verilog-A model, fitted at every corner
spectra: deps layout model
	$(PYTHON) model/spectra.py

# datasheet table from a whole signoff run of the PGA, named by RUN
datasheet:
	@test -n "$(RUN)" || { echo "name the run: make datasheet RUN='signoff run signoff/pga.toml on DATE'"; exit 1; }
	$(PYTHON) doc/datasheet_table.py build/signoff/pga/spec/values.csv --run "$(RUN)" --output doc/datasheet_table.rst

clean:
	rm -rf build spec
