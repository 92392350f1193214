# hibernal-sieve build and checks

SHELL := bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := sieve_tg sieve_amp sieve_trim sieve_bias sieve_clk sieve_ref sieve_latch
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/sieve.toml
CROSSINGS := crossings/crossings.toml
comma := ,
space := $(subst ,, )
CORNER ?= tt

.PHONY: all build netlists rtl test pytest rtl-test signoff mismatch amp-headroom amp-gain amp-mismatch crossings \
	startup clk latch ref logic-cosim slow-ramp clean

# the filter at typical, one nominal run
all: build
	signoff sim $(CONFIG) response --corner tt --samples 0

# the filter at typical with the rows' mismatch samples
mismatch: build
	signoff sim $(CONFIG) response --corner tt

build: netlists rtl

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd build/xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o . -N $*.spice ../../$<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

rtl: build/rtl/sieve_cal.vvp

build/rtl/sieve_cal.vvp: rtl/sieve_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

test: build pytest rtl-test signoff

pytest:
	python3 -m pytest -v tests

rtl-test: build/rtl/sieve_cal_tb.vvp
	vvp -n build/rtl/sieve_cal_tb.vvp

build/rtl/sieve_cal_tb.vvp: rtl/sieve_cal.sv tests/rtl/sieve_cal_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

signoff: build
	@echo "== signoff/pending"; cat signoff/pending
	signoff run $(CONFIG)

# block benches, one corner at a time (CORNER=ss_cold and so on)
# review case R14: the input CM window at ss_cold and at the passives-against-transistors crossing
amp-headroom: build
	signoff sim $(CONFIG) amp_headroom --corner ss_cold
	signoff sim $(CROSSINGS) amp_headroom --corner ss_cold_pbcs

# review case R19: the trim range against the corner spread and 4 sigma of the gain's and the latch's mismatch at
# ss_cold and ff_hot: amp_gain with 30 samples, latch_decide with 10 (a latch sample takes 5 to 10 CPU-minutes);
# outside CI
AMP_MISMATCH := build/amp-mismatch
amp-mismatch: build
	signoff sim $(CONFIG) amp_gain --corner ss_cold,ff_hot --samples 30 --out $(AMP_MISMATCH)/amp_gain
	signoff sim $(CONFIG) latch_decide --corner ss_cold,ff_hot --samples 10 --out $(AMP_MISMATCH)/latch_decide
	python3 measure/trim_range.py $(AMP_MISMATCH)

# each block's shortest bench once at the crossings of the specification's ranges (crossings/crossings.toml);
# outside CI
CROSS_CORNERS := ss_cold ff_hot_low ss_cold_pbcs ff_hot_pwcs
crossings: build
	signoff sim $(CROSSINGS) amp_headroom amp_gain latch_decide clk_phases ref_ladder startup response \
	  --corner $(subst $(space),$(comma),$(CROSS_CORNERS)) --samples 0 --out build/crossings

amp-gain: build
	signoff sim $(CONFIG) amp_gain --corner $(CORNER)

startup: build
	signoff sim $(CONFIG) startup --corner $(CORNER)

clk: build
	signoff sim $(CONFIG) clk_phases --corner $(CORNER)

latch: build
	signoff sim $(CONFIG) latch_decide --corner $(CORNER)

ref: build
	signoff sim $(CONFIG) ref_ladder --corner $(CORNER)

logic-cosim: build
	signoff sim $(CONFIG) logic_cosim --corner tt

# review case R11: the search with VDD 1 % below its final value (a row of signoff/sieve.toml)
slow-ramp: build
	signoff sim $(CONFIG) slow_ramp --corner tt

clean:
	rm -rf build
