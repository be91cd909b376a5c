# boreal-edge receiver lane

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/lane.toml
CORNER ?= tt
SIM := build/signoff/lane.sim

BENCHES := channel term sampler_offset sampler_timing pi pi_step demux ctle_ac afe_pulse

.PHONY: lane test unit signoff plots clean synth flow $(BENCHES)

# Whole transistor lane at one corner, with its eye plot
lane:
	$(SIGNOFF) sim $(CONFIG) lane --corner $(CORNER)
	cp $(SIM).lane/spec/lane/$(CORNER)/eye.png doc/img/eye_$(CORNER).png

# One bench at one corner
$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# Unit tests of the measurement and placement code, then the whole sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/. The CPU time counts every simulation that
# the runs start, on all cores.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: layout
	mkdir -p build
	rm -f build/signoff_cpu.raw
	status=0; \
	for config in $(CONFIGS); do \
	  /usr/bin/time -a -f "$$config %U %S" -o build/signoff_cpu.raw $(SIGNOFF) run $$config || status=1; \
	done; \
	awk '/^signoff/ { printf "%s: %.1f CPU minutes\n", $$1, ($$2 + $$3) / 60; total += $$2 + $$3 } \
	  END { printf "signoff_cpu_minutes = %.1f\n", total / 60 }' build/signoff_cpu.raw | tee build/signoff_cpu.txt; \
	exit $$status

plots:
	$(PYTHON) channel/plot_loss.py

clean:
	rm -rf build

# Synthesis of the receiver logic to sky130_fd_sc_hd
synth:
	mkdir -p build/synth
	TMPDIR=/tmp TERM=xterm yosys -q -l build/synth/yosys.log -c flow/synth.tcl

# The logic through the stock flow, timed at three corners, in build/flow
flow:
	$(PYTHON) benches/flow.py

.PHONY: logic plant

# Logic testbench closed around the model, every tests/logic/tb_*.py module
logic:
	$(SIGNOFF) sim $(CONFIG) logic

# Nominal plant for the logic testbench, and the model's plots, from a tt run of the model bench
plant:
	$(SIGNOFF) sim $(CONFIG) model --corner tt
	$(PYTHON) -m boreal.logicrun keep $(SIM).model/spec/model/tt/plant.json tests/cases/plant_tt.json "make plant, from signoff sim $(CONFIG) model --corner tt"
	$(PYTHON) doc/plot_model.py $(SIM).model/spec/model/tt/plant.json doc/img

.PHONY: layout layout-plot

# Interpolator layout from the kit's device generators
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pi.tcl

# Interpolator layout plot
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/pi.gds doc/img/pi_layout.png

.PHONY: crossed crossed-runs crossed-pi-step crossed-table

# Crossed corners, outside CI: each block's shortest bench once at every
# corner of signoff/crossed/crossed.toml, two simulations at a time, and
# pi_step at the corner where the pi and pi_cell benches read the largest steps
CROSSED_CONFIG := signoff/crossed/crossed.toml
CROSSED_CORNERS := ss_cold_hv,ff_hot_lv,ss_rclow_hot,ss_rclow_cold,ff_rchigh_cold,ff_rchigh_hot
CROSSED_BENCHES := term ctle_ac afe_pulse sampler_timing demux pi pi_cell
CROSSED_STEP_CORNER := ss_rclow_hot

crossed:
	$(MAKE) crossed-runs
	$(MAKE) crossed-pi-step
	$(MAKE) crossed-table

# A bench that fails still leaves its lines, so signoff's status is not checked here
crossed-runs: layout
	rm -rf build/crossed
	mkdir -p build/crossed
	echo "$$(git rev-parse --short HEAD) crossed-runs" > build/crossed/commit
	git status --porcelain --untracked-files=no -- signoff cells benches boreal layout >> build/crossed/commit
	for bench in $(CROSSED_BENCHES); do \
	  echo "crossed: $$bench"; \
	  /usr/bin/time -f "%U %S %e" -o build/crossed/$$bench.time \
	    $(SIGNOFF) sim $(CROSSED_CONFIG) $$bench --corner $(CROSSED_CORNERS) -j 2 --out build/crossed/$$bench \
	    > build/crossed/$$bench.txt 2>&1; \
	  cat build/crossed/$$bench.txt; \
	done

crossed-pi-step: layout
	mkdir -p build/crossed
	echo "$$(git rev-parse --short HEAD) crossed-pi-step" > build/crossed/pi_step.commit
	git status --porcelain --untracked-files=no -- signoff cells benches boreal layout >> build/crossed/pi_step.commit
	/usr/bin/time -f "%U %S %e" -o build/crossed/pi_step.time \
	  $(SIGNOFF) sim $(CROSSED_CONFIG) pi_step --corner $(CROSSED_STEP_CORNER) -j 1 --out build/crossed/pi_step \
	  > build/crossed/pi_step.txt 2>&1; \
	cat build/crossed/pi_step.txt

# Table of the last runs, each figure against its limit
crossed-table:
	$(PYTHON) -m boreal.crossed $(CROSSED_CONFIG) build/crossed doc/sweeps/crossed \
	  $(CROSSED_BENCHES) pi_step@$(CROSSED_STEP_CORNER)
