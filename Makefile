# ----------------------------------------------------------------------------
# Makefile  HOWL build, benches and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/howl.toml
COSIM   := build/cosim/howl_sar_cosim.so
BENCHES := startup baseband detector listen receive trim model
DRAWN   := howl_det howl_bb
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all cosim layout extract picture plots crossed lint $(BENCHES) sweep strong band blocker channels \
        sar_bench sar_reset sar_flow signoff test clean

all: cosim layout extract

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

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

# Each script draws its block from the kit's device generators and writes
# build/layout/CELL.gds; Magic runs from the project root.
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 \
	    || (tail -40 build/layout/$*.log; exit 1)
	test -f $@ || (tail -40 build/layout/$*.log; exit 1)

layout: $(DRAWN:%=build/layout/%.gds)

# The whole-receiver benches and the drawn blocks' own benches simulate the
# extraction with its parallel fingers merged, which keeps every net and
# capacitor and halves the device count of the carrier run. Each block's
# configuration names this merged netlist through its merged entry, which
# is emptied here so that signoff extract writes Magic's netlist.
build/extracted/%.merged.spice: build/layout/%.gds layout/merge_fingers.py
	$(SIGNOFF) extract signoff/$*.toml $* -D merged=
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

extract: $(DRAWN:%=build/extracted/%.merged.spice)

# The picture is committed; it is drawn again only by this target.
PYTHON_EXE ?= python3
picture: layout
	$(PYTHON_EXE) doc/plot_layout.py

# The datasheet curves are committed; they are drawn again only by this
# target, from a finished sign-off of signoff/howl.toml and make sweep.
plots:
	$(PYTHON) doc/plot_datasheet.py --signoff build/signoff/howl --sweep build/sweep/receive_sweep.csv

# Crossed corners, outside the sign-off (about 25 minutes at two runs at once)
crossed: cosim extract
	bash benches/crossed.sh

lint:
	verilator --lint-only -Wall rtl/howl_sar.sv --top-module howl_sar

# ----------------------------------------------------------------------------
# Benches at the typical corner
# ----------------------------------------------------------------------------

$(filter-out receive,$(BENCHES)): cosim extract
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

# DBM sets the available carrier power; -50 is the specification's
DBM ?= -50
receive: cosim extract
	rm -rf build/receive_$(DBM)
	HOWL_INPUT_DBM=$(DBM) $(SIGNOFF) sim $(CONFIG) receive --corner tt --out build/receive_$(DBM)
	cat build/receive_$(DBM)/spec/receive/tt/command.log

# Receive at tt on the band's edge channels, 906 and 924 MHz, side by side
# (some 20 minutes)
band: cosim extract
	rm -rf build/band && mkdir -p build/band
	for mhz in 906 924; do \
	    HOWL_CARRIER_MHZ=$$mhz $(SIGNOFF) sim $(CONFIG) receive --corner tt --samples 0 \
	        --out build/band/$$mhz > build/band/$$mhz.log 2>&1 & \
	done; wait
	for mhz in 906 924; do \
	    echo "$$mhz MHz:"; cat build/band/$$mhz/spec/receive/tt/command.log; \
	done

# Channel-selection attempts through the bench match at tt, with their
# table in build/channels/channels.csv (about 15 s)
channels:
	$(PYTHON) benches/channels.py --out build/channels

# A CW blocker 2 MHz from a -50 dBm wanted signal, stepped in 3 dB until
# 1, 0, 1 is lost, for a blocker after cal_done and for one present from
# enable with the shunt and with rf_open high, three runs at a time, into
# build/blocker/blocker.csv (about 1.5 hours)
blocker: cosim extract
	$(PYTHON) benches/blocker.py --out build/blocker

# Receive at tt from -50 dBm down in 2 dB steps, four powers side by side,
# until a batch holds a missed power (some 25 minutes a batch)
sweep: cosim extract
	$(PYTHON) benches/sweep.py --out build/sweep

# Strong-input bench at one corner from FROM to TO dBm in STEP dB steps, two
# runs at a time, with its table in build/strong/CORNER/strong_sweep.csv
# (for example make strong CORNER=ss_cold FROM=-45 TO=0)
CORNER ?= tt
FROM   ?= -30
TO     ?= 0
STEP   ?= 10
strong: cosim extract
	$(PYTHON) benches/strong_sweep.py --corner $(CORNER) --from $(FROM) --to $(TO) \
	    --step $(STEP) --out build/strong/$(CORNER)

# ----------------------------------------------------------------------------
# Logic benches and flow
# ----------------------------------------------------------------------------

# The same commands as the sign-off's, each built from rtl/ (the flow takes
# about 5 minutes on two cores)
sar_bench:
	bash benches/sar_sim.sh howl_sar_tb failures

sar_reset:
	bash benches/sar_sim.sh howl_sar_reset_tb unknown_outputs

sar_flow:
	$(PYTHON) flow/sar_flow.py

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff: cosim extract
	$(SIGNOFF) run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
