# hibernal-sieve build and checks

SHELL := bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := sieve_tg sieve_amp_trim sieve_bias sieve_clk sieve_ref sieve_latch
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/sieve.toml
CROSSINGS := crossings/crossings.toml
comma := ,
space := $(subst ,, )
CORNER ?= tt

.PHONY: all build netlists layout layout-png extracted rtl test pytest rtl-test signoff mismatch amp-headroom amp-gain amp-mismatch amp-offset-check trim-map crossings cm-apart model logic-test flow routed-test model-drift model-thd model-draws plots \
	startup clk latch ref logic-cosim slow-ramp clean

# the filter at typical, one nominal run
all: build
	signoff sim $(CONFIG) response --corner tt --samples 0

# the filter at typical with the rows' mismatch samples
mismatch: build
	signoff sim $(CONFIG) response --corner tt

build: netlists layout extracted rtl

# the drawn amplifier with its trim: Magic runs the layout script, then EXTBlock is added over its rppd
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
layout: build/layout/sieve_amp_trim.gds

# the trim array's map is generated and committed (layout/trim_map.tcl); rerun after a change to layout/trim_map.py
trim-map:
	python3 layout/trim_map.py layout/trim_map.tcl

build/layout/sieve_amp_trim.gds: layout/sieve_amp_trim.tcl layout/trim_map.tcl layout/extblock.py
	@mkdir -p build/layout
	cd layout && LAYOUT_OUT=../build/layout magic -dnull -noconsole -rcfile $(MAGICRC) sieve_amp_trim.tcl \
		< /dev/null > ../build/layout/sieve_amp_trim.log 2>&1
	@grep '^LAYOUT' build/layout/sieve_amp_trim.log
	@test -s $@ || { echo "magic wrote no $@ (build/layout/sieve_amp_trim.log)"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd build/xschem && XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o . -N $*.spice ../../$<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

# the trim DAC's unit array is typed out by its script (a regular array) and committed beside it
xschem/sieve_trim_array.sch: xschem/trim_array.py
	python3 $<

build/xschem/sieve_amp_trim.spice: xschem/sieve_trim_array.sch xschem/sieve_trim_array.sym

# the netlist that the filter's runs simulate: Magic's extraction (signoff extract, capacitance only) with the
# parallel fingers of each device joined as one instance with the multiplier m (layout/merge_parallel.py), which the
# kit's model evaluates as the fingers apart (bench amp_netlist) and signoff checks against the schematic
extracted: build/extracted/sieve_amp_trim.merged.spice

build/extracted/sieve_amp_trim.merged.spice: build/layout/sieve_amp_trim.gds build/xschem/sieve_amp_trim.spice \
		layout/merge_parallel.py
	signoff extract signoff/amp.toml sieve_amp_trim
	python3 layout/merge_parallel.py build/extracted/sieve_amp_trim.spice $@

# the layout's picture for the datasheet, committed in doc/
layout-png: build/layout/sieve_amp_trim.gds
	klayout -zz -r layout/layout_png.py -rd gds=$< -rd png=doc/sieve_amp_trim_layout.png

rtl: build/rtl/sieve_cal.vvp

build/rtl/sieve_cal.vvp: rtl/sieve_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

test: build pytest rtl-test logic-test signoff

pytest:
	python3 -m pytest -v tests

rtl-test: build/rtl/sieve_cal_tb.vvp
	vvp -n build/rtl/sieve_cal_tb.vvp

build/rtl/sieve_cal_tb.vvp: rtl/sieve_cal.sv tests/rtl/sieve_cal_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# the same testbench around the real-number model, whose network, amplifier and latch decide (WITH_MODEL): the
# architecture's ideal capacitors, an ideal amplifier and Vcal = 0.2 V; the testbench writes the gains over the
# gain file's, which is made here (code, G, chord gain, offset a line)
LOGIC_MODEL_ARGS := +c1=0.33e-12 +c2=0.15e-12 +c3=0.33e-12 +c4=1.0e-12 +c5=0.05e-12 +c6=2.5e-12 \
	+cp1=0 +cp2=0 +cp3=0 +cp4=0 +cpo=0 +cin_amp=0 +cout_amp=0 +rout_amp=1e-3 +c_next=0.5e-12 \
	+k=0.96969697 +tap=1 +vos_latch=0 +gains=build/rtl/logic_gains.txt

logic-test: build/rtl/sieve_logic_tb.vvp build/rtl/logic_gains.txt
	vvp -n build/rtl/sieve_logic_tb.vvp $(LOGIC_MODEL_ARGS)

build/rtl/sieve_logic_tb.vvp: rtl/sieve_cal.sv model/sieve_model.sv tests/rtl/sieve_cal_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -DWITH_MODEL -o $@ $^

# records too long for CI, on the model (model/records.py): the cutoff's drift after a calibration over supply and
# temperature (review case R10), THD against amplitude at three corners, and the calibration over 1,000 draws of the
# amplifier's and the latch's mismatch at ss_cold and ff_hot (after make amp-mismatch, whose latch runs it takes)
model-drift: build
	python3 model/records.py drift build/model-drift

model-thd: build
	python3 model/records.py thd build/model-thd

model-draws: build
	@test -d $(AMP_MISMATCH)/latch_decide || { echo "run make amp-mismatch first"; exit 1; }
	python3 model/records.py draws build/model-draws --latch $(AMP_MISMATCH)/latch_decide

# the datasheet's curves (doc/plots/*.png, committed) from a sign-off run's records and the model's draws
# (make model-draws); RUN names the run's folder, build/signoff/sieve after make test
RUN ?= build/signoff/sieve
plots:
	python3 doc/plots.py $(RUN) build/model-draws doc/plots

# the calibration logic through the kit's OpenROAD flow (flow/flow.py; work in build/flow), and the routed netlist
# in Icarus with the kit's cell models: the reset checks and one search of the RTL testbench (+short)
STDCELL_V := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
ROUTED_V := build/flow/results/ihp-sg13g2/sieve_cal/base/6_final.v

flow:
	python3 flow/flow.py

routed-test:
	@test -f $(ROUTED_V) || { echo "run make flow first"; exit 1; }
	iverilog -g2012 -o build/rtl/sieve_routed_tb.vvp $(ROUTED_V) $(STDCELL_V)/sg13g2_stdcell.v \
	  $(STDCELL_V)/sg13g2_udp.v tests/rtl/sieve_cal_tb.sv
	vvp -n build/rtl/sieve_routed_tb.vvp +short

build/rtl/logic_gains.txt:
	@mkdir -p build/rtl
	for code in $$(seq 0 63); do echo "$$code 1 1 0"; done > $@

# every configuration in signoff/ runs whole; the target fails if any of them fails
signoff: build
	@echo "== signoff/pending"; cat signoff/pending
	@rc=0; for c in $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml))); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

# block benches, one corner at a time (CORNER=ss_cold and so on)
# review case R14: the input CM window at ss_cold and at the passives-against-transistors crossing
# it reads each device's operating point by name, which only the schematic keeps (--schematic)
amp-headroom: build
	signoff sim $(CONFIG) amp_headroom --corner ss_cold --schematic
	signoff sim $(CROSSINGS) amp_headroom --corner ss_cold_pbcs --schematic

# review case R19: the trim range against the corner spread and 4 sigma of the gain's and the latch's mismatch at
# ss_cold and ff_hot: amp_gain with 30 samples, latch_decide with 10 (a latch sample takes 5 to 10 CPU-minutes);
# outside CI
AMP_MISMATCH := build/amp-mismatch
amp-mismatch: build
	signoff sim $(CONFIG) amp_gain --corner ss_cold,ff_hot --samples 30 --out $(AMP_MISMATCH)/amp_gain
	signoff sim $(CONFIG) latch_decide --corner ss_cold,ff_hot --samples 10 --out $(AMP_MISMATCH)/latch_decide
	python3 measure/trim_range.py $(AMP_MISMATCH)

# review case R26: the planted test bug tests/cases/amp_input_offset_10mv.patch (10 mV in series with one amplifier
# input) in a copy of the benches; amp_gain with the samples of amp-mismatch, whose latch_decide runs it reuses, and
# trim_range.py must find the range short (exit 1); outside CI
OFFSET_CHECK := build/offset-check
amp-offset-check: build
	@test -d $(AMP_MISMATCH)/latch_decide || { echo "run make amp-mismatch first"; exit 1; }
	rm -rf $(OFFSET_CHECK) && mkdir -p $(OFFSET_CHECK)/copy/build $(OFFSET_CHECK)/result
	cp -r benches spice signoff measure tests $(OFFSET_CHECK)/copy/
	cp -r build/xschem build/extracted build/layout build/rtl $(OFFSET_CHECK)/copy/build/
	cd $(OFFSET_CHECK)/copy && patch -p1 -i tests/cases/amp_input_offset_10mv.patch
	cd $(OFFSET_CHECK)/copy && signoff sim signoff/sieve.toml amp_gain --corner ss_cold,ff_hot --samples 30 \
	  --out ../result/amp_gain
	ln -s ../../amp-mismatch/latch_decide $(OFFSET_CHECK)/result/latch_decide
	python3 measure/trim_range.py $(OFFSET_CHECK)/result; status=$$?; \
	  if [ $$status -eq 1 ]; then echo "amp-offset-check: the range is found short, as it must be"; \
	  else echo "amp-offset-check: trim_range.py exited $$status, not 1"; exit 1; fi

# each block's shortest bench once at the crossings of the specification's ranges (crossings/crossings.toml);
# outside CI
CROSS_CORNERS := ss_cold ff_hot_low ss_cold_pbcs ff_hot_pwcs
# (amp_headroom reads devices by name, so it runs on the schematic; the others on the extracted amplifier)
crossings: build
	signoff sim $(CROSSINGS) amp_headroom --corner $(subst $(space),$(comma),$(CROSS_CORNERS)) --samples 0 \
	  --schematic --out build/crossings/schematic
	signoff sim $(CROSSINGS) amp_gain latch_decide clk_phases ref_ladder startup response \
	  --corner $(subst $(space),$(comma),$(CROSS_CORNERS)) --samples 0 --out build/crossings

# review case R21: the calibrated filter with the signal's and the reference's CM at opposite ends of the window,
# both ways, at ss_cold and ff_hot (four whole-filter runs); outside CI
CM_APART := build/cm-apart
cm-apart: build
	signoff sim $(CONFIG) response --corner ss_cold,ff_hot --samples 0 --at vcm=0.72 --at vcm_ref=0.78 \
	  --out $(CM_APART)/signal_low
	signoff sim $(CONFIG) response --corner ss_cold,ff_hot --samples 0 --at vcm=0.78 --at vcm_ref=0.72 \
	  --out $(CM_APART)/signal_high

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

# the real-number model from block runs at one corner, against the transistor filter at the model's code
model: build
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0

clean:
	rm -rf build
