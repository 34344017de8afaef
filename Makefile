# dewcim: `make` builds what the benches load; `make test` is the project's test; `make demo`
# runs one whole-macro conversion sequence at typical and prints its codes.

SHELL := /bin/bash
NGSPICE ?= ngspice
SIGNOFF ?= signoff

CTRL_SV := rtl/dewcim_ctrl_cosim.sv rtl/dewcim_ctrl.sv

.PHONY: all test own-tests demo clean model ctrl-bench ctrl-reset flow

all: build/dewcim_ctrl_cosim.so

# vlnggen names its library after the first argument ending in ".v", so for .sv sources it
# writes build/.so; the rule renames it.
build/dewcim_ctrl_cosim.so: $(CTRL_SV)
	rm -rf build/_obj_dir build/.so $@
	mkdir -p build
	cd build && $(NGSPICE) vlnggen -- -Wall --top-module dewcim_ctrl_cosim $(addprefix ../,$(CTRL_SV)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f build/.so || { cat build/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv build/.so $@

own-tests:
	tclsh tests/all.tcl

# Own tests first (their last line is 'N passed, N failed'), then the sign-off, whole, then the
# pending list. SIGNOFF FAIL or ERROR fails the target; OPEN and PASS do not.
test: all
	@set -o pipefail; status=0; \
	tclsh tests/all.tcl 2>&1 | tee build/own-tests.log || status=1; \
	$(SIGNOFF) run signoff/dewcim.toml 2>&1 | tee build/signoff-run.log; \
	echo "--- signoff/pending"; cat signoff/pending; \
	echo "--- bench wall times (s) and minutes per simulated microsecond"; \
	tclsh scripts/bench_times.tcl build/signoff/dewcim || status=1; \
	last=$$(grep -E '^SIGNOFF ' build/signoff-run.log | tail -1); \
	echo "own tests: $$(tail -1 build/own-tests.log)"; echo "sign-off: $$last"; \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	exit $$status

demo: all
	$(SIGNOFF) sim signoff/dewcim.toml transfer --corner tt --samples 0

# Parts not built yet: each fails, so its rows stay on the pending list.
model ctrl-bench ctrl-reset flow:
	@echo "$@: not built yet"; exit 1

clean:
	rm -rf build
