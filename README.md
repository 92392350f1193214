# hibernal-sieve

hibernal-sieve is a fully differential second-order switched-capacitor lowpass filter for the analog baseband of a
narrowband receiver, as a hard IP block on IHP SG13G2. Its cutoff is 1.0 MHz at a 40 MHz clock, and a gain search
at start-up holds the cutoff within 5 % at every corner. It runs from the 1.2 V rail that it shares with the modem's
logic.

The filter is the Sallen-Key-derived switched-capacitor lowpass of *Analysis and Design Methodologies for
Switched-Capacitor Filter Circuits in Advanced CMOS Technologies* (Serra, 2017), sections 5.1.2 and 6.2.2. A
low-gain voltage-combiner amplifier (a degenerated NMOS pair summed with a PMOS follower behind a DC level shifter,
closed gain G near 1) takes the place of an op-amp. No node is a virtual ground, so the capacitors absorb the switch
and amplifier parasitics, and the cutoff follows G almost one for one. A 6-bit current DAC trims G, and a
two-pass successive-approximation search sets it against a ratio of resistors when RSTN is released.

```
 PHI1 PHI2 ─► sieve_clk ─► P1 P1B P2 P2B, STROBE, CLK_CAL
 INP/INN ─►[S0: IN, or ±Vcal in calibration]─► sieve_net (TGs, cap_cmim) ─► sieve_gain ─┬─► OUTP/OUTN
                                 node 4 ◄─[Scal: ±Vcal in calibration]      (amp, trim, │
 VREFP/VREFN ─► sieve_ref (rppd ladder, polarity swap) ─► ±Vcal, ±k·Vcal       bias)    │
   ±k·Vcal ─► sieve_latch (sampling MIMs, preamp storing its offset, StrongARM, SR hold) ◄─┘
 RSTN, TRIM_OVR, TRIM_IN[5:0] ─► sieve_cal (SystemVerilog) ◄─ CMP
                                   └─► TRIM[5:0], CAL, POL, STROBE_EN ─► DONE, SAT, TRIM[5:0]
```

## Results

Every figure below is from one run of `make test` (`signoff run` on signoff/amp.toml and signoff/sieve.toml) on a
copy of the tree of commit 23ed47c (its report.json and each run's post.log), with the whole-filter runs at reltol
4e-4 (Run times, below); that copy still listed row amp_netlist_cin in signoff/pending, so its sieve verdict was
FAIL on that stale row alone, which 23ed47c removes. The clean-clone CI run of commit 32fe2b8 read every row's
figure again, to the last digit printed, and ended SIGNOFF PASS. doc/datasheet.md holds the same figures with THD at all three corners, the model's records,
power by block and the curves. The amplifier with its trim DAC is simulated as drawn: Magic's extraction of
layout/sieve_amp_trim.tcl (capacitance only), its parallel fingers joined by the multiplier m, which the kit's model
evaluates as the fingers apart (Drawn amplifier, below). Every other leaf is its schematic (netlisted from xschem,
kit devices, estimated wire and plate loads). ngspice runs them with the calibration logic in Icarus, at the
corner's process, supply and temperature.

| Row (specification) | Limit | tt | ss_cold | ff_hot | Mismatch, 5 samples a corner |
|---|---|---|---|---|---|
| Cutoff after calibration (MHz) | 0.95 to 1.05 | 1.0000 | 1.0114 | 0.9892 | 0.9953 to 0.9992 (tt), 1.0083 to 1.0119 (ss_cold), 0.9853 to 0.9893 (ff_hot) |
| Passband gain at 50 kHz (dB), from a 400 mV differential one-period pulse (twice the full scale's 200 mV peak) | -0.5 to 0.5 | -0.093 | -0.334 | -0.086 | -0.372 to -0.066 |
| Attenuation at 6 MHz (dB) | at least 26 | 28.98 | 28.94 | 28.97 | 28.933 to 28.983 |
| Supply rejection, 10 mV at 2 MHz (dB) | at least 35 | 95.9 | 98.7 | 94.8 | 62.9 to 79.3 (tt), 65.4 to 78.6 (ss_cold), 60.9 to 72.6 (ff_hot) |
| THD, 400 mVpp differential at 200 kHz (dB) | at most -50 | -78.64 | | | |
| Calibration time (cycles) | at most 200 | 122 | 122 | 122 | 122 |
| Supply current while filtering (mA, logic excluded; the limit holds at tt) | at most 0.83 | 0.599 | 0.454 | 0.755 | 0.596 to 0.606 (tt) |
| Step overshoot (%) | at most 20 | 2.26 | 2.44 | 2.06 | 1.99 to 2.44 |
| Bias start-up to 2 % (us), at -40 C and 85 C | at most 5 | 0.094, 0.130 | 0.114, 0.150 | 0.078, 0.113 | |
| In-band noise, an estimate from .noise and kT/C (uVrms, stretch) | at most 150 | 61.6 | | | |
| Cutoff error before trim, code 32 (%, reported) | | -0.01 | +2.01 | -2.27 | |
| Cutoff after a search with VDD 1 % low (MHz, the project's row for review case R11) | 0.95 to 1.05 | 0.9971 | | 0.9862 | |
| The amplifier's input capacitance at code 32, the filter's netlist against Magic's extraction as written (%, the project's row amp_netlist_cin) | at most 1 | 0.00 | 0.00 | 0.00 | |
| Model against transistors, calibrated cutoff (%, bench model; README, Model) | at most 3 | 0.33 | 0.38 | 0.49 | |
| The model's calibrated cutoff (MHz, the project's row model_cutoff) | 0.98 to 1.02 | 0.99659 | 1.00748 | 0.98420 | |
| Logic: failed checks of the self-checking bench around the model (Icarus) | 0 | 0 | | | |
| Logic: unknown outputs after reset (Icarus, around the model) | 0 | 0 | | | |
| Logic: failed checks of the RTL testbench (the project's row) | 0 | 0 | | | |
| Logic through the kit's OpenROAD flow: routing, DRC and antenna violations | 0 | 0 | | | |
| Worst setup and hold slack at the kit's slow and fast corners, 5 % derates (ns) | at least 0 | 7.416, 0.118 | | | |

The trim codes found were 31 to 33 at tt, 28 to 31 at ss_cold and 35 to 37 at ff_hot (32, 29 and 36 in the nominal
runs), and SAT stayed low in all 18 (row search_in_range, review case R26). Every one of the 18 calibrated cutoffs
lies within 2 % (0.9853 to 1.0119 MHz; the stretch row cutoff_2pct). The bias reaches 0.1 % of its final current
within 0.281 us at every corner and both temperatures (startup bench, settle_0p1_us). The supply rejection of the
nominal runs, 94.8 to 98.7 dB, is that of the drawn halves as mirror images (Drawn amplifier, below); the mismatch
samples read 61 to 79 dB, set by the devices' random mismatch, not the drawing. The blocks at the crossings of the
specification's ranges are in doc/design-notes.md, Crossings.

The amplifier alone (`make amp-gain`, i.e. `signoff sim signoff/sieve.toml amp_gain`, nominal, on the extracted
amplifier, a copy of the tree of commit 23ed47c, at tt, ss_cold and ff_hot) gives G = 0.9723 at code 32 at tt,
0.8794 at code 0 and 1.1001 at code 63 (-9.3 % and +13.4 % of k), a largest step of 0.528 % of G with every step
rising, and 535 uA with its trim DAC and 37 uA of bias; G at code 32 is 0.9839 at ss_cold and 0.9580 at ff_hot. Its
differential output per volt of supply at 2 MHz is -106.3, -104.5 and -103.5 dB at codes 32, 27 and 37 (tt). The
supply current row is measured with the logic in Icarus, which draws nothing there.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice with XSPICE and d_cosim, xschem, Magic, KLayout (and its
Python module, `$PYTHON_EXE`), Icarus Verilog, Yosys, OpenROAD with its flow scripts (ORFS, `$FLOW_HOME`, platform
ihp-sg13g2), Python 3 with numpy, scipy and pytest (matplotlib too for `make plots` alone), and `signoff`, the
project's sign-off tool. There are two configurations, and `make test` runs `signoff run` on each:
`signoff/amp.toml` (kind analog: the drawn amplifier with its trim, its DRC, LVS, extraction, its own row and its
planted layout fault) and `signoff/sieve.toml` (kind models: every row of the specification on the whole filter).
The last line of each run is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`; `SIGNOFF FAIL` means that something failed that is not listed there,
and `SIGNOFF PARTIAL` that `--only` left checks out. `make test` fails if either run fails.

| Command | What it does |
|---|---|
| `make` | Netlists the leaf cells, draws and extracts the amplifier with its trim, compiles the logic, and runs the whole filter at typical once, with no mismatch sample (the response bench, `--samples 0`), printing its figures |
| `make layout` | Runs layout/sieve_amp_trim.tcl in Magic: build/layout/sieve_amp_trim.gds, and the layout figures it prints (largest N+-to-tie distance, least space beside a wide line, size) |
| `make extracted` | Magic's extraction of the drawn amplifier (`signoff extract`, capacitance only) with each device's parallel fingers joined into one instance with the multiplier m by layout/merge_parallel.py: the netlist that the filter's runs simulate |
| `make layout-png` | Redraws doc/sieve_amp_trim_layout.png from the GDS (KLayout) |
| `make mismatch` | The response bench at typical with the rows' mismatch samples |
| `make test` | What CI runs: the measurement and logic tests, then `signoff run` on signoff/amp.toml and on signoff/sieve.toml (every corner and mismatch sample), after printing `signoff/pending` |
| `make amp-headroom` | Review case R14: the amplifier's current-source margins over the input CM window, at ss_cold and at the passives-against-transistors crossing; on the schematic, whose devices it reads by name |
| `make amp-mismatch` | Review case R19: amp_gain with 30 mismatch samples and latch_decide with 10 at ss_cold and ff_hot, then `measure/trim_range.py` on their logs (the amplifier's output offset with the latch's; a sample whose analyses failed is refused), which fails if the range falls short (doc/design-notes.md, Trim range); outside CI |
| `make amp-offset-check` | Review case R26, after `make amp-mismatch`: the planted test bug tests/cases/amp_input_offset_10mv.patch (10 mV in series with one amplifier input) in a copy of the benches, amp_gain with the same samples, and `measure/trim_range.py`, which must find the range short; outside CI |
| `make trim-map` | Writes layout/trim_map.tcl, the trim array's map, from layout/trim_map.py (committed with its output) |
| `make crossings` | Each block's shortest bench once at ss_cold and at the three crossings of `crossings/crossings.toml`; outside CI |
| `make cm-apart` | Review case R21: the response bench, nominal, at ss_cold and ff_hot with the signal's CM and the reference's at opposite ends of the window, both ways (four whole-filter runs; doc/design-notes.md, Signal and reference CM apart); outside CI |
| `make model CORNER=ss_cold` | The bench model at one corner: block runs, the model, and the transistor filter at the model's code (README, Model) |
| `make rtl-test`, `make logic-test` | The calibration logic's testbench (tests/rtl/sieve_cal_tb.sv) around the RTL with a behavioural latch, and around the real-number model; each prints its failed checks and unknown outputs after reset |
| `make flow` | The calibration logic through the kit's OpenROAD flow (flow/flow.py, work in build/flow): its violations and worst slacks (Calibration logic, below) |
| `make routed-test` | After `make flow`: the routed netlist in Icarus with the kit's cell models, the testbench's reset checks and one search |
| `make model-drift`, `make model-thd`, `make model-draws` | The records too long for CI, on the model (model/records.py; doc/datasheet.md): the cutoff's drift over supply and temperature after a calibration at each corner; THD against amplitude at the three corners; the calibration over 1,000 draws of the amplifier's and the latch's mismatch at ss_cold and ff_hot (after `make amp-mismatch`) |
| `make plots RUN=...` | The datasheet's curves (doc/plots/) from a sign-off run's records and the model's draws |
| `make amp-gain CORNER=ss_cold`, `make startup`, `make clk`, `make latch`, `make ref`, `make logic-cosim`, `make slow-ramp` | One bench at one corner |

## Ports

| Port | Direction | Function and level |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V; VSS is the substrate |
| INP, INN | in | CM 0.75 +- 0.03 V, full scale 400 mVpp differential; driven from 1 kOhm with 0.2 pF |
| OUTP, OUTN | out | valid at the fall of PHI1; CM 0.80 V; load 0.5 pF each |
| PHI1, PHI2 | in | two non-overlapping phases: period 25.0 ns, each high 11.5 ns, gaps 1.0 ns at the 50 % points |
| VREFP, VREFN | in | calibration reference: a CM of 0.75 +- 0.03 V, +- 100 mV (200 mV differential), through 500 Ohm. The search sets the gain at this CM, so a signal CM above the reference's raises fc by 0.24 % per 10 mV at ss_cold and 0.14 % per 10 mV at ff_hot (`make cm-apart`, doc/design-notes.md, Signal and reference CM apart): 60 mV apart, fc is 2.7 % high at ss_cold |
| RSTN | in | active low; may rise only 0.5 us after VDD is within 1 % of its final value and inside 1.14 to 1.26 V; the search starts then, behind a two-flop synchroniser |
| TRIM_OVR, TRIM_IN[5:0] | in | with TRIM_OVR high the search is skipped, the trim is TRIM_IN and DONE is high; when TRIM_OVR falls, DONE clears and a full search runs |
| DONE, SAT | out | DONE is high once the trim is set, until RSTN falls; SAT is high if either pass ended on code 0 or 63 |
| TRIM[5:0] | out | the trim code in use; 32 in reset |

The input CM is 0.75 V, not the 0.60 V first planned, because an NMOS pair at 0.60 V leaves its tails no headroom at
1.14 V and -40 C (doc/design-notes.md, "Amplifier headroom and common mode").

## Calibration

With RSTN low the filter input and the amplifier input (node 4) are tied to +-Vcal, the ends of a ladder across
VREFP and VREFN, and the trim sits at code 32. After RSTN rises, two 6-bit searches run, each bit given 8 cycles to
settle and one strobe: pass A with the reference as it is, pass B with it reversed and the decision inverted. The
latch compares the amplifier's output with k*Vcal (k = 32/33, a ladder ratio) through sampling capacitors, so only
the amplifier's and the latch's offsets remain, and the two passes cancel them. Each pass must still find its code
inside the trim's range with both offsets (review cases R19 and R26): the latch's preamplifier stores its own offset
on the sampling capacitors in P2, and the amplifier's level shifters are four fingers each, which halves their share
(Drawn amplifier, below; the range that is left is in signoff/pending, trim_range). The code used is the mean of the two, with the half-LSB
bias of each pass compensated. The search takes 122 cycles from the release of RSTN to DONE.

The whole filter's figures are taken after calibration. The supply current (idd_ma) is the mean current from VDD
while the pulse response settles; it leaves out the calibration logic, which runs in Icarus through ngspice's
d_cosim and draws no current there.

## Drawn amplifier

The amplifier with its trim DAC is one drawn leaf, sieve_amp_trim: xschem/sieve_amp_trim.sch (with the unit array
xschem/sieve_trim_array.sch) is its LVS reference, and layout/sieve_amp_trim.tcl draws it in Magic from the kit's
device generators with Metal1 to Metal3 straps. The bias and every other block stay schematics.

![layout](doc/sieve_amp_trim_layout.png)

- Trim units: 176 units (W 3.2 um, L 3 um) in 8 rows of 22, a ring of dummies around them. The map
  (layout/trim_map.tcl, written by layout/trim_map.py, `make trim-map`) gives each row as many P as N units of every
  bit, and each bit of the two halves the same centroid and the same second moments about the array's centre; bit 0
  (one unit a half) and the 25th fixed unit of each half sit on the four centre cells. Each row carries its units'
  drains on Metal2 tracks that all run the row's width and on past the buses at the right: the P half's nets, then
  the N half's in the mirror order, so that each track's neighbours are mirror images of its partner's. The buses
  run each bit's P and N lines side by side with a VSS line between bits, every bit's lines of equal length.
- Amplifier, each row mirror-symmetric about the array's centre line: the pair M1 (P N N P, a dummy at each end)
  with the level shifters M6P and M6N outside it (four fingers of 3.2/0.3 um each, drains in the middle, fed from
  the top VDD line on Metal3); the followers M2 in four n-wells (P N N P), each well on its own output with a dummy
  at each end; the top sources M4 (P N N P, dummies at the ends) in one n-well with an n-tap strip above and below
  the 20 um fingers. The loads RLP and RLN (18.35 um) and the degeneration RDEG are rppd bars in one row between two
  dummy bars. Over the NMOS row and the followers, each pair of lines (SHIFT, TAIL, OUT, IN) lies side by side
  between VSS shields, with VDD off them.
- Steering switches in two rows (P, and N as its mirror) with the TRIM and TRIMB lines between them, the six
  complement inverters at their left; substrate ties between every switch pair.

Layout figures, printed by the script from its own geometry (`make layout`, the tree of commit eab6e4c): size 127.2 x
114.7 um; the largest distance from any part of an N+ area outside a well to a substrate tie 11.66 um (LU.b: 20 um);
the least space beside a wide line 0.220 um, beside a 0.4 um VSS rail on Metal1 (0.22 um needed). The kit's DRC
finds no error and LVS matches (`signoff run signoff/amp.toml`, same tree; area 14,586 um2). The script also prints each net's unit
count, centroid and second moments in the array: every bit's two halves agree in all of them but bit 1's xy moment
(+45 and -45 um2, two units a half) and bit 0's centroid (one unit a half, 6.4 um apart); the fixed units'
centroids lie 0.26 um apart and their xy moments 0.8 um2 apart.

The block's own rows (amp.toml, on the extracted amplifier, same tree): the closed gain at codes 0, 32 and 63
changes across the input CM window 0.72 to 0.78 V, relative to its value at 0.75 V where calibration runs, by at most
1.91 % at tt, 2.51 % at ss_cold and 1.53 % at ff_hot (bench amp_cm, against 1 %; in signoff/pending with three
attempts, doc/design-notes.md, Gain across the input CM window), and every step of G between adjacent codes rises
at the three corners, the largest step being 0.528 %, 0.512 % and 0.527 % of G at tt, ss_cold and ff_hot against
the architecture's 0.55 % (bench amp_gain, row trim_monotonic).

The filter's runs simulate Magic's extraction (capacitance only) with the parallel fingers of each device joined
into one instance with the multiplier m (one finger's W and L, the fingers' junction areas and perimeters as their
mean), and the dummies whose terminals are all on one net left out: 580 fingers into 58 instances (`make extracted`,
layout/merge_parallel.py). The kit's MOS model multiplies every current, charge and junction of an instance by m, so
it evaluates the joined netlist as the fingers side by side; row amp_netlist_cin holds it to Magic's extraction as
written (bench amp_netlist: the model's amplifier block run on both at code 32), and the input capacitance reads
117.98, 115.04 and 122.00 fF a side on both at tt, ss_cold and ff_hot, the output capacitance and resistance the
same to the digits printed (the run of Results, on a copy of the tree of commit 23ed47c). Under mismatch the kit
draws the threshold and mobility spread by 1/sqrt(m W L), the fingers' sum, as fingers apart average theirs; its dW
and dL draws are one for the instance and act on every finger, so a joined bit's W and L spread is that of one unit
where fingers apart would average theirs: for bit 5 (32 units of 3.2/3 um), 0.125 % of current from dW in place of
0.022 % and 0.067 % from dL in place of 0.012 %, beside 0.22 mV of threshold. The mismatch samples therefore spread
a little wider than the extraction's would. signoff compares this netlist with the schematic before each run: copies
of it with the gate of bit 4's P units moved from VBN to VBP, or with their m one short (15 in place of 16), were
refused ("not an extraction of this cell"; `signoff sim signoff/sieve.toml amp_netlist --corner tt` on each copy).

## Model

model/sieve_model.sv is the filter in SystemVerilog reals: the charge equations of the network phase by phase
(each phase taken where it ends, as the charge of the node groups that its switches join), C1 to C6 and the rest of
the capacitance at nodes 1 to 4 and at the output, the amplifier's closed gain G(code), its chord gain and output
offset at +-Vcal, its input capacitance, the settling that its output resistance and load leave at the end of each
phase, the ladder's k and Vcal, and the latch's offset; rtl/sieve_cal.sv itself runs the search on it. It runs in
Icarus Verilog 13, whose real-valued ports serve, so Verilator is not needed. model/sieve_model_tb.sv takes it through
the response bench's sequence: reset, calibration, and a pulse 50 periods after DONE.

The bench `model` (model/model_bench.py, a command bench of signoff/sieve.toml; `make model CORNER=...`) makes the
model's parameters at each corner from block runs through the corner's header and netlist, never from a table: the
ladder (model/ladder_block.sp) for k and Vcal; the drawn amplifier with its trim, extracted and joined as every
filter run takes it, with its bias (model/amp_block.sp) for G, the chord gain and the offset at every code and its
input and output capacitance and output resistance; one half of the network (model/net_block.sp) for the
capacitance at each node, beside lone copies of its six MIM capacitors. It runs the model, measures its cutoff with
the response bench's own code (measure/response.py), then runs the transistor filter with TRIM_OVR high at the
model's code (benches/model_check.sp, as long as the untrimmed bench) and prints the difference. The latch's offset is
0 V in these nominal runs, since its halves are alike; the model takes it as a parameter for the long records.

| Bench model, nominal (the run of Results: make test on a copy of the tree of commit 23ed47c) | tt | ss_cold | ff_hot |
|---|---|---|---|
| G at codes 0, 32 and 63 (amplifier block run) | 0.8793, 0.9721, 1.0997 | 0.8922, 0.9837, 1.1083 | 0.8666, 0.9578, 1.0839 |
| k; Vcal against the reference (ladder block run) | 0.96970; 0.9859 | 0.96970; 0.9827 | 0.96970; 0.9859 |
| C1, C4, C6 (lone MIMs), fF | 310.3, 825.1, 2505.9 | 341.0, 907.0, 2755.2 | 279.6, 743.1, 2256.5 |
| the rest at nodes 1, 2, 4 and the output (network block run), fF | 30.6, 51.6, 42.8, 51.0 | 31.8, 54.9, 45.1, 56.1 | 29.5, 48.4, 40.4, 45.9 |
| the amplifier's input and output capacitance (fF), output resistance | 118.0, 202.4, 720 Ohm | 115.0, 199.8, 759 Ohm | 122.0, 203.3, 661 Ohm |
| the model's code and calibrated cutoff (MHz) | 32, 0.99659 | 29, 1.00748 | 36, 0.98420 |
| the transistor filter at that code (MHz) | 0.99990 | 1.01133 | 0.98905 |
| model against transistors (row model_agreement: at most 3 %, aim 1 %) | -0.33 % | -0.38 % | -0.49 % |

The model finds the codes that the transistor filter's own search finds (32, 29 and 36; Results). It leaves out the
switches' charge injection and clock feedthrough, the amplifier's curvature beyond its chord gain at +-Vcal, and the
difference between the halves; its passband is G's (-0.25, -0.22 and -0.27 dB at 50 kHz), where the transistors read
-0.09, -0.33 and -0.08 dB at the same codes, both from a 400 mV differential one-period pulse (twice the full
scale's 200 mV peak). The switches' charge that follows the signal is the likely cause of both that and the model's
cutoff lying 0.3 % to 0.5 % low; it was not taken apart (doc/design-notes.md, Model). The project row model_cutoff
holds the model's own calibrated cutoff, its transistor run skipped, within the stretch row's 2 % at every corner
(0.98420 to 1.00748 MHz); the planted fault ladder_k_taps (tests/cases/fault_ladder_k_taps.patch: the ladder's k taps
two units in from each end, k 62/66 in place of 64/66) moves it to 0.95796 to 0.98505 MHz, and the row fails. The
planted fault c6_to_vss (C6 on VSS in the network) reaches the model through the network's block run: 0.4503 to
0.4520 MHz at the three corners, and the same row catches it in about 10 s a corner.

## Calibration logic

rtl/sieve_cal.sv is the search (Calibration, above). One testbench, tests/rtl/sieve_cal_tb.sv, checks it for
targets across the trim range, offsets of both signs, targets beyond the range (SAT, and the code it ends on), reset
in the middle of a search, and the override cases of review case R13, 154 checks in all, and counts unknown output
bits after reset. Built as it stands it runs around the RTL with a behavioural latch (`make rtl-test`, row
logic_rtl); built WITH_MODEL it runs around the real-number model, whose network, amplifier and latch decide, with
the target set as the amplifier's chord gain over the codes and the offset as the latch's (`make logic-test`, rows
logic_bench and logic_reset). Both read 0 failed checks and 0 unknown outputs (bench logic, signoff sim on the tree of
commit 34ff6c8). The planted fault pass_b_not_inverted (tests/cases/fault_pass_b_not_inverted.patch: pass B takes the
latch's decision uninverted) fails 31 checks of each, among them SAT raised and codes 18 to 33 where 37 or 6 are
right.

The bench flow (flow/flow.py) takes the RTL through the kit's stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2;
flow/config.mk, flow/sieve_cal.sdc) at the 25.0 ns clock with the kit's slow and fast corners (CORNERS = slow fast)
and 5 % derates, early and late, routed on one thread, then runs the platform's KLayout DRC deck on its GDS. On the
tree of commit 34ff6c8: 320 cells on a 13,173 um2 core, 0 routing DRC errors, 0 antenna violations, 0 DRC items,
worst setup slack 7.416 ns and worst hold slack 0.118 ns over the two corners (OpenSTA on the flow's extracted
parasitics). The deck's density rules (global and 800 um window densities of Activ, GatPoly, Metal1 to Metal5 and
TopMetal) count the block as a whole chip; they are the chip's, met by its fill, so the DRC that gates runs with the
deck's own switch densityRules=false, and the 15 density items are printed beside it (flow.density_items). Routing
tracks on the cells' grid (flow/make_tracks.tcl) and 30 % of each layer held back in global routing
(flow/fastroute.tcl) took the run from 238 to about 105 CPU-s. The constraints: cmp arrives 11.5 to 15 ns after the
clock's rise (the latch decides at PHI1's fall within 3 ns), strobe_en must be there 14.5 ns before the next rise
(the strobe gate at PHI1's fall, less 1 ns), the other inputs are held or synchronised, the trim bits and flags have
5 ns. The routed netlist (6_final.v) with the kit's cell models still does the search: `make routed-test` runs the
testbench's reset checks and one search on it in Icarus, 9 checks, 0 failed, 0 unknown outputs after reset, code 38
for a target of 37.3 as the RTL gives (tree of commit 34ff6c8). Icarus warns that it does not support the cell
models' `ifnone` edge-sensitive timing paths, so that run is functional, without the cells' delays.

## Run times

CI's CPU (user plus system) is counted in R, the CPU of one fixed run on the same machine the same day:
`signoff sim signoff/sieve.toml response --corner tt --samples 0` on a clean clone of commit da0ba17 (review case
R22). The budget is 16 R with release 3. On this machine (8 cores, 2026-12-26) R was 391.3 s early in the day,
357.6 s and 375.2 s alone right after each of the two CI runs of the afternoon, and 493.2 s and 608.5 s alone, one
after the other, after the CI run of the evening (doc/design-notes.md, CI cost in R): the unit itself moves by a
fifth or more within a day.

The clean-clone run of `.ci/run` of commit 32fe2b8 (the amplifier's fingers joined by m, C4 re-centred), with an
empty HOME, on this machine's 8 cores (from `/usr/bin/time`, 2026-12-26, nothing else running): 27 min 38 s wall,
9,681 CPU-s (user 9,594 s, system 88 s), 19.6 R by the R of 493.2 s (user 490.2 s, system 3.0 s, 8 min 13 s wall)
measured alone right after it (15.9 R by the 608.5 s measured next), exit status 0. signoff/amp.toml ended SIGNOFF
OPEN (its row across the input CM window, in signoff/pending) and signoff/sieve.toml SIGNOFF PASS, its spec check's 22 items passed
and its three planted faults caught, with the lock not compared in the clone (no ../shared/lock there); every figure
was that of Results, doc/datasheet.md and README, Model and Calibration logic (the run of Results, to the last digit
printed). Joining the fingers by m in place of NG costs nothing: the tt response run on the two netlists, side by
side on copies of the tree of commit 32fe2b8, took 328.6 and 336.3 CPU-s. Every run in this CI run took 25 % to 40 %
more CPU than in the run of commit 477a0c2 with the same decks, as R did.

CPU by bench (each run's deck and log time stamps, or a command's first and last files; each ngspice run is one
thread and at most eight ran at a time on the eight cores, so a run's wall time is its CPU time; R = 493.2 s):

| Bench | Runs | CPU a run | CPU | R |
|---|---|---|---|---|
| response: three corners, nominal and five mismatch samples each | 18 | 345 to 439 s | 6,888 s | 14.0 |
| thd (tt; reltol 1e-4) | 1 | 754 s | 754 s | 1.5 |
| slow_ramp (tt, ff_hot) | 2 | 295 to 301 s | 596 s | 1.2 |
| untrimmed (three corners) | 3 | 137 to 151 s | 435 s | 0.9 |
| model: block runs, the model and the transistor run at three corners; the model alone at three corners for model_cutoff, and again on each of the two planted circuit faults | 3 + 3 + 6 | 152 to 164 s; 11 to 17 s | 645 s | 1.3 |
| flow: OpenROAD and the kit's DRC deck on the calibration logic | 1 | 160 s | 160 s | 0.3 |
| amp_gain, the gains alone, for trim_monotonic (three corners); amp_cm | 3 + 3 | 39 to 51 s; 4 to 8 s | 156 s | 0.3 |
| amp_netlist (three corners) | 3 | 4 to 6 s | 15 s | 0.03 |
| the rest: build, tests, logic (twice, with its fault), startup, noise, signoff/amp.toml's DRC, LVS and fault, signoff's own work | | | 32 s | 0.1 |
| Total | | | 9,681 s | 19.6 |

The whole-filter decks run at reltol 4e-4 (1e-4 before): the same codes as 1e-4 but one (ff_hot sample 3, 36 to
35) and fc within 0.05 % at the same code; the THD deck keeps 1e-4, since at 80 dB down its figure follows the step
control. doc/design-notes.md, CI cost in R, has the runs that chose it, what else was tried, and the earlier runs.

Release 3 is in CI whole (its records run outside CI, on the model). The CPU total, 19.6 R against 16 R (15.9 R by
the second R measured after it), stands in signoff/pending (ci_cpu).

## Files

| Folder | What it holds |
|---|---|
| `xschem/` | Leaf cells (sieve_amp_trim with its unit array sieve_trim_array, sieve_bias, sieve_tg, sieve_clk, sieve_ref, sieve_latch). The .sch files are the source and are edited as xschem files, each device's reason as text beside it. sieve_amp_trim is drawn with wires and is the layout's LVS reference; its unit array is typed out by xschem/trim_array.py (a regular array), committed beside its output. sieve_tg was written by hand in xschem's format; the other four were first typed out by converters that have since been removed (review case R16), and they place net labels on device pins rather than wires |
| `spice/` | Hand-written levels above the leaves: sieve_net, sieve_gain, sieve_core, sieve, and sieve_logic (the search in d_cosim behind kit standard cells) |
| `rtl/` | sieve_cal.sv, the calibration search |
| `flow/` | `flow.py`, the bench flow (the kit's OpenROAD flow on rtl/sieve_cal.sv, then the kit's DRC deck), with its `config.mk`, the constraints `sieve_cal.sdc`, and the routing tracks and global-routing capacity (`make_tracks.tcl`, `fastroute.tcl`) |
| `benches/` | ngspice decks: the filter benches behind the rows, one bench for each block, and model_check.sp, the transistor run of the bench `model` |
| `measure/` | Python scripts that turn the benches' records into figures, and `amp_netlist.py`, the bench amp_netlist (the amplifier on the filter's netlist against Magic's extraction as written) |
| `model/` | The real-number model: `sieve_model.sv` (the network's charge equations with rtl/sieve_cal.sv), `sieve_model_tb.sv` (its calibration and pulse), the block decks `ladder_block.sp`, `amp_block.sp` and `net_block.sp`, `model_bench.py`, the bench `model` (block runs, parameters, the model, the transistor filter at its code), and `records.py`, the records too long for CI |
| `tests/` | pytest tests of the measurement scripts, of the model and its bench (tests/test_model.py: the model against the network's charge equations solved apart, its search, a garbled input) of layout/merge_parallel.py and of the bench amp_netlist (tests/test_amp_netlist.py), of flow/flow.py's readers (tests/test_flow.py), a test that each planted patch says it is a test bug and still applies, the logic testbench (tests/rtl/sieve_cal_tb.sv, around the RTL and around the model), and test inputs in `tests/cases/` (the four planted faults and three planted bench bugs, as patches, and a DRC report for the flow's reader) |
| `signoff/` | `sieve.toml` (the filter: benches, cells, its two planted circuit faults and its planted logic fault), `amp.toml` (the drawn amplifier: layout, schematic, its bench and row, its planted layout fault), `sieve.limits.toml` and `amp.limits.toml` (the specification's limits, locked copies) and `pending` (every open item) |
| `layout/` | `sieve_amp_trim.tcl`, the Magic script that draws the amplifier with its trim; `trim_map.py` and its output `trim_map.tcl`, the trim array's map; `extblock.py`, which adds the kit's EXTBlock over the rppd bars in the GDS; `merge_parallel.py`, which joins the extraction's parallel fingers into instances with the multiplier m for simulation; `layout_png.py`, the layout's picture |
| `crossings/` | `crossings.toml`, the crossings of the specification's ranges for `make crossings`, kept out of `signoff/` so that CI does not run it |
| `doc/` | `datasheet.md` (the user's guide and every figure with its run), `plots.py` and its curves in `plots/`, `design-notes.md` (each failure met: symptom, cause, fix; the crossing and trim-range runs) and `design_review.rst` (the review's findings R1 to R28, each with its fix, the run that closes it and its state) |

## Status

Release 3: the real-number model (README, Model) takes its parameters from block runs at each corner
and agrees with the transistor filter on the calibrated cutoff within 0.5 % at tt, ss_cold and ff_hot (row
model_agreement, limit 3 %); the calibration logic's testbench runs around the model as well as the RTL, and the
logic goes through the kit's OpenROAD flow with no violation and positive slack at the slow and fast corners
(Calibration logic); the planted faults ladder_k_taps, c6_to_vss and pass_b_not_inverted are caught by rows
model_cutoff (the first two) and logic_bench. Every part of the specification is built. Release 2, part 4 mirrored the drawn amplifier's halves (supply rejection 94.8 to 98.7 dB in the nominal
runs), made the level shifters four fingers, and added the SAT row; release 2, part 3 brought the whole-filter runs to
reltol 4e-4 and mended the benches (review cases R21, R24, R25, R27). Release 2, part 2 drew the amplifier with its
trim DAC in Magic, clean in the kit's DRC and in LVS; every whole-filter run simulates it extracted, at the three
corners with five mismatch samples each. What is not met stands in `signoff/pending`, which CI prints before the
sign-off verdicts, each with its best figure and what was tried (doc/design-notes.md): the block's own row across
the input CM window (three recorded attempts), the trim range with the amplifier's and the latch's offsets, the
trim's largest step with mismatch, two budgets at the ff_hot_low crossing, the amplifier's current against its
architecture budget, and the CI's CPU total in R. Release 3, part 3 added
the model's records (drift, THD against amplitude, 1,000 calibration draws) as make targets and the datasheet,
doc/datasheet.md, with its curves.
