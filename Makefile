# dewcim: `make` builds what the benches load; `make test` is the project's test; `make demo`
# runs one whole-macro conversion sequence at typical and prints its codes.

SHELL := /bin/bash
NGSPICE ?= ngspice
SIGNOFF ?= signoff

PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
KLAYOUT ?= klayout

CTRL_SV := rtl/dewcim_ctrl_cosim.sv rtl/dewcim_ctrl.sv

.PHONY: all test own-tests demo plot-wakeup plot-noise crossings supply-sweep iref-sweep clean model linearity ctrl-bench ctrl-reset flow layout plot results

all: build/dewcim_ctrl_cosim.so layout

layout: build/dewcim_column.gds

# vlnggen names its library after the first argument ending in ".v", so for .sv sources it
# writes build/.so; the rule renames it.
build/dewcim_ctrl_cosim.so: $(CTRL_SV)
	rm -rf build/_obj_dir build/.so $@
	mkdir -p build
	cd build && $(NGSPICE) vlnggen -- -Wall --top-module dewcim_ctrl_cosim $(addprefix ../,$(CTRL_SV)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f build/.so || { cat build/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv build/.so $@

# The weight column, drawn by Magic from the kit's device generators
build/dewcim_column.gds: scripts/draw_column.tcl
	mkdir -p build
	rm -rf build/mag $@
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  $< > build/draw_column.log 2>&1 || { cat build/draw_column.log; exit 1; }
	@test -s $@ || { cat build/draw_column.log; echo "Magic wrote no $@"; exit 1; }

# doc/column_layout.png, committed; redrawn only on request
plot: build/dewcim_column.gds
	$(KLAYOUT) -zz -r scripts/plot_column.py

own-tests:
	tclsh tests/all.tcl

# Own tests first (their last line is 'N passed, N failed'), then the sign-off, whole, of each
# configuration in signoff/, then the pending list and the simulation times. SIGNOFF FAIL or
# ERROR fails the target; OPEN and PASS do not.
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

test: all
	@set -o pipefail; status=0; verdicts=""; \
	tclsh tests/all.tcl 2>&1 | tee build/own-tests.log || status=1; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config 2>&1 | tee build/signoff-$$name.log; \
	  last=$$(grep -E '^SIGNOFF ' build/signoff-$$name.log | tail -1); \
	  verdicts="$$verdicts\nsign-off $$name: $${last:-no verdict}"; \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	echo "--- simulation runs: wall time (s) and minutes per simulated microsecond"; \
	tclsh scripts/bench_times.tcl build/signoff || status=1; \
	echo "own tests: $$(tail -1 build/own-tests.log)"; printf "$$verdicts\n" | sed '/^$$/d'; \
	exit $$status

# doc/results.md, every row of the last `make test` run's three configurations (their spec/
# values.csv and table.md under build/signoff); run it after a whole sign-off, never alone,
# with RUN naming that run (e.g. RUN="bash .ci/run on a clean clone of abc1234, 8 cores").
results:
	@test -n "$(RUN)" || { echo "make results: RUN must name the sign-off run"; exit 1; }
	RESULTS_RUN="$(RUN)" tclsh scripts/results_table.tcl doc/results.md signoff/dewcim.toml build/signoff/dewcim/spec \
	  signoff/dewcim_column.toml build/signoff/dewcim_column/spec \
	  signoff/dewcim_crossings.toml build/signoff/dewcim_crossings/spec

# The supply ripple at each phase and rate of sweep/supply.toml, at every corner, worst corners
# first; one worker a core of the CPU affinity (or WORKERS=N). Writes doc/supply-sweep.md.
supply-sweep: all
	tclsh scripts/supply_sweep.tcl $(WORKERS)

# The transfer deck with the bench's IREF at 1.6 and 2.4 uA, every corner, outside CI; one
# worker a core of the CPU affinity (or WORKERS=N). Writes doc/iref-sweep.md, failures too.
iref-sweep: all
	tclsh scripts/iref_sweep.tcl $(if $(WORKERS),-workers $(WORKERS))

# One whole-macro run at typical: wake-up, the zero frame and two conversions.
demo: all
	@start=$$(date +%s); \
	$(SIGNOFF) sim extra/demo.toml demo --corner tt --samples 0 --out build/demo; \
	echo "demo wall time: $$(( $$(date +%s) - start )) s"

# The datasheet's wake-up and noise plots (gnuplot from Debian's packages, not used by CI): the
# demo's waveforms, and the noise bench at ss_cold's process and supply at 85 C (its worst row).
plot-wakeup: demo
	gnuplot -e "wave='build/demo/spec/demo/tt/demo_wave.dat'" scripts/plot_wakeup.gp

plot-noise: all
	$(SIGNOFF) sim signoff/dewcim.toml noise --corner ss_cold --out build/plot-noise
	gnuplot -e "data='build/plot-noise/spec/noise/ss_cold_temp_85/noise.dat'; corner='ss process and 1.08 V, 85 C'" \
	  scripts/plot_noise.gp

# Each block's shortest bench at the corner crossings, once, outside CI; writes doc/crossings.md.
CROSSING_CORNERS := ss_cold_hv ss_hot_lv ff_hot_lv ff_cold_hv ss_cold_bcs ff_hot_wcs sf_cold_lv fs_cold_lv
CROSSING_BENCHES := memory column bias assist_stability dump_stability reset stability error_split comparator
JOBS ?= $(shell nproc)

crossings: all
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	  $(SIGNOFF) sim extra/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	    -j $(JOBS) --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
	done; \
	tclsh scripts/crossings_report.tcl extra/crossings.toml build/crossings "$(CROSSING_BENCHES)" \
	  $(CROSSING_CORNERS) > doc/crossings.md

# The model's transfer bench with its typical defaults, without block simulations (fast).
model: all
	mkdir -p build/model
	iverilog -g2012 -o build/model/transfer.vvp benches/model_transfer_tb.sv model/dewcim_macro.sv rtl/dewcim_ctrl.sv
	vvp -n build/model/transfer.vvp | grep -v '$$finish'

# The model's transfer curve, INL and DNL at every corner, outside CI: each corner's parameters
# from the model_params bench (block simulations), then PATTERNS patterns a k (fixed SEED).
# Writes doc/linearity.md, build/linearity/CORNER.dat and doc/transfer_inl.png.
LIN_CORNERS := tt ss_cold ff_hot sf fs
PATTERNS ?= 200
SEED ?= 1
linearity: all
	mkdir -p build/linearity
	$(SIGNOFF) sim signoff/dewcim.toml model_params --corner $(shell echo $(LIN_CORNERS) | tr ' ' ,) \
	  --samples 0 -j $(JOBS) --out build/linearity/params > build/linearity/params.log 2>&1 \
	  || { cat build/linearity/params.log; exit 1; }
	tclsh scripts/linearity.tcl build/linearity $(PATTERNS) $(SEED) $(LIN_CORNERS) > doc/linearity.md
	gnuplot -e "dir='build/linearity'" scripts/plot_linearity.gp

# Logic benches, Icarus: the controller's reset test on dewcim_ctrl alone, and its self-checking
# bench around the model. Each writes its log into SIGNOFF_DIR (build/ outside signoff) and
# prints its figure; the figure carries the result, and the target fails only when the
# simulation does not compile, run or reach its last line.
IVERILOG ?= iverilog
VVP ?= vvp
SIM_DIR = $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build)
CTRL_BENCH_SV := benches/ctrl_tb.sv model/dewcim_macro.sv rtl/dewcim_ctrl.sv

ctrl-reset: benches/ctrl_reset_tb.sv rtl/dewcim_ctrl.sv
	@mkdir -p $(SIM_DIR)
	@$(IVERILOG) -g2012 -Wall -o $(SIM_DIR)/ctrl_reset.vvp $^
	@set -o pipefail; $(VVP) -n $(SIM_DIR)/ctrl_reset.vvp | tee $(SIM_DIR)/ctrl_reset.log
	@grep -q '^ctrl_reset: finished$$' $(SIM_DIR)/ctrl_reset.log \
	  || { echo "ctrl-reset: the simulation did not reach its end"; exit 1; }

ctrl-bench: $(CTRL_BENCH_SV)
	@mkdir -p $(SIM_DIR)
	@$(IVERILOG) -g2012 -Wall -o $(SIM_DIR)/ctrl_bench.vvp $^
	@set -o pipefail; $(VVP) -n $(SIM_DIR)/ctrl_bench.vvp | tee $(SIM_DIR)/ctrl_bench.log
	@grep -q '^ctrl_bench: finished$$' $(SIM_DIR)/ctrl_bench.log \
	  || { echo "ctrl-bench: the simulation did not reach its end"; exit 1; }

# The controller through the stock OpenROAD flow (FLOW_HOME) on ihp-sg13g2, in $$SIGNOFF_DIR or
# build/flow; prints violations, slacks, power and area as figures.
flow:
	tclsh flow/run_flow.tcl

clean:
	rm -rf build
