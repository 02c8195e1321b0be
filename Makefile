# descant-edge build

RTL       := rtl/sar_engine.sv rtl/sar_engine_cosim.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/sar_engine_cosim.so
VLNGGEN   := $(COSIM_DIR)/vlnggen
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test unit signoff mismatch-corners clean

# whole converter at typical, default inputs
all: build
	signoff sim signoff/descant.toml adc --corner tt
	@cat build/signoff/descant.sim.adc/spec/table.md

build: $(COSIM_LIB)

# vlnggen names its library after a .v source only, so a .sv build leaves ".so" in its own
# folder. It also exits 0 on failure, so we test for the library and the output port order.
$(COSIM_LIB): $(RTL)
	rm -rf $(VLNGGEN)
	mkdir -p $(VLNGGEN)
	cd $(VLNGGEN) && ngspice vlnggen -- --top-module sar_engine_cosim $(abspath $(RTL)) > vlnggen.log 2>&1
	test -f $(VLNGGEN)/.so || { tail -20 $(VLNGGEN)/vlnggen.log; exit 1; }
	test "$$(grep -o -E '(drive|status)_bits' $(VLNGGEN)/_obj_dir/outputs.h | paste -sd ' ')" = "drive_bits status_bits"
	test "$$(grep -o -E 'in_bits' $(VLNGGEN)/_obj_dir/inputs.h)" = "in_bits"
	mv $(VLNGGEN)/.so $@

test: unit signoff

unit:
	python3 -m pytest -q tests

# every configuration, whole
signoff: build
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  start=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done

# 20 seeds at the slow and fast corners, recorded under runs/ whether they pass or not
mismatch-corners: build
	mkdir -p runs
	for corner in ss_cold ff_hot; do \
	  signoff sim signoff/descant.toml offset --corner $$corner --samples 20 > runs/offset_$$corner.txt 2>&1 \
	    || echo "offset at $$corner failed, see runs/offset_$$corner.txt"; \
	done

clean:
	rm -rf build
