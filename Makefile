PYTHON ?= python3
COSIM := build/cosim/sequencer_cosim.so
RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
INT1_GDS := build/layout/int1.gds

.PHONY: all cosim layout test pytest signoff convert clean

all: cosim

cosim: $(COSIM)

# vlnggen names the library after the first .v file it is given, so the wrapper is copied as one
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/sequencer_cosim.sv build/cosim/sequencer_cosim.v
	cd build/cosim && ngspice -b vlnggen -- $(CURDIR)/rtl/sequencer.sv sequencer_cosim.v > vlnggen.log 2>&1
	test -s $(COSIM) || { cat build/cosim/vlnggen.log; exit 1; }

layout: $(INT1_GDS)

# the script empties build/layout of its own cells first, so a failed run leaves no gds behind
$(INT1_GDS): layout/int1.tcl layout/extblock.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s $@ || { cat build/layout/magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	signoff run signoff/int1.toml
	signoff run signoff/helder.toml

test: layout pytest signoff

INPUT ?= 0.27

convert: cosim
	CONVERSION_INPUTS="$(INPUT)" signoff sim signoff/helder.toml conversion --corner tt

clean:
	rm -rf build
