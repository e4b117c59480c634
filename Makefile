# lagless-amp-adc
PYTHON ?= python3
IIN ?= 10u
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/controller_cosim.so
GDS := build/layout/conveyor_core.gds

.PHONY: all build layout plots test check clean logic flow model-sweep datasheet-plots

# one typical conversion; prints N as n_code
all: build
	signoff sim signoff/lagless_amp_adc.toml convert --corner tt --samples 0 --at iin=$(IIN) --at m=0

build: $(COSIM) layout

# the drawn conveyor core; the GDS stays in build/
layout: $(GDS)

$(GDS): layout/conveyor_core.py
	$(PYTHON) layout/conveyor_core.py $@

# the committed picture of the layout (doc/conveyor_core_layout.png)
plots: $(GDS)
	$(PYTHON) layout/render.py $(GDS) doc/conveyor_core_layout.png

# vlnggen names its library after a .v file, so the sources are joined into one
$(COSIM): rtl/controller.sv rtl/controller_cosim.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	cat $^ > build/cosim/controller_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module controller_cosim controller_cosim.v > vlnggen.log 2>&1
	@test -f $@ || { tail -n 20 build/cosim/vlnggen.log; echo "vlnggen built no $@"; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

# the controller's bench and reset test, and its OpenROAD flow, as signoff runs them
logic:
	$(PYTHON) tb/logic.py

flow:
	$(PYTHON) flow/flow.py

# Longer records from the model: one model run at CORNER, then every M at every point of a
# fine current grid (build/model/linearity_CORNER.csv, worst of each M on the terminal).
CORNER ?= tt
MODEL_RUN = build/model/run_$(CORNER)
model-sweep: build
	rm -rf $(MODEL_RUN)
	signoff sim signoff/lagless_amp_adc.toml model --corner $(CORNER) --samples 0 --out $(MODEL_RUN)
	$(PYTHON) model/sweep.py $(MODEL_RUN)/spec/model/$(CORNER)/parameters.json build/model/linearity_$(CORNER).csv

# The datasheet's plots. The transistor points come from the last signoff run
# (build/signoff/lagless_amp_adc), the model's curves from a tt model run, and the wake
# waveform from a plot deck run as one more bench of a scratch copy of the configuration.
PLOT_DIR := build/plots
datasheet-plots: build
	test -f build/signoff/lagless_amp_adc/spec/values.csv || { echo "run make check first"; exit 1; }
	test -f build/model/run_tt/spec/model/tt/parameters.json || $(MAKE) model-sweep CORNER=tt
	$(PYTHON) doc/plots/error_vs_current.py build/model/run_tt/spec/model/tt/parameters.json \
		build/signoff/lagless_amp_adc/spec/values.csv doc/error_vs_current.png
	rm -rf $(PLOT_DIR)/wake
	mkdir -p $(PLOT_DIR)
	cp signoff/lagless_amp_adc.toml $(PLOT_DIR)/plots.toml
	printf '\n[[bench]]\nname = "wake_waveform"\ndeck = "doc/plots/wake_waveform.sp"\n' >> $(PLOT_DIR)/plots.toml
	signoff sim $(PLOT_DIR)/plots.toml wake_waveform --corner tt --samples 0 --at iin=10u --at m=32 --out $(PLOT_DIR)/wake
	$(PYTHON) doc/plots/wake_waveform.py $(PLOT_DIR)/wake doc/wake_waveform.png

check: build test
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
