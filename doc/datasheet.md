# hibernal-sieve: datasheet

A fully differential second-order switched-capacitor lowpass filter for the analog baseband of a narrowband
receiver, a hard IP block on IHP SG13G2. Cutoff 1.0 MHz at a 40 MHz clock, held within 5 % at every corner by a
gain calibration that runs at start-up. One 1.2 V rail, shared with the modem's logic.

Sources of the figures. *Transistors*: the whole filter in ngspice at the corner's process, supply and
temperature, every leaf a kit-device schematic except the amplifier with its trim DAC, which is its Magic layout
extracted (capacitance only, each device's fingers joined by the multiplier m, which the kit's model evaluates as the
fingers apart: README, Drawn amplifier); the calibration logic in Icarus beside it. *Model*: the real-number SystemVerilog model
(model/sieve_model.sv), its parameters from block runs at the same corner (README, Model). *Flow*: the kit's
OpenROAD flow on the calibration logic. Runs named here:

- **Test 23ed47c**: `make test` (`signoff run` on signoff/amp.toml and signoff/sieve.toml) on a copy of the tree of
  commit 23ed47c: every row at every corner, five mismatch samples a corner where the row asks (README, Results).
  The clean-clone CI run of commit 32fe2b8 read every row's figure again, to the last digit printed.
- **THD corners**: `signoff sim signoff/sieve.toml thd --corner ss_cold,ff_hot --samples 0` on a copy of the tree of
  commit 23ed47c.
- **Model records**: `make model-drift`, `make model-thd` and `make model-draws` on a copy of the tree of commit
  23ed47c (the draws take the amplifier's samples and the latch's offsets of `make amp-mismatch` on the same copy).
- **Power tt**: `signoff sim signoff/sieve.toml clk_phases latch_decide ref_ladder --corner tt --samples 0` on the
  tree of commit fa96bfe (blocks that the amplifier's netlist does not reach), and `signoff sim signoff/sieve.toml
  amp_gain --corner tt,ss_cold,ff_hot --samples 0` on a copy of the tree of commit 23ed47c.

## Block diagram

```
 PHI1 PHI2 ─► sieve_clk ─► p1 p1b p2 p2b (switches), strobe (latch), clk_cal (logic)
 INP/INN ─►[S0: signal, or ±Vcal in calibration]─► sieve_net (switches, MIM C1..C6) ─► sieve_amp_trim ─┬─► OUTP/OUTN
                                    node 4 ◄─[Scal: ±Vcal in calibration]              ▲             │
 VREFP/VREFN ─► sieve_ref (rppd ladder, POL swap) ─► ±Vcal, ±k·Vcal                   │             │
                     sieve_bias ─► 6-bit trim DAC (steered unit currents) ─────────────┘             │
   ±k·Vcal ─► sieve_latch (sampling MIMs, preamplifier storing its offset, StrongARM, SR hold) ◄────────┘
 RSTN, TRIM_OVR, TRIM_IN[5:0] ─► sieve_cal (SystemVerilog, kit standard cells) ◄─ CMP
                                   └─► TRIM[5:0], CAL, POL, STROBE_EN ─► DONE, SAT, TRIM[5:0]
```

The filter is the Sallen-Key-derived switched-capacitor lowpass of *Analysis and Design Methodologies for
Switched-Capacitor Filter Circuits in Advanced CMOS Technologies* (Serra, 2017), sections 5.1.2 and 6.2.2: a
voltage-combiner amplifier of closed gain G near 1 in place of an op-amp, so the capacitors absorb the parasitics and
the cutoff follows G almost one for one; the calibration trims G against a ladder ratio k = 32/33.

## Ports and operating conditions

| Port | Direction | Function and level |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V; VSS is the substrate. Temperature -40 to 85 C |
| INP, INN | in | CM 0.75 V +- 0.03 V (the input CM window); full scale 400 mVpp differential; driven from 1 kOhm with 0.2 pF |
| OUTP, OUTN | out | sampled output, valid at the fall of PHI1; CM 0.80 V; load up to 0.5 pF each |
| PHI1, PHI2 | in | two non-overlapping phases: period 25.0 ns, each high 11.5 ns, gaps 1.0 ns at the 50 % points, edges 0.1 ns, through 50 Ohm |
| VREFP, VREFN | in | calibration reference: CM 0.75 V +- 0.03 V, +-100 mV (200 mV differential), through 500 Ohm |
| RSTN | in | active low; raise it at least 0.5 us after VDD is within 1 % of its final value and inside 1.14 to 1.26 V |
| TRIM_OVR, TRIM_IN[5:0] | in | override: with TRIM_OVR high the search is skipped, the trim is TRIM_IN and DONE is high |
| DONE, SAT | out | DONE high once the trim is set, until RSTN falls; SAT high if either pass of the search ended on code 0 or 63 |
| TRIM[5:0] | out | the trim code in use; 32 in reset |

The search sets G at the reference's CM. A signal CM above the reference's raises fc by 0.24 % per 10 mV at ss_cold
and 0.14 % per 10 mV at ff_hot (`make cm-apart` on a copy of the tree of commit 23ed47c, four transistor runs,
doc/design-notes.md, Signal and reference CM apart): at the window's opposite ends, the signal 60 mV above the
reference, fc reads 1.0273 MHz at ss_cold, 2.7 % high. Keep the two CMs together where the 2 % matters. The amplifier's gain itself moves by up to 2.5 % across the input CM window at code 63 at ss_cold
(bench amp_cm; signoff/pending, gain_cm_window).

## How to calibrate

1. Power up with RSTN low. In reset the filter's input and the amplifier's input sit at +-Vcal, CAL is high and the
   trim is 32.
2. Raise RSTN (after the supply has settled, above). Two flops synchronise it; the search then runs two 6-bit passes,
   the second with the reference reversed, each bit given 8 cycles to settle and one latch decision. The trim used is
   the mean of the two passes, so the amplifier's and the latch's offsets cancel.
3. DONE rises 122 PHI1 cycles after RSTN rises (3.05 us at 40 MHz; the specification allows 200). Read SAT: high means
   a pass hit the end of the trim range, and the mean is then biased; in 1,000 model draws of the gain's and the
   latch's mismatch at ss_cold and at ff_hot it never rose (below).
4. To set the trim by hand, hold TRIM_OVR high with TRIM_IN; lowering TRIM_OVR clears DONE and starts a full search.
   Pulling RSTN low at any time returns the reset state at once.

After a calibration the trim holds. The cutoff then drifts with supply and temperature (model records, below): by up
to 1.6 % at tt and 2.8 % at the far corner of the supply and temperature ranges from where the part was calibrated.
Calibrate again (RSTN low, then high) after a change of supply or temperature that matters at the 2 % level.

## Performance

Nominal (no mismatch) figures at each corner; the mismatch samples' range where the row asks (five a corner). All
rows of the specification are met (Test 23ed47c).

| Row | Limit | tt | ss_cold | ff_hot | Mismatch, 5 samples a corner | Source, run |
|---|---|---|---|---|---|---|
| Cutoff after calibration (MHz) | 0.95 to 1.05 (stretch 0.98 to 1.02) | 1.0000 | 1.0114 | 0.9892 | 0.9853 to 1.0119 | transistors, Test 23ed47c |
| Cutoff before calibration, trim at code 32 (error, %) | reported | -0.01 | +2.01 | -2.27 | | transistors, Test 23ed47c |
| Passband gain at 50 kHz (dB), from a 400 mV differential one-period pulse (twice the full scale's 200 mV peak) | -0.5 to 0.5 | -0.093 | -0.334 | -0.086 | -0.372 to -0.066 | transistors, Test 23ed47c |
| Attenuation at 6 MHz (dB) | at least 26 | 28.98 | 28.94 | 28.97 | 28.93 to 28.98 | transistors, Test 23ed47c |
| Supply rejection, 10 mV at 2 MHz (dB) | at least 35 | 95.9 | 98.7 | 94.8 | 60.9 to 79.3 | transistors, Test 23ed47c |
| THD, 400 mVpp differential at 200 kHz (dB) | at most -50 at tt | -78.64 | -54.77 | -69.06 | | transistors: Test 23ed47c (tt), THD corners |
| Calibration time (cycles) | at most 200 | 122 | 122 | 122 | 122 | transistors, Test 23ed47c |
| Supply current while filtering (mA; logic excluded) | at most 0.83 at tt | 0.599 | 0.454 | 0.755 | 0.596 to 0.606 (tt) | transistors, Test 23ed47c |
| Step overshoot (%) | at most 20 | 2.26 | 2.44 | 2.06 | 1.99 to 2.44 | transistors, Test 23ed47c |
| Bias start-up to 2 % (us), at -40 C and 85 C | at most 5 | 0.094, 0.130 | 0.114, 0.150 | 0.078, 0.113 | | transistors (bias and amplifier), Test 23ed47c |
| In-band output noise, an estimate (uVrms) | stretch 150 | 61.6 | | | | .noise and kT/C, Test 23ed47c |
| Cutoff after a search with VDD 1 % low (MHz) | 0.95 to 1.05 | 0.9971 | | 0.9862 | | transistors, Test 23ed47c |
| SAT after calibration | 0 | 0 | 0 | 0 | 0 in all 15 | transistors, Test 23ed47c |
| The amplifier's input capacitance, the filter's netlist against Magic's extraction as written (%) | at most 1 (the project's row) | 0.00 | 0.00 | 0.00 | | amplifier block runs, Test 23ed47c |
| Model against transistors, calibrated cutoff (%) | at most 3 | 0.33 | 0.38 | 0.49 | | model and transistors, Test 23ed47c |
| Model's calibrated cutoff (MHz) | 0.98 to 1.02 (the project's row) | 0.99659 | 1.00748 | 0.98420 | | model, Test 23ed47c |
| Calibration logic: failed checks around the model; unknown outputs after reset | 0; 0 | 0; 0 | | | | Icarus, Test 23ed47c |
| Calibration logic: routing, DRC and antenna violations; worst setup and hold slack over slow and fast, 5 % derates | 0; at least 0 | 0; 7.416 ns, 0.118 ns | | | | flow, Test 23ed47c |

The trim codes found were 32, 29 and 36 in the nominal runs, 28 to 37 over the samples. The uncalibrated cutoff
spreads by 4.3 % over the corners at code 32 (0.9773 to 1.0201 MHz); the calibration brings the nominal runs within
1.2 % and every mismatch sample within 1.5 %, so all 18 calibrated runs of Test 23ed47c lie within 2 %.

### Distortion

THD of the transistor filter at 400 mVpp differential, 200 kHz (bench thd): -78.6 dB at tt, -54.8 dB at ss_cold and
-69.1 dB at ff_hot. The specification holds -50 dB at tt only; at ss_cold (1.14 V, -40 C) the margin is 4.8 dB. The
amplifier's own curve sets it: the model, which holds that curve alone, reads -56.4 dB there (below), and at tt the
curve bends beyond +-0.25 V of differential input, where the output's headroom ends.

THD against amplitude on the model (model records: `make model-thd`, the amplifier's measured curve at the code
found, a cubic spline through 81 points, in the model's network):

| Corner | code | 100 mVpp | 200 mVpp | 400 mVpp | 600 mVpp | 800 mVpp |
|---|---|---|---|---|---|---|
| tt | 32 | -90.3 dB | -79.0 dB | -73.0 dB | -58.3 dB | -40.6 dB |
| ss_cold | 29 | -96.5 dB | -79.6 dB | -56.4 dB | -39.3 dB | -29.4 dB |
| ff_hot | 36 | -86.0 dB | -74.4 dB | -65.3 dB | -56.1 dB | -37.1 dB |

At 400 mVpp the model reads 5.6 dB (tt) and 3.8 dB (ff_hot) more distortion than the transistors and 1.6 dB less at
ss_cold: it has the amplifier's static curve alone, with none of the switches' or the capacitors' own curvature and
none of the amplifier's settling, so read its column as the trend with amplitude, within 6 dB of the transistors. Above full scale
the output's headroom ends: keep the signal at or below 400 mVpp at the cold, low-supply end.

### Calibration under mismatch

The transistor runs with five mismatch samples a corner (Test 23ed47c): calibrated cutoff 0.9953 to 0.9992 MHz (tt),
1.0083 to 1.0119 (ss_cold), 0.9853 to 0.9893 (ff_hot); SAT low in all. On the model, 1,000 draws a corner of the
amplifier's gain, chord gain and offset at every code (from 30 mismatch samples of its block runs) and of the latch's
offset (from 10 samples of latch_decide), model records:

| Corner | code: mean, sigma, least to most | calibrated cutoff (MHz): mean, sigma, least to most | outside 2 % | SAT |
|---|---|---|---|---|
| ss_cold | 28.98, 1.20, 25 to 33 | 1.00592, 0.00120, 1.00248 to 1.00962 | 0.0 % | 0 of 1000 |
| ff_hot | 35.90, 0.92, 33 to 39 | 0.98249, 0.00132, 0.97604 to 0.98541 | 3.9 % | 0 of 1000 |

The model's cutoff lies 0.3 % to 0.5 % below the transistors' (row model_agreement), so its ff_hot draws that fall
under 0.98 MHz (3.9 %, down to 0.97604 MHz) are about 0.5 % lower than the filter would read. The capacitors' mismatch is not drawn here; the
transistor samples hold it. The trim range's margin for each pass at 4 sigma of the offsets is short by 1.3 % at
code 0 at ss_cold (signoff/pending, trim_range): no draw of the 1,000 reached it.

### Cutoff drift after a calibration

The model calibrated at each corner's own supply and temperature, then held at that code over the supply and
temperature ranges, block runs remade at each point (model records, `make model-drift`; drift against the
calibrated cutoff):

| Calibrated at | code | 1.14 V, -40 C | 1.14 V, 85 C | 1.2 V, 27 C | 1.26 V, -40 C | 1.26 V, 85 C | largest |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 32 | +1.08 % | +0.01 % | 0.00 % | -0.84 % | -1.63 % | 1.63 % |
| ss_cold, 1.14 V, -40 C | 29 | 0.00 % | -1.10 % | -1.12 % | -1.94 % | -2.75 % | 2.75 % |
| ff_hot, 1.26 V, 85 C | 36 | +2.76 % | +1.73 % | +1.68 % | +0.77 % | 0.00 % | 2.76 % |

The supply moves fc by about -0.9 % per +60 mV and the temperature by about -0.9 % from -40 C to 85 C. (The nine
points of each corner are in the record; the columns here are five of them.)

## Power

Supply current while filtering, after calibration (transistors, Test 23ed47c; the calibration logic, in Icarus, draws
nothing there): 0.599 mA at tt, 0.454 mA at ss_cold, 0.755 mA at ff_hot; limit 0.83 mA at tt. By block at tt
(Power tt):

| Block | Current at tt (uA) | Budget (architecture) | How measured |
|---|---|---|---|
| amplifier with its trim DAC, code 32 | 535.2 | 520 | amp_gain, operating point (Power tt) |
| bias | 36.7 | 40 | amp_gain, operating point (Power tt) |
| latch, idle once DONE is high (CAL low) | 3.8 | 20, with the bridge cells | latch_decide (Power tt) |
| clock generator driving the switches, the logic's interface cells, the rest | 23.0 | 60 | the filter's 598.7 uA less the three above |
| whole filter while filtering | 598.7 | 640 (row: 830) | response (Test 23ed47c) |

During calibration the latch draws 28.9 uA (latch_decide, strobed every ninth cycle) in place of 3.8 uA. The clock
generator alone draws 49.1 uA in its bench (clk_phases, Power tt), where each phase line carries 200 fF; in the
filter the lines carry the switches' gates and about 30 fF of wire. The amplifier is 15 uA over the architecture's
520 uA, inside the whole filter's margin (doc/design-notes.md, Drawn amplifier, second pass).

## Noise

In-band output noise 61.6 uVrms at tt (bench noise, Test 23ed47c): the amplifier's output noise density from
ngspice's .noise at its operating point, integrated and folded into 0 to 1 MHz as white noise sampled at 40 MHz
(42.6 uVrms), with the kT/C of the four switch openings of each period (44.5 uVrms). It is an estimate: ngspice has no periodic noise
analysis, so the network's shaping of the switches' noise and the amplifier's noise during each phase's settling are
not in it, and the latch and the clock generator, idle or switching the switches after calibration, are left out.

## Layout

The amplifier with its trim DAC is drawn (layout/sieve_amp_trim.tcl, Magic): 127.2 x 114.7 um, 14,586 um2; the
kit's DRC finds no error and LVS matches (Test 23ed47c, signoff/amp.toml). The largest distance from an N+ area outside
a well to a substrate tie is 11.66 um (LU.b: 20 um); the least space beside a wide line is 0.220 um, beside a 0.4 um
VSS rail on Metal1, where 0.22 um is needed. The other blocks are schematics, not yet drawn. The calibration logic
routes on a 13,173 um2 core (320 cells, flow; the deck's density rules are the chip's and are left to its fill).

![layout](sieve_amp_trim_layout.png)

## Curves

Drawn by doc/plots.py (`make plots`) from the records of Test 23ed47c and the model records' draws:

![frequency response](plots/response.png) ![step response](plots/step.png)
![calibration](plots/calibration.png) ![THD spectrum](plots/thd_spectrum.png)
![cutoff over the draws](plots/fc_spread.png)

## Not met

Listed in signoff/pending with their figures: the amplifier's gain across the input CM window (2.5 % against 1 % at
code 63 at ss_cold), the trim range's 4-sigma margin for each pass (short by 1.3 % at code 0 at ss_cold and by 1.5 %
at the slow-cold crossing), the trim's largest step with mismatch (up to 0.68 % of G against 0.55 % at one crossing),
two budgets at the fast, low-supply, hot crossing, the amplifier's current against its architecture budget (535 against
520 uA), and CI's CPU total (19.6 R against 16 R, 15.9 R by a second R measured after it).
