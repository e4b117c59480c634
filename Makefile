# lagless-amp-adc
PYTHON ?= python3
IIN ?= 10u
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/controller_cosim.so
GDS := build/layout/conveyor_core.gds

.PHONY: all build layout plots test check clean logic flow model-sweep datasheet-plots

# One conversion at the typical corner, printed as N and its error. Rows are judged by
# `make check`: this run holds no row to a point that it was not written for.
MAKE_RUN := build/make
all: build
	@echo "one conversion at tt, $(IIN) (signoff sim, log in $(MAKE_RUN).log)"
	@rm -rf $(MAKE_RUN)
	@signoff sim signoff/lagless_amp_adc.toml convert --corner tt --samples 0 --at iin=$(IIN) --at m=0 \
		--out $(MAKE_RUN) > $(MAKE_RUN).log 2>&1; \
	if grep -q '^n_code =' $(MAKE_RUN)/spec/convert/*/post.log 2>/dev/null; then \
		grep -h -E '^(n_code|m_frame|i_we_ua|err_pct) =' $(MAKE_RUN)/spec/convert/*/post.log; \
	else \
		tail -n 20 $(MAKE_RUN).log; echo "make: the conversion gave no N"; exit 1; \
	fi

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

# the controller's bench and reset test on the routed netlist of `make flow`, in build/logic-gates
.PHONY: logic-gates
logic-gates:
	$(PYTHON) tb/gates.py

# Longer records from the model: one model run at CORNER, then every M at every point of a
# fine current grid (build/model/linearity_CORNER.csv, worst of each M on the terminal).
CORNER ?= tt
MODEL_RUN = build/model/run_$(CORNER)
model-sweep: build
	rm -rf $(MODEL_RUN)
	signoff sim signoff/lagless_amp_adc.toml model --corner $(CORNER) --samples 0 --out $(MODEL_RUN)
	$(PYTHON) model/sweep.py $(MODEL_RUN)/spec/model/$(CORNER)/parameters.json build/model/linearity_$(CORNER).csv

# The datasheet's plots. The model's curves and the transistor points come from a signoff run
# of the whole channel (SIGNOFF_RUN, the last `make check` by default), and the wake waveform
# from a plot deck run as one more bench of a scratch copy of the configuration. PLOT_SOURCE
# names the runs in the plots' titles.
SIGNOFF_RUN ?= build/signoff/lagless_amp_adc
PLOT_DIR := build/plots
PLOT_SOURCE ?=
datasheet-plots: build
	$(PYTHON) doc/plots/error_vs_current.py $(SIGNOFF_RUN)/spec/model/tt/parameters.json \
		$(SIGNOFF_RUN)/spec/values.csv doc/error_vs_current.png $(if $(PLOT_SOURCE),--source "$(PLOT_SOURCE)")
	rm -rf $(PLOT_DIR)/wake
	mkdir -p $(PLOT_DIR)
	cp signoff/lagless_amp_adc.toml $(PLOT_DIR)/plots.toml
	printf '\n[[bench]]\nname = "wake_waveform"\ndeck = "doc/plots/wake_waveform.sp"\n' >> $(PLOT_DIR)/plots.toml
	signoff sim $(PLOT_DIR)/plots.toml wake_waveform --corner tt --samples 0 --at iin=10u --at m=32 --out $(PLOT_DIR)/wake
	$(PYTHON) doc/plots/wake_waveform.py $(PLOT_DIR)/wake doc/wake_waveform.png $(if $(PLOT_SOURCE),--source "$(PLOT_SOURCE)")

check: build test
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
