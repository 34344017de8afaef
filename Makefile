# dewcim: builds what the benches load. `make` from the project's root.
#
# The controller runs in ngspice through d_cosim: `ngspice vlnggen` verilates the wrapper and the
# controller and links them with ngspice's shim into a shared library. vlnggen names its output
# after the first argument ending in ".v", so for .sv sources it writes "build/.so" (and
# build/_obj_dir); the rule renames it.

SHELL := /bin/bash
NGSPICE ?= ngspice

CTRL_SV := rtl/dewcim_ctrl_cosim.sv rtl/dewcim_ctrl.sv

.PHONY: all clean

all: build/dewcim_ctrl_cosim.so

build/dewcim_ctrl_cosim.so: $(CTRL_SV)
	rm -rf build/_obj_dir build/.so $@
	mkdir -p build
	cd build && $(NGSPICE) vlnggen -- -Wall --top-module dewcim_ctrl_cosim $(addprefix ../,$(CTRL_SV)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -f build/.so || { cat build/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv build/.so $@

clean:
	rm -rf build/_obj_dir build/.so build/dewcim_ctrl_cosim.so build/vlnggen.log
