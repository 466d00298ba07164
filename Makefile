# ----------------------------------------------------------------------------
# Makefile  HOWL build, benches and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/howl.toml
COSIM   := build/cosim/howl_sar_cosim.so
BENCHES := startup baseband detector listen receive trim

.PHONY: all cosim lint $(BENCHES) signoff test clean

all: cosim

# ----------------------------------------------------------------------------
# SAR logic for d_cosim
# ----------------------------------------------------------------------------

# vlnggen names the library after the first Verilog file and builds in the
# working folder, so it runs inside build/cosim.
$(COSIM): sim/howl_sar_cosim.v rtl/howl_sar.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -- vlnggen ../../sim/howl_sar_cosim.v ../../rtl/howl_sar.sv \
	    --top-module howl_sar_cosim -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL > vlnggen.log 2>&1 \
	    || (cat vlnggen.log; exit 1)
	test -f $@ || (cat build/cosim/vlnggen.log; exit 1)

cosim: $(COSIM)

lint:
	verilator --lint-only -Wall rtl/howl_sar.sv --top-module howl_sar

# ----------------------------------------------------------------------------
# Benches at the typical corner
# ----------------------------------------------------------------------------

$(filter-out receive,$(BENCHES)): cosim
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

receive: cosim
	$(SIGNOFF) sim $(CONFIG) receive --corner tt --out build/receive
	grep bits_ build/receive/spec/receive/tt/post.log

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
