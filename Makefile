# lagless-amp-adc
PYTHON ?= python3
IIN ?= 10u
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/controller_cosim.so
GDS := build/layout/conveyor_core.gds

.PHONY: all build layout plots test check clean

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

check: build test
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
