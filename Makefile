# lagless-amp-adc
PYTHON ?= python3
IIN ?= 10u
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/controller_cosim.so

.PHONY: all build test check clean

# one typical conversion; prints N as n_code
all: build
	signoff sim signoff/lagless_amp_adc.toml convert --corner tt --samples 0 --at iin=$(IIN) --at m=0

build: $(COSIM)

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
