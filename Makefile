PYTHON ?= python3
COSIM := build/cosim/sequencer_cosim.so
RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
INT1_GDS := build/layout/int1.gds

.PHONY: all cosim layout test pytest signoff convert crossings mismatch clean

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

# the shortest bench of each block at the crossings of the ranges, outside CI
CROSSINGS := ss_cold_high ss_hot_low ff_cold_high ff_hot_low tt_passives_slow tt_passives_fast
CROSSING_BENCHES := bias_start hold_settle int1_step int2_loop quantizer_check phases_check det_charge
JOBS ?= 2

crossings: cosim
	rm -rf build/crossings && mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c 'signoff sim benches/crossings.toml $$0 --corner $$1 -j 1 --out build/crossings/$$0.$$1 \
	    > build/crossings/$$0.$$1.log 2>&1 || echo "$$0 $$1: signoff sim failed" >> build/crossings/failed.txt'
	cat build/crossings/*.log | grep -E '^(row|[a-z0-9_]+ [a-z_]+[ :])' > build/crossings/summary.txt
	cat build/crossings/summary.txt
	test ! -e build/crossings/failed.txt || { cat build/crossings/failed.txt; exit 1; }

# the five inputs at tt over five fixed mismatch seeds, outside CI
SEEDS ?= 5

mismatch: cosim
	signoff sim benches/mismatch.toml conversion --corner tt --samples $(SEEDS) -j $(JOBS) --out build/mismatch \
	  > build/mismatch.log 2>&1; status=$$?; cat build/mismatch.log; exit $$status

clean:
	rm -rf build
