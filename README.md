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

Every figure below is from one run of `signoff run signoff/sieve.toml` on the tree of commit eab6e4c (its
report.json and each run's post.log), with the whole-filter runs at reltol 4e-4 (Run times, below). The amplifier with its trim DAC is simulated as drawn: Magic's
extraction of layout/sieve_amp_trim.tcl (capacitance only), its parallel fingers merged (Drawn amplifier, below).
Every other leaf is its schematic (netlisted from xschem, kit devices, estimated wire and plate loads). ngspice
runs them with the calibration logic in Icarus, at the corner's process, supply and temperature.

| Row (specification) | Limit | tt | ss_cold | ff_hot | Mismatch, 5 samples a corner |
|---|---|---|---|---|---|
| Cutoff after calibration (MHz) | 0.95 to 1.05 | 0.99998 | 1.0096 | 0.99125 | 0.9952 to 0.9993 (tt), 1.0064 to 1.0102 (ss_cold), 0.9873 to 0.9911 (ff_hot) |
| Passband gain at 50 kHz (dB) | -0.5 to 0.5 | -0.094 | -0.337 | -0.086 | -0.372 to -0.068 |
| Attenuation at 6 MHz (dB) | at least 26 | 28.98 | 28.96 | 28.96 | 28.939 to 28.981 |
| Supply rejection, 10 mV at 2 MHz (dB) | at least 35 | 96.2 | 99.1 | 95.0 | 64.3 to 84.1 (tt), 64.7 to 76.8 (ss_cold), 61.2 to 72.4 (ff_hot) |
| THD, 400 mVpp differential at 200 kHz (dB) | at most -50 | -79.38 | | | |
| Calibration time (cycles) | at most 200 | 122 | 122 | 122 | 122 |
| Supply current while filtering (mA, logic excluded; the limit holds at tt) | at most 0.83 | 0.599 | 0.454 | 0.755 | 0.596 to 0.606 (tt) |
| Step overshoot (%) | at most 20 | 2.26 | 2.42 | 2.07 | 2.00 to 2.43 |
| Bias start-up to 2 % (us), at -40 C and 85 C | at most 5 | 0.094, 0.129 | 0.112, 0.149 | 0.079, 0.113 | |
| In-band noise, an estimate from .noise and kT/C (uVrms, stretch) | at most 150 | 61.9 | | | |
| Cutoff error before trim, code 32 (%, reported) | | -0.01 | +1.83 | -2.07 | |
| Cutoff after a search with VDD 1 % low (MHz, the project's row for review case R11) | 0.95 to 1.05 | 0.9970 | | 0.9883 | |
| Logic: unknown outputs after reset (Icarus) | 0 | 0 | | | |
| Logic: failed checks of the RTL testbench (the project's row) | 0 | 0 | | | |

The trim codes found were 31 to 33 at tt, 28 to 31 at ss_cold and 35 to 37 at ff_hot (32, 29 and 36 in the nominal
runs), and SAT stayed low in all 18 (row search_in_range, review case R26). The bias reaches 0.1 % of its final
current within 0.275 us at every corner and both temperatures (startup bench, settle_0p1_us). The supply rejection
of the nominal runs, 95 to 99 dB, is that of the drawn halves as mirror images (Drawn amplifier, below); the
mismatch samples read 61 to 84 dB, set by the devices' random mismatch, not the drawing. The blocks at the crossings
of the specification's ranges are in doc/design-notes.md, Crossings.

The amplifier alone (`make amp-gain`, i.e. `signoff sim signoff/sieve.toml amp_gain`, nominal, on the extracted
amplifier, the tree of commit eab6e4c) gives G = 0.9723 at code 32 at tt, 0.8794 at code 0 and 1.1001 at code 63
(-9.3 % and +13.4 % of k), a largest step of 0.528 % of G with every step rising, and 535 uA with its trim DAC and
37 uA of bias; G at code 32 is 0.9839 at ss_cold and 0.9580 at ff_hot. Its differential output per volt of supply at
2 MHz is -106.3, -104.5 and -103.5 dB at codes 32, 27 and 37 (tt). The supply current row is measured with the
logic in Icarus, which draws nothing there.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice with XSPICE and d_cosim, xschem, Magic, KLayout's Python
module (`$PYTHON_EXE`), Icarus Verilog, Yosys, Python 3 with numpy, scipy and pytest, and `signoff`, the project's
sign-off tool. There are two configurations, and `make test` runs `signoff run` on each:
`signoff/amp.toml` (kind analog: the drawn amplifier with its trim, its DRC, LVS, extraction, its own row and its
planted layout fault) and `signoff/sieve.toml` (kind models: every row of the specification on the whole filter).
The last line of each run is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`; `SIGNOFF FAIL` means that something failed that is not listed there,
and `SIGNOFF PARTIAL` that `--only` left checks out. `make test` fails if either run fails.

| Command | What it does |
|---|---|
| `make` | Netlists the leaf cells, draws and extracts the amplifier with its trim, compiles the logic, and runs the whole filter at typical once, with no mismatch sample (the response bench, `--samples 0`), printing its figures |
| `make layout` | Runs layout/sieve_amp_trim.tcl in Magic: build/layout/sieve_amp_trim.gds, and the layout figures it prints (largest N+-to-tie distance, least space beside a wide line, size) |
| `make extracted` | Magic's extraction of the drawn amplifier (`signoff extract`, capacitance only) with each device's parallel fingers merged by layout/merge_parallel.py: the netlist that the filter's runs simulate |
| `make layout-png` | Redraws doc/sieve_amp_trim_layout.png from the GDS (KLayout) |
| `make mismatch` | The response bench at typical with the rows' mismatch samples |
| `make test` | What CI runs: the measurement and logic tests, then `signoff run` on signoff/amp.toml and on signoff/sieve.toml (every corner and mismatch sample), after printing `signoff/pending` |
| `make amp-headroom` | Review case R14: the amplifier's current-source margins over the input CM window, at ss_cold and at the passives-against-transistors crossing; on the schematic, whose devices it reads by name |
| `make amp-mismatch` | Review case R19: amp_gain with 30 mismatch samples and latch_decide with 10 at ss_cold and ff_hot, then `measure/trim_range.py` on their logs (the amplifier's output offset with the latch's; a sample whose analyses failed is refused), which fails if the range falls short (doc/design-notes.md, Trim range); outside CI |
| `make amp-offset-check` | Review case R26, after `make amp-mismatch`: the planted test bug tests/cases/amp_input_offset_10mv.patch (10 mV in series with one amplifier input) in a copy of the benches, amp_gain with the same samples, and `measure/trim_range.py`, which must find the range short; outside CI |
| `make trim-map` | Writes layout/trim_map.tcl, the trim array's map, from layout/trim_map.py (committed with its output) |
| `make crossings` | Each block's shortest bench once at ss_cold and at the three crossings of `crossings/crossings.toml`; outside CI |
| `make cm-apart` | Review case R21: the response bench, nominal, at ss_cold and ff_hot with the signal's CM and the reference's at opposite ends of the window, both ways (four whole-filter runs; doc/design-notes.md, Signal and reference CM apart); outside CI |
| `make amp-gain CORNER=ss_cold`, `make startup`, `make clk`, `make latch`, `make ref`, `make logic-cosim`, `make slow-ramp` | One bench at one corner |

## Ports

| Port | Direction | Function and level |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V; VSS is the substrate |
| INP, INN | in | CM 0.75 +- 0.03 V, full scale 400 mVpp differential; driven from 1 kOhm with 0.2 pF |
| OUTP, OUTN | out | valid at the fall of PHI1; CM 0.80 V; load 0.5 pF each |
| PHI1, PHI2 | in | two non-overlapping phases: period 25.0 ns, each high 11.5 ns, gaps 1.0 ns at the 50 % points |
| VREFP, VREFN | in | calibration reference: a CM of 0.75 +- 0.03 V, +- 100 mV (200 mV differential), through 500 Ohm. The search sets the gain at this CM, so a signal CM above the reference's raises fc by 0.24 % per 10 mV at ss_cold and 0.15 % per 10 mV at ff_hot (`make cm-apart`, doc/design-notes.md, Signal and reference CM apart): 60 mV apart, fc is 2.3 % high at ss_cold |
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

The filter's runs simulate Magic's extraction (capacitance only) with the parallel fingers of each device merged
into one device, and the dummies whose terminals are all on one net left out (580 fingers into 58 devices; `make
extracted`). Merging keeps every capacitance and each device's total W, L and junction areas. The kit draws the
threshold and mobility mismatch with a spread that falls with a device's total area, so a merged bit draws the
spread of its units' sum; its dW and dL draws are per instance, so a merged bit takes one draw for all its units
where separate units would average theirs. For bit 5 that is 0.07 % of current from dL in place of 0.01 % and
0.004 % from dW in place of 0.02 %, beside about 0.2 % from the threshold, so no figure moves by it.
signoff compares this netlist with the schematic before each run: a copy with one unit's gate moved from VBN to VBP
was refused ("not an extraction of this cell").

## Run times

CI's CPU (user plus system) is counted in R, the CPU of one fixed run on the same machine the same day:
`signoff sim signoff/sieve.toml response --corner tt --samples 0` on a clean clone of commit da0ba17 (review case
R22). The budget is 13 R now and 16 R with release 3. On this machine (8 cores, 2026-12-26) R was 391.3 s (user
388.8 s, system 2.6 s, 6 min 31 s wall, nothing else running), 15 % more than the 339.8 s of the day before: the
machine itself ran slower, as every run of the CI run below did against the same runs the day before.

The clean-clone run of `.ci/run` of commit 418e2d7, with an empty HOME, on this machine's 8 cores (from `time`,
2026-12-26; a build of commit da0ba17 for R ran beside it for its first two minutes): 23 min 47 s wall, 6,559 CPU-s
(user 6,515 s, system 45 s), 16.8 R. Both configurations ran whole: signoff/amp.toml and signoff/sieve.toml ended
SIGNOFF OPEN, with only the items of signoff/pending open, and both planted faults were caught; every figure was
that of the run of commit eab6e4c (Results, above).

CPU by bench (each run's deck and log time stamps; each ngspice run is one thread and at most eight ran at a time
on the eight cores, so a run's wall time is its CPU time):

| Bench | Runs | CPU a run, 418e2d7 | CPU, 418e2d7 | R | CPU, da0ba17 (2026-12-25) | R |
|---|---|---|---|---|---|---|
| response: three corners, nominal and five mismatch samples each | 18 | 240 to 294 s | 4,790 s | 12.2 | 6,009 s | 17.7 |
| response at tt on the planted C6 fault | 1 | 260 s | 260 s | 0.7 | 337 s | 1.0 |
| thd (tt; reltol 1e-4 in both) | 1 | 554 s | 554 s | 1.4 | 480 s | 1.4 |
| slow_ramp (tt, ff_hot) | 2 | 214 to 217 s | 431 s | 1.1 | 574 s | 1.7 |
| untrimmed (three corners) | 3 | 104 to 110 s | 319 s | 0.8 | 389 s | 1.1 |
| amp_gain, the gains alone, for trim_monotonic (three corners) | 3 | 30 to 36 s | 101 s | 0.3 | | |
| the rest: build, tests, startup, noise, logic, amp_cm, signoff/amp.toml's DRC, LVS and fault, signoff's own work | | | 104 s | 0.3 | 88 s | 0.3 |
| Total | | | 6,559 s | 16.8 | 7,877 s | 23.2 |

The whole-filter decks run at reltol 4e-4 (1e-4 before): the same codes as 1e-4 but one (ff_hot sample 3, 36 to
35) and fc within 0.05 % at the same code; the THD deck keeps 1e-4, since at 80 dB down its figure follows the step
control. doc/design-notes.md, CI cost in R, has the runs that chose it and what else was tried.

Release 3 will add, by estimate: the model bench at three corners (block runs of the amplifier, the ladder and the
network, the model in Icarus, and one transistor run at the found code, about as long as an untrimmed run: 1.3 to
2.2 R), its planted fault (the same again if its row runs at three corners, 0.5 to 0.8 R if it is aimed at one
corner), the flow (OpenROAD on a block of about a hundred cells, 0.4 to 0.7 R) and the logic bench (under 0.1 R):
2 to 5 R, which would take the whole brief to about 19 to 22 R against 16. The CPU total stands in signoff/pending
(ci_cpu) until it holds the budget. Earlier runs, in CPU-seconds of their own day, are in doc/design-notes.md, CI
cost in R.

## Files

| Folder | What it holds |
|---|---|
| `xschem/` | Leaf cells (sieve_amp_trim with its unit array sieve_trim_array, sieve_bias, sieve_tg, sieve_clk, sieve_ref, sieve_latch). The .sch files are the source and are edited as xschem files, each device's reason as text beside it. sieve_amp_trim is drawn with wires and is the layout's LVS reference; its unit array is typed out by xschem/trim_array.py (a regular array), committed beside its output. sieve_tg was written by hand in xschem's format; the other four were first typed out by converters that have since been removed (review case R16), and they place net labels on device pins rather than wires |
| `spice/` | Hand-written levels above the leaves: sieve_net, sieve_gain, sieve_core, sieve, and sieve_logic (the search in d_cosim behind kit standard cells) |
| `rtl/` | sieve_cal.sv, the calibration search |
| `benches/` | ngspice decks: the filter benches behind the rows and one bench for each block |
| `measure/` | Python scripts that turn the benches' records into figures |
| `tests/` | pytest tests of the measurement scripts and of layout/merge_parallel.py, a test that each planted patch says it is a test bug and still applies, the logic testbench, and test inputs in `tests/cases/` (the two planted faults and three planted bench bugs, as patches) |
| `signoff/` | `sieve.toml` (the filter: benches, cells, its planted circuit fault), `amp.toml` (the drawn amplifier: layout, schematic, its bench and row, its planted layout fault), `sieve.limits.toml` and `amp.limits.toml` (the specification's limits, locked copies) and `pending` (every open item) |
| `layout/` | `sieve_amp_trim.tcl`, the Magic script that draws the amplifier with its trim; `trim_map.py` and its output `trim_map.tcl`, the trim array's map; `extblock.py`, which adds the kit's EXTBlock over the rppd bars in the GDS; `merge_parallel.py`, which merges the extraction's parallel fingers for simulation; `layout_png.py`, the layout's picture |
| `crossings/` | `crossings.toml`, the crossings of the specification's ranges for `make crossings`, kept out of `signoff/` so that CI does not run it |
| `doc/` | `design-notes.md` (each failure met: symptom, cause, fix; the crossing and trim-range runs) and `design_review.rst` (the review's findings R1 to R27, each with its fix, the run that closes it and its state) |

## Status

Release 2, part 3: the whole-filter runs at reltol 4e-4 cost about a quarter less CPU in CI (17.5 R against 23.2 R
the same day, over the 13 R asked: signoff/pending, ci_cpu) with the same codes (one sample one code off) and fc
within 0.05 % at the same code; the benches check that each analysis ran (review cases R24 and
R27), reach the kit's cells through signoff (R25), and set the signal's and the reference's CM apart (R21,
`make cm-apart`). Release 2, part 2 drew the amplifier with its trim DAC in Magic, clean in the kit's DRC and in
LVS; every whole-filter run simulates it extracted, at the three corners with five mismatch samples each; two
planted faults (a switch left off its tail line in the layout, C6 on VSS in the network) are caught. The crossings
of the specification's ranges (doc/design-notes.md, Crossings) were run on the schematic of release 2, part 1. What
is not met or not built yet stands in `signoff/pending`, which CI prints before the sign-off verdicts: the block's
own row across the input CM window, the trim range with the amplifier's offset (not yet run), the trim's largest
step with mismatch, two budgets at the ff_hot_low crossing, the CI's CPU total in R, the real-number model, the
self-checking bench around it, the logic through the OpenROAD flow, the two faults that come with them, and the
datasheet.
