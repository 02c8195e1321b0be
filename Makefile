# descant-edge build

SHELL     := /bin/bash
RTL       := rtl/sar_engine.sv rtl/sar_engine_cosim.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/sar_engine_cosim.so
VLNGGEN   := $(COSIM_DIR)/vlnggen
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# sweeps outside CI
CROSSINGS    := ss_hot_low,ff_hot_low,ff_cold_high,ss_rc_low_cold,ff_rc_high_hot
CURVE_INPUTS := 20u,50u,100u,200u,500u,1m,2m,5m,10m,20m,-20u,-50u,-100u,-200u,-500u,-1m,-2m,-5m,-10m,-20m
# top plates driven through their switches, or released 50 ns before the first START
PLATES       := 1,50n
SWEEP_JOBS   ?= $(shell nproc)

# tolerance study of the comparator, loosest setting first
TOLERANCE_INPUTS := 20u,50u,100u,200u,1m,-20u,-50u,-100u,-200u,-1m
RELTOLS          := 1m,300u,100u,30u,10u
FINE_RELTOLS     := 3u,1u
STEP_LIMIT       := 20p
CHGTOLS          := 1e-15,1e-16,1e-17
FINE_CHGTOLS     := 1e-16,1e-17
CHAIN_RELTOL     := reltol 1m chgtol 1e-14,reltol 300u chgtol 1e-14,reltol 100u chgtol 1e-14,reltol 30u chgtol 1e-14,$\
                    reltol 10u chgtol 1e-14,reltol 3u chgtol 1e-14,reltol 1u chgtol 1e-14
CHAIN_CHGTOL     := reltol 1m chgtol 1e-14,reltol 1m chgtol 1e-15,reltol 1m chgtol 1e-16,reltol 1m chgtol 1e-17,$\
                    reltol 100u chgtol 1e-17,reltol 1u chgtol 1e-14
CHAIN_BOTH       := reltol 100u chgtol 1e-16,reltol 100u chgtol 1e-17
# the race gate (a sine only while START is high and ready low) at the default floor, beside the charge floor,
# both against the converged reference; run with the CDAC-half loads of 1024 units
RACE_PERIODS     := 300p,100p
# the next period down, at the inputs nearest balance only
RACE_FINE        := 30p
RACE_FINE_INPUTS := 20u,-20u
CHAIN_RACE       := reltol 1m chgtol 1e-14 race 300p,reltol 1m chgtol 1e-14 race 100p,$\
                    reltol 1m chgtol 1e-14 race 30p,reltol 100u chgtol 1e-17
CHAIN_FLOOR      := reltol 1m chgtol 1e-17,reltol 100u chgtol 1e-17
RACE_JOBS        ?= $(shell echo $$(( $$(nproc) / 2 > 1 ? $$(nproc) / 2 : 1 )))

LAYOUT    := $(wildcard layout/*.py)

.PHONY: all build test unit signoff mismatch-corners crossings tolerance tolerance-table tolerance-race tolerance-race-table lean lean-table plots flow rtl record-signoff datasheet clean

# whole converter at typical, default inputs
all: build
	signoff sim signoff/descant.toml adc --corner tt
	@cat build/signoff/descant.sim.adc/spec/table.md

build: $(COSIM_LIB) build/gds/epc.gds

build/gds/epc.gds: $(LAYOUT)
	python3 layout/epc.py

# layout picture for the README, committed
plots: build/gds/epc.gds
	python3 layout/plot.py doc/epc_layout.png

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

# every configuration, whole, with its wall and CPU time and each bench's CPU minutes
signoff: build
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  TIMEFORMAT="signoff run $$config took %0R s of wall time and %0U s user, %0S s system CPU time"; \
	  time signoff run $$config || exit 1; \
	  python3 scripts/bench_cpu.py build/signoff/$$(basename $$config .toml) || exit 1; \
	done

# 20 seeds at the slow and fast corners, recorded under runs/ whether they pass or not
mismatch-corners: build
	sweeps/record.sh mismatch_corners signoff/descant.toml offset --corner ss_cold,ff_hot --samples 20

# each block's shortest bench at the crossings of the supply, temperature and process ranges, and the
# comparator's decision time and energy against input at the three corners, recorded under runs/.
# A converter run forks into six conversions beside the model's block runs, so two of them can take up to
# fourteen processes at once; the short comparator runs share the rest.
crossings: build
	sweeps/record.sh crossings sweeps/crossings.toml epc_delay epc_energy offset adc --corner $(CROSSINGS) --samples 0 -j 2 & \
	sweeps/record.sh epc_curve sweeps/crossings.toml epc_curve --corner tt,ss_cold,ff_hot --at release=$(PLATES) \
	  --at vdiff=$(CURVE_INPUTS) -j 1; \
	wait
	python3 sweeps/curve_table.py build/sweeps/epc_curve --corners tt,ss_cold,ff_hot --at release=$(PLATES) \
	  --at vdiff=$(CURVE_INPUTS) > runs/epc_curve/curve.csv

# decision time of the comparator against reltol and a step limit, at tt and ss_cold, recorded under runs/
tolerance: build
	sweeps/record.sh tolerance sweeps/crossings.toml epc_curve --corner tt,ss_cold --at release=$(PLATES) \
	  --at reltol=$(RELTOLS) --at chgtol=1e-14 --at vdiff=$(TOLERANCE_INPUTS) -j $(SWEEP_JOBS)
	sweeps/record.sh tolerance_step sweeps/crossings.toml epc_curve --corner tt,ss_cold --at release=$(PLATES) \
	  --at reltol=1m --at chgtol=1e-14 --at tmax=$(STEP_LIMIT) --at vdiff=$(TOLERANCE_INPUTS) -j $(SWEEP_JOBS)
	sweeps/record.sh tolerance_fine sweeps/crossings.toml epc_curve --corner tt,ss_cold --at release=1 \
	  --at reltol=$(FINE_RELTOLS) --at chgtol=1e-14 --at vdiff=$(TOLERANCE_INPUTS) -j $(SWEEP_JOBS)
	sweeps/record.sh tolerance_chgtol sweeps/crossings.toml epc_curve --corner tt,ss_cold --at release=$(PLATES) \
	  --at reltol=1m --at chgtol=$(CHGTOLS) --at vdiff=$(TOLERANCE_INPUTS) -j $(SWEEP_JOBS)
	sweeps/record.sh tolerance_chgtol_fine sweeps/crossings.toml epc_curve --corner tt,ss_cold --at release=1 \
	  --at reltol=100u --at chgtol=$(FINE_CHGTOLS) --at vdiff=$(TOLERANCE_INPUTS) -j $(SWEEP_JOBS)
	$(MAKE) tolerance-table
	$(MAKE) tolerance-race

# the race gate's chain and the charge floor's, side by side at half the cores each, against the reference
tolerance-race: build
	sweeps/record.sh tolerance_race sweeps/crossings.toml epc_curve --corner tt,ss_cold --at release=$(PLATES) \
	  --at reltol=1m --at chgtol=1e-14 --at race=$(RACE_PERIODS) --at vdiff=$(TOLERANCE_INPUTS) -j $(RACE_JOBS) & \
	sweeps/record.sh tolerance_floor sweeps/crossings.toml epc_curve --corner tt,ss_cold --at release=$(PLATES) \
	  --at reltol=1m,100u --at chgtol=1e-17 --at vdiff=$(TOLERANCE_INPUTS) -j $(RACE_JOBS) & \
	wait
	sweeps/record.sh tolerance_race_fine sweeps/crossings.toml epc_curve --corner tt,ss_cold --at release=$(PLATES) \
	  --at reltol=1m --at chgtol=1e-14 --at race=$(RACE_FINE) --at vdiff=$(RACE_FINE_INPUTS) -j $(SWEEP_JOBS)
	$(MAKE) tolerance-race-table

tolerance-race-table:
	python3 sweeps/tolerance_table.py build/sweeps/tolerance_race build/sweeps/tolerance_race_fine build/sweeps/tolerance_floor \
	  --order "$(CHAIN_RACE);$(CHAIN_FLOOR)" --csv runs/tolerance_race/study.csv \
	  --limit-logs runs/tolerance_race/sim.log runs/tolerance_race_fine/sim.log runs/tolerance_floor/sim.log \
	  > runs/tolerance_race/convergence.md

# the study's table and convergence verdicts from the records' run folders
tolerance-table:
	python3 sweeps/tolerance_table.py $(addprefix build/sweeps/,tolerance tolerance_fine tolerance_step \
	  tolerance_chgtol tolerance_chgtol_fine) --order "$(CHAIN_RELTOL);$(CHAIN_CHGTOL);$(CHAIN_BOTH)" \
	  --csv runs/tolerance/study.csv > runs/tolerance/convergence.md

# the pre-trim lean: another draw of 20 seeds at tt, and the threshold draws of every seed regressed against
# its pre-trim offset, beside the seeds of the last signoff run (make signoff leaves them in LEAN_BASE)
LEAN_BASE ?= build/signoff/descant
LEAN_RUN  ?= the last signoff run
lean: build
	sweeps/record.sh lean_seed3 signoff/descant.toml offset --corner tt --samples 20 --seed 3
	$(MAKE) lean-table

# the listing and regression alone, over the folders that the runs above left
lean-table:
	mkdir -p runs/pretrim_lean
	python3 sweeps/lean.py "seeds 1 to 20 ($(LEAN_RUN))=$(LEAN_BASE)" "seeds of --seed 3 (runs/lean_seed3)=build/sweeps/lean_seed3" \
	  --csv runs/pretrim_lean/draws.csv > runs/pretrim_lean/regression.md

# the engine through the stock OpenROAD flow, outside signoff, with its logs and reports in build/flow
flow:
	env -u SIGNOFF_DIR python3 flow/run.py

# datasheet
# record-signoff keeps a finished `make signoff` under runs/signoff/, and the datasheet is generated from the
# records. For a sign-off run in another clone, SIGNOFF_BUILD and SIGNOFF_TREE name its build folder and work
# tree, and MODEL_RUN the model bench's tt run folder whose parameters the datasheet rebuilds.
SIGNOFF_BUILD ?= build
SIGNOFF_TREE  ?= .
MODEL_RUN     ?= $(SIGNOFF_BUILD)/signoff/descant/spec/model/tt
MODEL_TREE    ?= $(SIGNOFF_TREE)
MODEL_COMMAND ?= make signoff

record-signoff:
	scripts/record_signoff.sh $(SIGNOFF_BUILD) $(SIGNOFF_TREE) $(MODEL_RUN) $(MODEL_TREE) "$(MODEL_COMMAND)"

datasheet: build/gds/epc.gds
	python3 scripts/datasheet.py

# the engine's testbench, timed gate netlist and reset test, outside signoff, into build/verif
rtl:
	env -u SIGNOFF_DIR python3 verif/run.py --out build/verif

clean:
	rm -rf build
