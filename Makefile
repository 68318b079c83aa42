PYTHON ?= python3
COSIM := build/cosim/sequencer_cosim.so
RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: all cosim test pytest signoff convert clean

all: cosim

cosim: $(COSIM)

# vlnggen names the library after the first .v file it is given, so the wrapper is copied as one
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/sequencer_cosim.sv build/cosim/sequencer_cosim.v
	cd build/cosim && ngspice -b vlnggen -- $(CURDIR)/rtl/sequencer.sv sequencer_cosim.v > vlnggen.log 2>&1
	test -s $(COSIM) || { cat build/cosim/vlnggen.log; exit 1; }

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	signoff run signoff/helder.toml

test: pytest signoff

INPUT ?= 0.27

convert: cosim
	CONVERSION_INPUTS="$(INPUT)" signoff sim signoff/helder.toml conversion --corner tt

clean:
	rm -rf build
