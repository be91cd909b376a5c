# boreal-edge receiver lane

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/lane.toml
CORNER ?= tt
SIM := build/signoff/lane.sim

BENCHES := channel term sampler_offset sampler_timing pi pi_step demux ctle_ac afe_pulse

.PHONY: lane test unit signoff plots clean synth sta flow $(BENCHES)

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

# Run as many simulations at once as the machine has cores
# CI's budget is wall time. Two simulations at once on 2 cores each ran 1.15
# to 1.5 times slower than one alone (548 against 367 CPU s for the lane at tt
# in the clean-clone run at commit 8d7efec), but the whole run took 64.1
# minutes of wall time there, against 97.1 minutes one at a time at commit
# 5bab030. The CPU minutes are still printed and recorded.
SIGNOFF_JOBS ?= $(shell nproc)

# Run the configurations side by side
# One after the other, the interpolator's configuration waited for the lane's
# last long bench while a core stood idle. Each run prints into its own log,
# which is shown when all have ended.
signoff: layout
	mkdir -p build
	rm -f build/signoff_cpu_*.raw build/signoff_*.log
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config, log in build/signoff_$$name.log"; \
	  /usr/bin/time -f "$$config %U %S" -o build/signoff_cpu_$$name.raw \
	    $(SIGNOFF) run $$config -j $(SIGNOFF_JOBS) > build/signoff_$$name.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/signoff_$$(basename $$config .toml).log; done; \
	cat build/signoff_cpu_*.raw | awk '/^signoff/ { printf "%s: %.1f CPU minutes\n", $$1, ($$2 + $$3) / 60; total += $$2 + $$3 } \
	  END { printf "signoff_cpu_minutes = %.1f\n", total / 60 }' | tee build/signoff_cpu.txt; \
	exit $$status

plots:
	$(PYTHON) channel/plot_loss.py

clean:
	rm -rf build

# Synthesis of the receiver logic to sky130_fd_sc_hd
synth:
	mkdir -p build/synth
	TMPDIR=/tmp TERM=xterm yosys -q -l build/synth/yosys.log -c flow/synth.tcl

# Pre-route setup slack of each path family at ss_n40C_1v60, from make synth's
# netlist with ideal clocks
sta: synth
	rm -rf build/sta
	mkdir -p build/sta
	sta -no_init -exit flow/sta.tcl > build/sta/sta.log 2>&1 || { cat build/sta/sta.log; exit 1; }
	$(PYTHON) -m boreal.flowreport families build/sta/paths.txt flow/families.toml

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

.PHONY: grid jtol lane-long pi-step-full pi-step-rc

# Longer sweeps, each recorded in doc/sweeps with the commit that ran it.
# The collector fails the target when a condition gave no value or missed a
# limit, after it has written the results.
SWEEPS := build/sweeps
SWEEP_JOBS := 3
REVISION = git describe --always --dirty

# signoff sim of one bench for a sweep, timed and kept: sweep, bench, options
sweep_sim = /usr/bin/time -a -f "$(2) %e %U %S" -o $(SWEEPS)/$(1)/time.txt \
	$(SIGNOFF) sim $(CONFIG) $(2) -j $(SWEEP_JOBS) --out $(SWEEPS)/$(1)/$(2) $(3) 2>&1 | tee $(SWEEPS)/$(1)/$(2).log

# Grid of process bases, supplies and temperatures
GRID_CORNERS := tt,ss_hot,ff_cold
GRID_VDD := 1.71,1.8,1.89
GRID_TEMP := -40,0,27,85,125
GRID_AT := --corner $(GRID_CORNERS) --at temp=$(GRID_TEMP) --at vdd=$(GRID_VDD)

grid: layout
	rm -rf $(SWEEPS)/grid
	mkdir -p $(SWEEPS)/grid
	$(REVISION) > $(SWEEPS)/grid/revision
	$(call sweep_sim,grid,ctle_ac,$(GRID_AT))
	$(call sweep_sim,grid,sampler_timing,$(GRID_AT) --at vsmall=0.005)
	$(call sweep_sim,grid,pi,$(GRID_AT))
	$(PYTHON) -m boreal.sweeps grid $(SWEEPS)/grid doc/sweeps --corners $(GRID_CORNERS) --vdd $(GRID_VDD) --temp=$(GRID_TEMP)

# Model's jitter tolerance against SJ frequency at the four corners
JTOL_CORNERS := tt,ss_hot,ss_cold,ff_cold
JTOL_HZ := 100000,200000,500000,1000000,2000000,5000000,10000000,20000000

jtol: layout
	rm -rf $(SWEEPS)/jtol
	mkdir -p $(SWEEPS)/jtol
	$(REVISION) > $(SWEEPS)/jtol/revision
	JTOL_SWEEP_HZ=$(JTOL_HZ) $(call sweep_sim,jtol,model,--corner $(JTOL_CORNERS))
	$(PYTHON) -m boreal.sweeps jtol $(SWEEPS)/jtol doc/sweeps --corners $(JTOL_CORNERS) --hz $(JTOL_HZ)

# Transistor lane at tt with a longer PRBS7 run, 1000 bits checked
LANE_BITS := 1016

lane-long: layout
	rm -rf $(SWEEPS)/lane-long
	mkdir -p $(SWEEPS)/lane-long
	$(REVISION) > $(SWEEPS)/lane-long/revision
	LANE_BITS=$(LANE_BITS) $(call sweep_sim,lane-long,lane,--corner tt)
	$(PYTHON) -m boreal.sweeps lane-long $(SWEEPS)/lane-long doc/sweeps --corners tt --bits $(LANE_BITS)

# pi_step with each round pattern at 16 rounds, so every boundary sees every
# 31.25 ps of the cycle, where CI runs 8 of each
PI_STEP_CORNERS := tt,ss_cold
PI_STEP_ROUNDS := 16

pi-step-full: layout
	rm -rf $(SWEEPS)/pi-step-full
	mkdir -p $(SWEEPS)/pi-step-full
	$(REVISION) > $(SWEEPS)/pi-step-full/revision
	echo $(SWEEP_JOBS) > $(SWEEPS)/pi-step-full/jobs
	PI_STEP_ROUNDS=$(PI_STEP_ROUNDS) $(call sweep_sim,pi-step-full,pi_step,--corner $(PI_STEP_CORNERS))
	$(PYTHON) -m boreal.sweeps pi-step-full $(SWEEPS)/pi-step-full doc/sweeps --corners $(PI_STEP_CORNERS) --rounds $(PI_STEP_ROUNDS)

# pi_step's own rounds at ss_cold with the interpolator extracted twice, with
# wiring capacitance only (the lane's) and with wire resistance too
PI_STEP_RC_CORNERS := ss_cold
PI_STEP_RC_CONFIG := signoff/wire_rc/wire_rc.toml

# signoff sim of pi_step for the comparison: configuration, label
pi_step_rc_sim = /usr/bin/time -a -f "$(2) %e %U %S" -o $(SWEEPS)/pi-step-rc/time.txt \
	$(SIGNOFF) sim $(1) pi_step --corner $(PI_STEP_RC_CORNERS) -j 1 --out $(SWEEPS)/pi-step-rc/$(2) 2>&1 \
	| tee $(SWEEPS)/pi-step-rc/$(2).log

pi-step-rc: layout
	rm -rf $(SWEEPS)/pi-step-rc
	mkdir -p $(SWEEPS)/pi-step-rc
	$(REVISION) > $(SWEEPS)/pi-step-rc/revision
	echo 1 > $(SWEEPS)/pi-step-rc/jobs
	$(call pi_step_rc_sim,$(CONFIG),c)
	$(call pi_step_rc_sim,$(PI_STEP_RC_CONFIG),rc)
	$(PYTHON) -m boreal.sweeps pi-step-rc $(SWEEPS)/pi-step-rc doc/sweeps --corners $(PI_STEP_RC_CORNERS) --rounds 8

.PHONY: pi-mismatch

# Drawn interpolator on fixed mismatch seeds at ss_hot, outside CI, where its
# largest step reads highest. Every seed is held to the cell's limits.
PI_MISMATCH_CONFIG := signoff/mismatch/pi_mismatch.toml
PI_MISMATCH_CORNER := ss_hot
PI_MISMATCH_SAMPLES := 30
PI_MISMATCH_JOBS := 2

pi-mismatch: layout
	rm -rf $(SWEEPS)/pi-mismatch
	mkdir -p $(SWEEPS)/pi-mismatch
	$(REVISION) > $(SWEEPS)/pi-mismatch/revision
	echo $(PI_MISMATCH_JOBS) > $(SWEEPS)/pi-mismatch/jobs
	/usr/bin/time -a -f "pi_cell %e %U %S" -o $(SWEEPS)/pi-mismatch/time.txt \
	  $(SIGNOFF) sim $(PI_MISMATCH_CONFIG) pi_cell --corner $(PI_MISMATCH_CORNER) --samples $(PI_MISMATCH_SAMPLES) \
	  -j $(PI_MISMATCH_JOBS) --out $(SWEEPS)/pi-mismatch/pi_cell 2>&1 | tee $(SWEEPS)/pi-mismatch/pi_cell.log
	$(PYTHON) -m boreal.sweeps pi-mismatch $(SWEEPS)/pi-mismatch doc/sweeps --corners $(PI_MISMATCH_CORNER) \
	  --samples $(PI_MISMATCH_SAMPLES)

.PHONY: converge

# Convergence of the solver settings, outside CI. Each bench that carries a
# step limit or tolerance chosen to save CPU runs at tt and ss_cold as set
# (solver_check=0) and at half the step limit and a tenth of its own
# tolerances (solver_check=1), and the collector compares the two. The
# configuration is the lane's with longer time-outs. The sampler offset runs
# on its own because --samples draws mismatch samples for every bench of a run.
CONVERGE_CONFIG := signoff/converge/converge.toml
CONVERGE_CORNERS := tt,ss_cold
CONVERGE_BENCHES := lane pi_step pi pi_cell demux
CONVERGE_SAMPLES := 5

# signoff sim for the check, timed and kept: label, benches, options
converge_sim = /usr/bin/time -a -f "$(1) %e %U %S" -o $(SWEEPS)/converge/time.txt \
	$(SIGNOFF) sim $(CONVERGE_CONFIG) $(2) --corner $(CONVERGE_CORNERS) --at solver_check=0,1 $(3) \
	-j $(SWEEP_JOBS) --out $(SWEEPS)/converge/$(1) 2>&1 | tee $(SWEEPS)/converge/$(1).log

converge: layout
	rm -rf $(SWEEPS)/converge
	mkdir -p $(SWEEPS)/converge
	$(REVISION) > $(SWEEPS)/converge/revision
	echo $(SWEEP_JOBS) > $(SWEEPS)/converge/jobs
	$(call converge_sim,benches,$(CONVERGE_BENCHES))
	$(call converge_sim,samples,sampler_offset,--samples $(CONVERGE_SAMPLES))
	$(PYTHON) -m boreal.converge $(SWEEPS)/converge doc/sweeps --corners $(CONVERGE_CORNERS) --samples $(CONVERGE_SAMPLES)
