# Design notes

Each entry is a failure met while building the filter: what was seen, why, and what changed. Figures name the
bench and corner that gave them.

## Amplifier headroom and common mode

**Symptom.** With the input CM at 0.60 V the amplifier headroom bench (`make amp-headroom`, ss_cold) left
-0.024 V beyond the saturation edge of the trim units and tails, and 0.062 V at 0.70 V.
**Cause.** The NMOS pair's sources sit one VGS (about 0.45 V with body effect at -40 C) below an input at CM - 0.1 V.
**Fix.** The input CM is 0.75 V, the lowest that keeps every current source 0.1 V from its edge (0.105 V at
ss_cold, codes 0 and 63, inputs at CM +-0.1 V and +-Vcal). The window is narrow: 0.74 V and 0.76 V both fail.
The port table records it.

**Symptom.** A first output stage settled at an output CM of 0.95 V, and its PMOS source M4 lost its 0.1 V margin at
ss_cold. **Cause.** The output is the input less the level shifter's VGS plus the PMOS follower's VSG, and the level
shifter's own current source needed margin too. **Fix.** The level shifter is loaded by an rppd resistor, M6 is
narrow, and M2 and M4 are wide. The output CM is 0.80 V.

**Symptom (review case R14).** The input CM window was +-5 mV: at ss_cold the tails and trim units kept their 0.1 V
only from 0.745 to 0.755 V, found at res wcs alone, and the port table gave no tolerance. **Cause.** The tails
(M3, 32/3 um), the trim units (1.6/3 um), the bias mirror and the follower's sources (M4, 80/0.5 um) ran with
saturation voltages that used up what the pair's source node leaves them; each mV of input CM is a mV of it.
**Fix.** Wider current sources at the same currents: M4 160/0.5 um (8 fingers), M3 80/3 um (25 fingers, the fixed
tail worth 25 trim units), MB and MBP 48/3 um (15 fingers), MDP 20/0.5 um, the trim unit 3.2/3 um. amp_headroom now
shifts the input and the reference CM together by -0.03, 0 and +0.03 V around 0.75 V, at codes 0 and 63, with the
inputs at CM +-0.1 V and at +-Vcal, and prints the least margin at the centre and at the ends; the limits are 0.1 V
and 0.05 V. `make crossings` on the tree of commit 06ad9ee (amp_headroom at each corner, nominal):

| Corner | margin_center (V) | margin_ends (V) | failures |
|---|---|---|---|
| ss_cold | 0.1129 | 0.0871 | 0 |
| ss_cold_pbcs (ss, 1.14 V, -40 C, res and cap bcs) | 0.1033 | 0.0775 | 0 |
| ff_hot_low (ff, 1.14 V, 85 C, passives bcs) | 0.0754 | 0.0546 | 4 |
| ff_hot_pwcs (ff, 1.26 V, 85 C, res and cap wcs) | 0.1800 | 0.1585 | 0 |

The window holds where review case R14 asks for it, ss_cold and ss_cold_pbcs. At ff_hot_low every source is in
saturation, and the window's ends keep 0.055 V, but the follower's sources M4P and M4N keep 0.075 to 0.091 V at the
centre at code 0 with the output high (+Vcal, and CM + 0.1 V): at 1.14 V and 85 C a hot PMOS needs more VSD for its
174 uA. That case is listed in signoff/pending (crossing_ff_hot_low); mending it means a wider M4 again, with more
capacitance at OUT, a recentred network and every row rerun; it waits for the drawn amplifier of release 2, part 2.

## Amplifier linearity

**Symptom.** HD3 of -37 to -50 dB at full scale. **Cause.** The lightly degenerated pair compressed strongly on its
own. **Fix.** RDEG and the ratio of pair to follower current are set so that the pair's compression cancels the
follower's expansion (amp_gain bench, 400 mVpp differential at 100 kHz). With the current sources of review case
R14, HD3 reads -77.4 dB at tt (`signoff sim signoff/sieve.toml amp_gain --corner tt --samples 0`, tree of commit
06ad9ee) and -74.1 dB at ss_cold (Crossings).

**Symptom.** Headroom failed at code 63 with both inputs at CM - 0.1 V (0.09 V). **Cause.** Only differential
inputs had been swept. **Fix.** The pair is 52 um wide, for a lower VGS.

## Trim range

**Symptom.** Codes 0 and 63 reach -9 % to +14 % of k at ss_cold and ff_hot, short of the architecture's +-16 %
(first release, amp_gain at both corners). **Cause.** The trim adds tail current, which also takes current from the
follower, so G rises faster and faster with the code. A range of +-18 % was reached, but the top steps were then
0.75 % of G, beyond the 0.55 % LSB limit. **Fix.** None then: the range was traded for the step size.

**Symptom (review case R19).** No stated need stood behind the range. The need is the corner spread plus 4 sigma of
the gain's and the latch's mismatch, with 2 % to spare at each end: each calibration pass decides G against
k(1 + offset/kcal), and although the two POL passes average the latch's offset out, each pass must find its code
inside the range. `make amp-mismatch` on the tree of commit 06ad9ee (amp_gain with 30 samples and latch_decide
with 10 at ss_cold and ff_hot, fixed seeds; measure/trim_range.py on their logs) read:

| | ss_cold | ff_hot |
|---|---|---|
| code 0, G/k - 1: mean, sigma, least to most (%) | -8.149, 0.262, -8.685 to -7.613 | -10.766, 0.188, -11.107 to -10.385 |
| code 63, G/k - 1: mean, sigma, least to most (%) | +13.890, 1.090, +11.731 to +16.102 | +11.441, 0.714, +10.015 to +12.829 |
| G at code 32: mean, sigma | 0.98148, 0.00472 | 0.95592, 0.00326 |
| largest LSB of any sample (%) | 0.566 | 0.556 |
| latch offset: sigma (mV), against kcal (mV), in % of kcal | 4.345, 190.6, 2.280 | 4.619, 191.2, 2.416 |
| margin left at code 0 and at code 63 (%) | -4.018, -1.590 | -1.651, -3.080 |

**Cause.** The latch's offset, not the gain's spread, sets the need: 4 sigma of it is 9.1 % to 9.7 % of k, against
0.8 % to 1.0 % (code 0) and 2.9 % to 4.4 % (code 63) for the gain. Its sigma is about 1.7 times what the review estimated from five
seeds at tt (2.6 mV). By the kit's mismatch parameters (3.9 mV um of threshold per lv NMOS) the preamplifier's
8/0.5 um pair gives 2.8 mV, and the StrongARM's pairs (input 2/0.13 um: 10.8 mV; cross-coupled 2/0.2 um), divided by
the preamplifier's gain of about 5, add some 2.5 mV in quadrature; the plates' share of the preamplifier's gate capacitance
scales both up by about 15 %. Moving the range does not help: the shortfall stands at both ends. More degeneration
(RDEG 13 to 14 um, ss_cold nominal amp_gain) moved code 0 by 0.78 % but code 63 by -2.09 %, a narrower span; a wider
span breaks the 0.55 % LSB limit (first entry). Eight of the 60 samples (5 at ss_cold, 3 at ff_hot) already have a largest LSB above 0.55 %, up to
0.566 %; the means over the samples are 0.513 % (ss_cold) and 0.524 % (ff_hot), and the nominal ss_cold
run reads 0.511 % (Crossings): the DAC's mismatch.
**Fix.** Not made in this release. With the present range, a latch offset sigma of at most 2.4 mV (1.27 % of kcal)
meets the need at all four ends (ss_cold code 0 decides): about 1.8 times lower. Larger preamplifier and StrongARM
pairs with larger sampling capacitors (each fourfold area halves its share), or an offset stored on the
preamplifier's output in P2, would reach it; either is a new latch, to be rerun at the three corners and the
crossings. Tries at such a latch, each a copy of the tree of commit 06ad9ee with the latch's sizes changed as
listed, run with `signoff sim signoff/sieve.toml latch_decide --corner ss_cold` (nominal with `--samples 0`;
samples 1 to 6 with `--samples 6`, the same seeds as the first six of `make amp-mismatch`):

| Latch at ss_cold | residue (%) | worst decision (ns) | wrong of 25 | offsets of samples 1 to 6 (mV); sigma |
|---|---|---|---|---|
| as built | -0.0298 | 0.95 | 0 | -1.89, 2.92, 0.16, -4.02, -1.95, 9.33; 4.81 |
| A: StrongARM pairs at four times the area (input 4/0.26 um, cross-coupled 4/0.4 um, tail 4 um) | -0.0298 | 1.13 | 0 | |
| C: preamplifier loads 86 kOhm (gain about 10) | -0.062 | 1.05 | 0 | |
| E: sampling capacitors 450 fF, S1 and S2 two and three times as wide | -0.156 | 0.95 | 0 | |
| B: E with the preamplifier pair at 32/1 um | -0.243 | 0.97 | 1 | |
| D: A and B | -0.268 | 1.15 | 1 | |
| A, B and C together | -0.42 | 51 (a missed cycle) | 4 | |
| G: A with the preamplifier pair at 16/1 um | -0.0216 | 1.15 | 0 | -0.47, 2.09, -0.09, -2.95, -0.09, 6.38; 3.16 |
| H: G and C | -0.063 to -0.078 (samples) | 1.21 (samples) | 0 | 0.05, 1.67, 1.02, -3.04, -0.76, 6.14; 3.07 |

G and H take about a third off the offset, not the half needed: by the kit's figures each fourfold area halves a
pair's share, but the larger preamplifier pair's gate capacitance (and its Miller part) takes a larger share of the
150 fF plates' charge, and with the plates at 150 fF no pair size brings the preamplifier's own share below about
2 mV. Larger plates spoil the residue (E): a likely cause, not checked, is that the bottom plates carry the 50 mV
between OUT CM and the reference's CM to the ladder's taps every cycle, and the two taps' unequal resistance turns
that charge into an error that flips with POL. The next latch wants its offset stored (the preamplifier
auto-zeroed in P2) or the plates' common-mode step removed; neither was tried here. With the range widened (first
entry), the degeneration changed (above) and these latches, three attempts stand recorded; signoff/pending keeps
trim_range with the figures of the first table.

**Symptom.** In the same run, 6 of the 10 ff_hot samples decided the +-0.5 mV steps around their threshold wrongly
at OUT CM 0.85 V (2 of 25 decisions each), and the decision time could not be measured there (the sign-off tool
marked those runs failed; their offset and residue, which the search at OUT CM 0.80 V gives, were read). No ss_cold
sample did. **Cause.** With mismatch the threshold moves with the common mode: more than 0.5 mV for 50 mV at ff_hot.
The nominal latch is symmetric and has no such shift. In the filter both passes decide at the same OUT CM, so the
shift is part of the offset that they cancel; the bench's +-0.5 mV test is a nominal one. **Fix.** None then; it was
listed in signoff/pending (latch_cm_offset) beside trim_range, and `make amp-mismatch` carried on past those runs.
The latch of the next entry decides every step right in every sample, so the row is gone and the target now stops
on a failed latch run.

**Symptom (review case R19, fourth attempt).** The latches above left the offset sigma at 3.1 mV or more; 2.4 mV
is needed. **Cause.** Whatever the pair sizes, the preamplifier's own offset reached the StrongARM undivided, and
with 150 fF plates a larger pair only traded offset for charge sharing. **Fix.** Input offset storage: in P2, while
the bottom plates sit at KCAL, each top plate is tied to its own preamplifier drain (the reset switches PTP and PTN
now go to pa1 and pa2 in place of the 5/6 VDD divider, which is gone with its 0.5 pF, and the top-plate equaliser
is gone, since it would short the stored offset). Each half of the pair is then a diode, and the plates store its
offset, all but 1/(1 + A) of it with A the preamplifier's gain of about 5; the StrongARM's offset is still divided
by A, so its pairs went to four times the area (variant A above: input 4/0.26 um, cross-coupled 4/0.4 um, tail
4 um). Copies of the tree of commit fce3552 with the latch so changed, `signoff sim signoff/sieve.toml latch_decide
--corner ss_cold` (nominal with `--samples 0`, samples 1 to 6 with `--samples 6`, the seeds of the first table):

| Latch at ss_cold | residue (%) | worst decision (ns) | wrong of 25 | offsets of samples 1 to 6 (mV); sigma |
|---|---|---|---|---|
| as built (first table) | -0.0298 | 0.95 | 0 | -1.89, 2.92, 0.16, -4.02, -1.95, 9.33; 4.81 |
| I1: offset storage, StrongARM as built | -0.0356 | 0.95 | 0 | -0.22, 1.01, 0.88, 2.13, -2.36, -2.77; 1.96 |
| I2: offset storage, StrongARM as A | -0.0435 | 1.13 | 0 | -0.75, 1.21, 0.80, 1.85, -2.43, -0.63; 1.58 |
| I2 in the bench that starts from initial conditions (Latch), `make amp-mismatch` on a clone of commit c0dfa0b | -0.031 to -0.047 (samples) | 1.16 (samples) | 0 | -0.73, 1.20, 0.80, 1.69, -2.42, -0.64; 1.53 |

In the I2 run, 8 of sample 4's search steps failed at the operating point (Latch, last entry); the bench that
followed reads 1.69 mV for it in place of 1.85 mV.

I2 is the latch now. At tt and ff_hot (nominal, in the bench of Latch, which starts from initial conditions) it reads
a residue of +0.0038 % and +0.0082 %, decides in 0.95 and 0.84 ns, and takes 28.9 and 35.6 uA in calibration, 5 to
6 uA less than before without the divider (Latch, the table). `make amp-mismatch` on a clone of commit c0dfa0b (this
latch and that bench) read a latch offset sigma of 1.489 mV at ss_cold and 2.550 mV at ff_hot (10 samples each, all
of which ran; the gain's samples are those of the first table) and left margins of +1.978 % (code 0, ss_cold) and
+1.249 % (code 63, ff_hot): trim_range.py reports the range covered. No sample now decides the +-0.5 mV steps at OUT
CM 0.85 V wrongly (0 of 10 at ff_hot, against 6 of 10), likely because the offset is now stored at the plates' own
common mode, so that little of it is left to move with the common mode (not checked further). The response bench
with this latch (`signoff sim signoff/sieve.toml response --corner C --samples 0`, the tree of commit 324fc97) found
the same trim codes and cutoffs as the old latch in the same decks at tt, ss_cold and ff_hot (32, 29, 36; 0.99675,
1.0049, 0.98879 MHz; Simulation time). The largest LSB of 8 of the 60 amp_gain samples stays above 0.55 % (first entry, the DAC's mismatch),
now listed on its own in signoff/pending (trim_lsb).

**Symptom (review case R26).** The check above counted only the latch's offset; the amplifier's own output offset,
which each pass sees beside it, was left out. **Cause.** measure/trim_range.py read no amplifier offset, and amp_gain
printed it only at zero input. **Fix.** amp_gain prints the offset at +-Vcal (offset_vcal_mv, the even part of the
output with the inputs at +100 and -100 mV a side), and trim_range.py takes it with the latch's. `make amp-mismatch`
then left -4.036 % (code 0, ss_cold) and -3.087 % (code 63, ff_hot) on the tree of commit 6381663; with the shifters
as four fingers (Drawn amplifier, second pass) the same target on the tree of commit eab6e4c reads:

| | ss_cold | ff_hot |
|---|---|---|
| code 0 and code 63, G/k - 1: mean, sigma (%) | -8.070, 0.200; +13.992, 0.992 | -10.686, 0.127; +11.540, 0.586 |
| amplifier offset at +-Vcal: mean, sigma (mV) | +1.011, 2.441 | +0.850, 2.053 |
| latch offset: mean, sigma (mV), kcal (mV) | +0.117, 1.489; 190.7 | +0.007, 2.550; 191.2 |
| margins at code 0 and code 63 (%) | -1.322, +1.434 | +0.881, -0.101 |

The range still falls short at code 0 at ss_cold and, by 0.1 %, at code 63 at ff_hot, and trim_range stays in
signoff/pending. The amplifier's mean offset (about 1 mV at both corners, against 0.45 mV of sampling error in the
mean of 30) is taken as a magnitude. `make amp-offset-check` applies tests/cases/amp_input_offset_10mv.patch (10 mV
in series with INP in a copy of the benches) and reruns amp_gain with the same samples: the amplifier's mean offset
reads -8.726 and -8.700 mV, the margins fall to -5.235 % (code 0, ss_cold) and -4.323 % (code 63, ff_hot), and
trim_range.py exits 1, as it must.

At the crossings (the same tree: `signoff sim crossings/crossings.toml amp_gain --corner
ff_hot_low,ss_cold_pbcs,ff_hot_pwcs --samples 30`, the same for latch_decide with `--samples 10`, and
`python3 measure/trim_range.py FOLDER --corners ff_hot_low,ss_cold_pbcs,ff_hot_pwcs`; every run ran, no sample was
refused):

| Crossing, mismatch | ff_hot_low | ss_cold_pbcs | ff_hot_pwcs |
|---|---|---|---|
| code 0 and code 63, G/k - 1: mean (%) | -10.390, +15.767 | -7.960, +15.743 | -10.677, +9.958 |
| amplifier offset at +-Vcal: mean, sigma (mV) | +0.851, 2.036 | +0.996, 2.379 | +0.864, 2.085 |
| latch offset: mean, sigma (mV) | +0.042, 2.563 | +0.124, 1.629 | +0.021, 2.336 |
| largest LSB of any sample (% of G) | 0.680 | 0.607 | 0.529 |
| margins at code 0 and code 63 (%) | +0.498, +3.423 | -1.500, +3.163 | +1.178, -1.380 |

The low end is short wherever the process is slow and cold, the high end wherever it is fast with the high supply
and the slow passives: the range is about 3 % too narrow for both offsets with the 2 % to spare, and widening it
breaks the LSB limit, already passed in samples at ss_cold_pbcs and in every sample at ff_hot_low (trim_lsb).

## Crossings

`make crossings` runs each block's shortest bench, nominal, at ss_cold and at the three crossings of the
specification's ranges that the sign-off corners leave out (crossings/crossings.toml): ff_hot_low (ff, 1.14 V,
85 C, passives bcs), ss_cold_pbcs (ss, 1.14 V, -40 C, res and cap bcs) and ff_hot_pwcs (ff, 1.26 V, 85 C, res and
cap wcs). The run on the tree of commit 06ad9ee; its first response runs were made at xtrtol 5, and the
response bench was run again at xtrtol 1 at all four corners (a copy of the tree for ff_hot_low, a clone of commit
06ad9ee for the other three). The latch_decide and response rows are from later runs, with the offset-storage latch
(Trim range, fourth attempt) and trtol 3 after DONE (Simulation time): `signoff sim crossings/crossings.toml BENCH
--corner C --samples 0` on a clone of commit c0dfa0b, and for the ss_cold response `signoff sim
signoff/sieve.toml response` on the tree of commit 324fc97 (the same circuits and decks):

| Bench: figure | ss_cold | ff_hot_low | ss_cold_pbcs | ff_hot_pwcs |
|---|---|---|---|---|
| amp_headroom: least margin at the window's centre, at its ends (V); failures | 0.113, 0.087; 0 | 0.075, 0.055; 4 | 0.103, 0.078; 0 | 0.180, 0.159; 0 |
| amp_gain: G at code 32 | 0.9833 | 0.9731 | 0.9910 | 0.9511 |
| amp_gain: codes 0 and 63, G/k - 1 (%) | -8.05, +14.26 | -10.38, +16.03 | -7.96, +16.00 | -10.67, +10.17 |
| amp_gain: largest LSB (% of G); HD3 (dB) | 0.511; -74.1 | 0.636; -90.8 | 0.541; -75.8 | 0.496; -89.2 |
| amp_gain: amplifier, trim and bias current (uA) | 347 | 531 | 413 | 513 |
| latch_decide: residue (%); worst decision after PHI1 falls (ns); wrong decisions | -0.0392; 1.13; 0 | -0.0003; 0.99; 0 | -0.0191; 1.15; 0 | +0.0017; 0.83; 0 |
| clk_phases: non-overlap at 10 % and 90 % (ns); current (uA) | 0.71; 46.3 | 0.80; 47.1 | 0.71; 46.3 | 0.82; 52.2 |
| ref_ladder: k; worst tap (kOhm); swap errors | 0.9697; 1.36; 0 | 0.9697; 0.60; 0 | 0.9697; 1.34; 0 | 0.9697; 0.57; 0 |
| startup: bias within 2 % at -40 C, 85 C (us) | 0.103, 0.141 | 0.081, 0.116 | 0.089, 0.125 | 0.086, 0.122 |
| response: trim code; fc (MHz) | 29; 1.0049 | 31; 0.98671 | 27; 0.99843 | 38; 0.99563 |
| response: passband (dB); attenuation at 6 MHz (dB); overshoot (%) | -0.336; 29.00; 2.38 | -0.083; 29.00; 2.05 | -0.206; 28.94; 2.19 | -0.131; 29.03; 2.23 |
| response: supply current (mA); supply rejection (dB) | 0.377; 108.1 | 0.559; 96.1 | 0.447; 109.3 | 0.525; 108.7 |

The shifters as four fingers at the same current density (Drawn amplifier, second pass) keep these operating
points: on the tree of commit eab6e4c, amp_headroom on the schematic read 0.113 and 0.087 V (ss_cold), 0.074 and
0.054 V (ff_hot_low), 0.103 and 0.078 V (ss_cold_pbcs) and 0.179 and 0.158 V (ff_hot_pwcs), and amp_gain at
ff_hot_low G 0.9738 at code 32 and a largest LSB of 0.636 %. Every block works at every crossing, and the filter meets its rows at each. Two figures miss their budget at
ff_hot_low, where the fast devices run hot at the low supply: the headroom of the follower's sources M4 at the
window's centre (0.075 V against 0.1 V; see Amplifier headroom) and the trim's largest LSB (0.636 % of G against
0.55 %: the fast, hot pair's gain rises more steeply with its tail current). Both are listed in signoff/pending
(crossing_ff_hot_low). At ff_hot_pwcs code 63 reaches only +10.17 %, 1.27 % below the mean of the ff_hot samples
(+11.44 %), so the trim range of review case R19 was also run at the crossings with mismatch: on a clone of commit
c0dfa0b, `signoff sim crossings/crossings.toml amp_gain --corner ff_hot_low,ss_cold_pbcs,ff_hot_pwcs --samples 30`,
the same for latch_decide with `--samples 10`, and `python3 measure/trim_range.py FOLDER --corners
ff_hot_low,ss_cold_pbcs,ff_hot_pwcs` (every run ran; no wrong decision):

| Crossing, mismatch | ff_hot_low | ss_cold_pbcs | ff_hot_pwcs |
|---|---|---|---|
| code 0, G/k - 1: mean, sigma (%) | -10.466, 0.202 | -8.059, 0.268 | -10.741, 0.182 |
| code 63, G/k - 1: mean, sigma (%) | +15.666, 0.893 | +15.618, 1.094 | +9.878, 0.701 |
| latch offset sigma (mV), in % of kcal | 2.563, 1.341 | 1.629, 0.858 | 2.336, 1.219 |
| largest LSB of any sample (%) | 0.676 | 0.594 | 0.526 |
| margin left at code 0 and at code 63 (%) | +2.296, +4.730 | +1.557, +5.812 | +3.137, +0.201 |

The range is covered at every crossing too, with least +0.201 % at code 63 at ff_hot_pwcs. The largest LSB passes
0.55 % at ff_hot_low (as nominal) and at ss_cold_pbcs (with mismatch); both are in signoff/pending. Against the
earlier runs, the trim code moved at ff_hot_low (32 to 31)
and ss_cold_pbcs (28 to 27): those corners sit near a decision threshold, and the latch and the trtol after DONE
both changed.

**Symptom.** The first crossing run's response at ff_hot_low stopped with "timestep too small" at 1.138 us. **Cause
and fix.** See Simulation time: xtrtol 1.

## Bench mechanics

- An ngspice control vector named `vdd` was shadowed by the node voltage in the AC plot, so every code read the same
  gain. The vector is `level_vdd`, set by `.csparam`.
- A `.meas when` threshold can't use an earlier measurement: the start-up bench measures against a `let` vector.
- rppd's default body `sub!` becomes a floating local node inside a subcircuit: every rppd has body=VSS.
- The noise bench's operating point failed gmin and source stepping (singular matrix at node 2, which has only
  capacitors to it there) and was found by ngspice's transient fallback, which the sign-off run noted. A 1 TOhm
  resistor with noisy=0 from each node 2 to ground gives it a DC level and adds no noise; the estimate read
  67.743 uV before and after (clean-clone CI run of commit 58e86fb, then `signoff sim ... noise --corner tt`).
- The start-up bench had its own `.temp`, so the sign-off tool refused it at -40 C and 85 C. The deck takes the
  temperature from the tool.

- The block and filter benches at ss_cold and ff_hot ran at 1.2 V, not at the corner's 1.14 V and 1.26 V. Each deck
  set its own `.param vdd=1.2` (and its own `.lib` choice) below the header that the sign-off tool writes with the
  corner's supply, and ngspice keeps the last definition of a parameter. The decks now take the supply, the
  temperature and the models from the corner alone; every figure at ss_cold and ff_hot in these notes and the README
  from before this change was at 1.2 V, and the runs behind the tables were repeated (see each table's run).

- A failed analysis leaves ngspice's last plot current (review case R24): with the operating point failing, amp_cm
  read the previous plot's gains and could print a 0 % change. amp_cm, amp_gain, ref_ladder and amp_headroom now
  compare `$curplot` before and after each `ac`, `op` and `tran` (and a transient's last time point with its stop
  time) and print `failed_analyses`. amp_cm (the only one with a row), ref_ladder and amp_headroom print their
  figures only when none failed; amp_gain, which has no row, prints its figures beside the count, and
  measure/trim_range.py refuses a sample whose count is not zero. tests/cases/bench_op_fails.patch (a deliberate
  test bug: two sources in parallel at 0.5 and 0.6 V) makes every analysis fail: the patched copy printed
  failed_analyses = 9 and no gain_cm_change_pct, and the row read "not measured" (`signoff sim signoff/amp.toml
  amp_cm --corner tt` on a patched copy of this tree).
- A failed `op` does not leave the last plot: it makes a new, empty one, so a check of `$curplot` alone passed it.
  Found with a copy of amp_headroom whose sources conflict (the same two sources): the bench printed negative
  margins and failed_analyses = 0. Each check in amp_cm, amp_gain, ref_ladder, amp_headroom and latch_decide now also
  reads the length of an output vector into a string (`set probe = "n$&probe_n"`, which stays "n" when the vector
  is missing) and counts the analysis as failed when it is empty; a transient's end time is read only when its plot
  holds data. The patched amp_headroom then printed failed_analyses = 24 and no margins, amp_cm 9 and no figure,
  and a patched amp_gain 71 (its figures beside it are not to be read, and trim_range.py refuses the sample); the
  unpatched benches printed their figures of before (ref_ladder at tt, amp_headroom at ss_cold, amp_cm at the three
  corners, all on this tree).
- latch_decide's threshold search read `meas ... at=197n` after each `tran ... uic` without checking that the run
  got there (review case R27): a step that stopped left the last decision and the bisection went on. Each search
  and decision transient now checks for a new plot and its last time point (196.9 ns, 304.9 ns); the bench prints
  failed_steps and threshold_at_edge (a threshold within 0.1 mV of the +-16 mV bracket), and measure/trim_range.py
  refuses a sample unless failed_steps, wrong_decisions and the flag are zero (tests/test_trim_range.py).
  tests/cases/latch_search_cut.patch (a deliberate test bug: the search transient stops at 150 ns) printed
  failed_steps = 20 at tt, against 0 on this tree (`signoff sim signoff/sieve.toml latch_decide --corner tt`).
- benches/sieve_tb.inc and benches/logic_cosim.sp included the kit's standard cells by a machine path (review case
  R25). signoff writes the kit cells that a deck instantiates into the run's cells.spice from the kit under
  $PDK_ROOT and drops a deck's own include of them, so the include is gone: logic_cosim ran at tt (trim_code 37, cal_cycles 122), and the response bench at tt gave
  the figures of the run of commit da0ba17 (code 32, fc 0.99907 MHz, rejection 58.152 dB, sat 0).

## Transmission gates

**Symptom.** A 2/4 um gate had 16 kOhm at 0.55 V and 7 kOhm at 0.65 V at ss_cold (1.14 V, -40 C), against 2.1 kOhm
at tt. **Cause.** Mid-rail, both devices are near threshold at low supply and cold. **Fix.** 6/12 um: each switch
moves charge between about 0.25 and 0.34 pF in series, so 2.4 kOhm at 0.65 V gives 0.8 ns.

## Capacitor centring

**Symptom.** With the capacitors of the ideal design, less estimated parasitics, the network read several per cent
above 1 MHz, with an ideal gain stage and with the amplifier at code 32 (tt). **Cause.** C4 had given up 136 fF for
an amplifier input that an ideal stage lacks, and the switch junctions and plate parasitics add to C1 and C3
unevenly. **Fix.** C1 and C3 were scaled from 0.332 to 0.311 pF in two steps, and to 0.308 pF after the first
whole-filter run read 1.0058 MHz after calibration; C5 grew by 22 fF for the amplifier's gate-drain overlap to the
opposite output. The steps were taken on a network bench with ideal clock sources in a scratch folder, which was not
kept, so its figures are not given here (review case R17); the cutoff the filter now reads after calibration stands
in the README's Results, with its run.

## Calibration logic

- Icarus treats `$isunknown()` of a concatenation as true whatever its bits. The reset test uses the XOR reduction
  compared with `=== 1'bx`.
- The testbench clock rose at time zero while RSTN was x, so the state machine's fallback branch cleared SAT and a
  planted "SAT not reset" fault passed. The clock now rises first at 13.5 ns, after the reset checks.
- An adc_bridge with an unknown band would hand Verilog 0, x, 1 on one edge, two rising edges. Both thresholds are
  0.6 V.
- Icarus misses a reset that is already low at time zero, so the logic's outputs are unknown until the first clock
  edge. The bridge drives unknown as 0 V, so the blocks behind the buffers start from a defined state.
- A 20 ps print step forced the maximum time step of the co-simulation bench (168 s). With 0.5 ns it takes 26 s,
  and its figures agree within 1 ps.

## Whole-filter bench

**Symptom.** The first whole-filter run at tt read fc 0.148 MHz and a passband gain of +9.9 dB, with the search
itself correct (122 cycles, code 33). **Cause.** The pulse came 0.46 us after DONE, while the network was still
settling from +-Vcal, which it holds through the calibration: the output moved 22 mV over the eight samples taken
as its baseline. **Fix.** The pulse comes 2.4 us after DONE (period 238), and the measurement now refuses a record
whose output moves by more than 0.1 % of the pulse in the eight samples before it. The same run then read
1.0058 MHz, -0.08 dB, 28.9 dB and 2.3 % overshoot (scratch run of benches/response.sp at tt with the first
latch, clock and ladder netlists).

**Symptom.** One response run takes 13 minutes alone, and a mismatch sample took about 40 minutes of wall time
with eight runs side by side (first clean-clone CI run). At that rate the first CI configuration (18 response runs,
three untrimmed runs of the same length, a 26 us THD run and a 20 us slow-ramp run) would pass two hours, the CI
limit. **Cause.** Every run simulates the calibration (3 us) and the network's recovery from it before anything is
measured, with 0.1 ns clock edges throughout, and the runs share memory bandwidth. **Fix, first step.** The
slow-ramp run of review case R11 went out of CI for a while (it is back, shorter: see Simulation time). The untrimmed
bench stopped after its pulse response (no supply tone), and the THD bench analyses one period of 200 kHz (200 coherent samples), about 2 us after DONE, in
place of four. On the record of a four-period scratch run (first latch netlists), the last one, two and four periods
and one period starting 1.8 us after DONE all read -62.03 to -62.05 dB. The mismatch samples and corners of the
locked rows all stay.

## Simulation time

**Symptom.** The first release's CI run on a clean clone did not end inside the two hours that CI is given: one
response run took 13 min of CPU alone and about 40 min of wall time with eight side by side, and the configuration
holds 18 response runs, three untrimmed runs, a THD run and the slow-ramp run of review case R11.
**Cause.** ngspice took about 330 time points per clock period (88,774 in the first 4 us at tt). A histogram of the
points over the period showed 5 a nanosecond wherever nothing switched, the 0.2 ns maximum step, and 20 to 30 a
nanosecond around each clock edge, where the step was held by the charge tolerance (chgtol, 1e-14 C by default) on the
small switch and gate capacitances. The benches also simulated more than they measured: 2.4 us of recovery before
the pulse, 120 samples of a response that has died to 1e-4 after 80, three periods of the supply tone, and an untrimmed
run as long as a calibrated one.
**Fix.**
- Options, compared on the whole tt response deck of the first release (scratch runs, four to nine side by side, so
  the CPU times compare only roughly; every
  one found trim code 32 unless named):

  | Options (gear) | CPU (s) | fc (MHz) |
  |---|---|---|
  | reltol 1e-4 (first release) | 1830 | 0.99743 |
  | reltol 1e-4, chgtol 1e-12 | 673 | 0.99730 |
  | reltol 1e-3, chgtol 1e-13 | 621 | 0.99731 |
  | reltol 1e-3, chgtol 1e-12 | 493 | 0.99446 (code 31: the last decision flipped) |
  | reltol 1e-4, chgtol 1e-12, maximum step 0.5 ns | 572 | 0.99724 |
  | reltol 1e-4, chgtol 1e-12, no maximum step | 879 | 0.99723 |

  chgtol 1e-12 then stopped the slow-ramp deck at tt with "timestep too small" at 2.0379 us, 0.43 ns after a PHI1
  fall, where the latch decides and the logic's clock crosses its bridge; a larger itl4 did not help, chgtol 3e-13
  passed the same point in half the time of the default (165 s against 320 s for the first 2.2 us). The
  configuration uses gear, reltol 1e-4 and chgtol 3e-13; the 0.2 ns maximum step stays, since without it the
  step control took more points, not fewer.
- 80 samples of the pulse response are taken and continued by the second-order recursion fitted on their tail
  (measure/response.py, `extend`; on the first release's tt record, 60, 80 and 120 samples read fc within 0.01 %),
  and the supply tone is measured over two periods after 0.5 us. The response deck simulates 9.8 us in place of
  11.4, and the untrimmed deck, which has no search to wait for, 5.3 us in place of 9.35.
- A first try put the pulse 76 periods after DONE, where about 10 uV of the network's +-Vcal is left against a 29 mV
  response peak. The untrimmed deck so built read fc 0.99986, 1.0008 and 1.0023 MHz from its first 40, 60 and 80
  samples at tt (signoff sim of the untrimmed bench): the dying residue, which the baseline cannot remove, bent the
  tail. The pulse is back at 100 periods after DONE (about 1 uV left), and the measurement now refuses a record whose
  output moves by more than 5e-5 of the pulse (20 uV) in the eight samples before it, in place of 1e-3.
- The slow-ramp case of review case R11 is no longer a 10 us ramp: the search runs with VDD held 1 % below its final
  value, which is what a slow ramp allows under the port table's rule, and the deck is as long as the response
  deck without its tone.

**Symptom.** A clean-clone CI run took 12,400 CPU-seconds on 8 cores, at the limit of a 2-core machine, and the 18
response runs took about 11,000 of them. **Cause.** With the calibration logic in the deck, ngspice lowers trtol from
7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"), so the step stayed near 30 points a
nanosecond for 2 ns after each clock edge: 154 of the 160 points of a period at a 1 ns maximum step. The deck also
waited 100 periods after DONE for the calibration's +-Vcal to die away before the pulse. **Fix.**
- `set xtrtol=7` before the transient puts back the default of an analog deck. The response bench at tt, in copies
  of the tree at commit 5bf2a9c, four side by side, with the old 100-period wait:

  | Transient (gear, reltol 1e-4, chgtol 3e-13) | CPU (s) | trim code | fc (MHz) |
  |---|---|---|---|
  | maximum step 0.2 ns (as before) | 679 | 32 | 0.99727 |
  | maximum step 0.5 ns | 582 | 32 | 0.99728 |
  | maximum step 1 ns | 545 | 32 | 0.99725 |
  | maximum step 1 ns, KLU | 582 | 32 | 0.99725 |
  | maximum step 1 ns, xtrtol 3 | 404 | 32 | 0.99719 |
  | maximum step 1 ns, xtrtol 7 | 354 | 32 | 0.99703 |
  | maximum step 2 ns, xtrtol 7 | 322 | 33 | 1.0002 (the last decision flipped) |

  The benches with the logic in them use a 1 ns maximum step and xtrtol 7.
- The pulse comes 50 periods after DONE. The residue still decays then (0.39 mV over the eight samples before the
  pulse at tt), but through the filter's own poles towards a constant, so it obeys y[n] = a1*y[n-1] + a2*y[n-2] + d.
  The measurement fits that recursion on the 30 samples before the pulse and subtracts its continuation
  (measure/response.py, `free_response`), and refuses a record that it does not fit within 2e-6 of the pulse or
  whose fit does not decay. On the record of the 50-period run at tt (0.5 ns step) this read 0.99717 MHz, against
  0.99728 MHz with the 100-period wait; fitting 40 samples read 0.99728 MHz. The response deck simulates 8.55 us in
  place of 9.8, the untrimmed deck 4.05 us in place of 5.3, the slow-ramp deck 7.05 us in place of 8.3.
- With both, the response bench at tt read 0.99692 MHz, -0.100 dB, 28.996 dB, 2.23 % and 108.7 dB, code 32, in
  369 CPU-seconds with seven other runs beside it (signoff sim at tt, the tree of this change).

**Symptom.** With the resized amplifier (review case R14) and the supply at the corner's 1.14 V, the response bench
at ss_cold stopped with "timestep too small" at 1.138 us, in the search (`signoff sim signoff/sieve.toml response
--corner ss_cold --samples 0`, xtrtol 7). **Cause.** xtrtol 7 lets the truncation-error control take steps that the
latch's decision and the logic's bridges then cannot follow at the slow, cold corner. **Fix.** xtrtol 5. Copies of
the tree with the R14 sizes, the ss_cold nominal run, four side by side with four other runs on eight cores:

| Transient (gear, reltol 1e-4, 1 ns maximum step) | CPU (s) | trim code | fc (MHz) | passband (dB) |
|---|---|---|---|---|
| chgtol 3e-13, xtrtol 7 | stopped at 1.138 us | | | |
| chgtol 1e-13, xtrtol 7 | 990 | 29 | 1.0050 | -0.331 |
| chgtol 3e-13, xtrtol 3 | 901 | 30 | 1.0078 | -0.309 |
| chgtol 3e-13, xtrtol 5 | 838 | 29 | 1.0050 | -0.335 |

The benches with the logic in them used xtrtol 5 from then on.

**Symptom.** With xtrtol 5, two of 28 whole-filter runs stopped with "timestep too small" at a PHI1 fall in the
search: sample 1 at tt at 1.588 us (the sign-off run of the R14 tree, `signoff run signoff/sieve.toml`, in which
every other run met its rows) and the nominal run at ff_hot_low at 1.138 us (`make crossings`). **Cause.** The
same event as above: the logic's clock crosses its bridge and the latch decides there, and a trtol above 1 lets the
step control take a step that the event then cannot be resolved from. Which run it hits depends on the last digits
of the waveforms, so no value above 1 can be shown safe by a few runs. **Fix.** xtrtol 1, the value that ngspice
itself takes for a deck with XSPICE devices, kept with the 1 ns maximum step. Both stopped runs passed with it,
and with xtrtol 3 and with chgtol 1e-13 at xtrtol 5 as well (copies of the tree, four to eleven runs side by side
on eight cores):

| Run | xtrtol 1 | xtrtol 3 | xtrtol 5, chgtol 1e-13 |
|---|---|---|---|
| ff_hot_low nominal: CPU (s) | 455 | 343 | 403 |
| ff_hot_low nominal: trim code, fc (MHz) | 32, 0.98998 | 31, 0.98677 | 32, 0.98991 |
| tt sample 1: trim code, fc (MHz) | 33, 0.99714 | 32, 0.99414 | |
| tt sample 2: trim code, fc (MHz) | 32, 0.99588 | 32, 0.99585 | |

The last decision of the search differs by a code between settings in two of these runs: those samples sit within
a fraction of an LSB of a decision threshold, and both codes are inside the rows. The benches with the logic in
them use xtrtol 1; the CPU cost stands in the README's Run times.

**Symptom.** Three clean-clone CI runs of the same circuits and benches, with the same figures, took 9,967, 12,680
and 9,626 CPU-seconds (README, Run times): the second is above the 12,000 of review case R20. **Cause.** Every whole-filter
run took 20 % to 30 % longer in the second run than in the first, for the same work, so the CPU total moves with the machine's speed
by a quarter. At xtrtol 1 the total has no margin for that. **Fix.** None then: the cheaper settings above either
stopped runs (xtrtol 5 and 7) or have too few runs behind them (xtrtol 3, four runs), and signoff/pending kept ci_cpu
with the higher figure. The next entry's fix (trtol 3 after DONE) closed it.

**Symptom (the same).** Where does a whole-filter run spend its CPU? **Cause.** The response deck at tt on the tree of
commit fce3552, stopped at 0.7, 3.75, 4.99 and 7.0 us by `stop when` and timed by `rusage` (one run, nothing else of the
project running), spent 27 s before the reset's release, 196 s in the search (3.05 us, 64 s/us), 54 s waiting for the
pulse, 97 s in the pulse response and 82 s in the supply tone: 456 s, of which 233 s after DONE at 44 to 53 s/us.
After DONE the latch is off, the trim holds and the logic only counts on, so the events that stopped runs at a trtol
above 1 (a latch decision while the logic's clock crosses its bridge) no longer occur; yet the whole run paid for
trtol 1. **Fix.** The response, untrimmed and slow-ramp decks (benches/pulse_tone.inc) run at trtol 1 until DONE
crosses 0.6 V, then `stop when` pauses the run, `set xtrtol=3` and `resume` go on from the same point. On the tree of
this change, nominal runs (`signoff sim signoff/sieve.toml BENCH --corner C --samples 0`), against the CI run of
commit e6e2627 (which was all at trtol 1):

| Run | trtol after DONE | time (s) | trim code | figures |
|---|---|---|---|---|
| response tt, CI run of e6e2627 | 1 | 435 | 32 | 0.99684 MHz, -0.1000 dB, 28.996 dB, 108.71 dB |
| response tt, two side by side | 7 | 328 | 32 | 0.99660 MHz, -0.0983 dB, 28.999 dB, 108.69 dB |
| response tt, two side by side | 3 | 344 | 32 | 0.99675 MHz, -0.0996 dB, 28.997 dB, 108.70 dB |
| response ss_cold, CI run of e6e2627 / this change | 1 / 3 | 448 / 393 | 29 / 29 | 1.0051 / 1.0049 MHz, -0.340 / -0.336 dB, 108.12 / 108.11 dB |
| response ff_hot, CI run of e6e2627 / this change | 1 / 3 | 430 / 356 | 36 / 36 | 0.98890 / 0.98879 MHz, -0.0950 / -0.0934 dB, 110.01 / 109.99 dB |
| slow_ramp tt, CI run of e6e2627 / this change | 1 / 3 | 392 / 310 | 31 / 31 | 0.99391 / 0.99385 MHz |
| untrimmed tt, CI run of e6e2627 / this change | 1 / 3 | 199 / 143 | 32 / 32 | fc error -0.322 / -0.313 % |
| thd tt, CI run of e6e2627 / a copy with trtol 3 after DONE | 1 / 3 | 554 / 486 | | -79.05 / -76.95 dB |

The times are from each deck's time stamp to its log's; the CI runs went eight side by side, the runs of this change
five side by side with up to fourteen latch runs beside them (a load of about 12 on eight cores), so they compare
only roughly; the two tt runs at 3 and 7 had only each other beside them and took a quarter less than the CI run's.
Every figure moved by at most 0.03 % in fc and 0.005 dB in gain, and no trim code moved. THD moved by 2.1 dB: the
step control's error at trtol 3 reaches the harmonics at -79 dB, so the THD deck stays at trtol 1 throughout (one
run, tt only). trtol 3 rather than 7 keeps a margin against the event that stopped runs: after DONE the logic's
clock still crosses its bridge every period. The clean-clone CI run of commit 120ef50 (which also holds the
offset-storage latch) took 8,246 CPU-seconds on 8 cores, against 9,626 for the run of commit e6e2627; none of its 24
whole-filter runs stopped, and its response runs took 341 to 389 s each against 398 to 455 s (README, Run times).
Eight side by side, the saving is about 14 %, less than the quarter that two runs side by side showed. The remaining
cost is the search itself, at trtol 1 and about 200 s a run, which the architecture's 8 cycles a bit fix.

## Latch

**Symptom.** A StrongARM straight on the floating top plates decided -1 mV as +1 mV at tt, a residue (the part of
the threshold that flips with POL, which the chop cannot cancel) of -7.2 %. **Cause.** The strobe pulls the top
plates down about 190 mV through the input gates, and the switches to OUT at 0.8 V and 0.6 V have different
resistance, so the common-mode kick becomes a 10 mV differential error that flips with POL. **Fix.** A small
preamplifier (8/0.5 um pair, 57 kOhm rppd loads, gain about 5) between the plates and the StrongARM.

**Symptom.** With the preamplifier but no isolation, the residue was -0.77 % at ss_cold. **Cause.** The StrongARM's
kick reaches the top plates through the preamplifier's gate-drain capacitance. **Fix.** PMOS isolation switches that
open on STROBE, with the StrongARM clock two inverters later. Opening the switch to OUT before the strobe was tried
and rejected: its turn-off charge depends on the signal (6 mV).

**Symptom.** Residue -0.23 % at ss_cold. **Cause.** How the top-plate reset switch's turn-off charge divides depends
on the bottom-plate switch, which differs between the 0.8 V and 0.6 V sides. **Fix.** Reset switches cut from 2 um
to 0.5 um: -0.04 % (slow models at 27 C: see the next entry).

**Symptom.** The figures above for ss_cold and ff_hot came from slow and fast models at 27 C, and the latch bench ran
at a CM of 0.70 V. **Cause.** The clock, latch and ladder decks set their own `.temp 27`, and the sign-off tool
refused them at -40 C and 85 C. **Fix.** The decks take their temperature from the corner. The latch bench runs at
the filter's levels: the reference at CM 0.75 V, OUT at CM 0.80 V and 50 mV either side, and OUT at the amplifier's
gain for codes 0 and 63 (0.91 and 1.14 of k), where every strobe must decide low and high. The ladder bench covers
reference CMs of 0.72 to 0.78 V. Runs of `signoff sim signoff/sieve.toml BENCH --corner C --samples 0`: tt on the
tree of commit 81ff534, ss_cold (in `make crossings`) and ff_hot on the tree of commit 06ad9ee, with the corner's
supply (see Bench mechanics), where the three benches read what they had read at 1.2 V to the digits shown. The
rows "with offset storage" are the latch of Trim range, fourth attempt, in the bench that starts from initial
conditions (below): tt and ff_hot in a copy holding the latch and latch bench of commit c0dfa0b, ss_cold in the crossing
run on a clone of commit c0dfa0b. Their current with CAL low includes the strobe that the bench still gives in that
window, and the StrongARM at four times the area draws more of it; in the filter STROBE_EN is low after DONE:

| Block bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| latch_decide: residue (%) | -0.0091 | -0.0298 | -0.0012 |
| latch_decide: decision after PHI1 falls, worst (ns) | 0.66 | 0.95 | 0.50 |
| latch_decide: wrong decisions of 25 | 0 | 0 | 0 |
| latch_decide: current in calibration, with CAL low (uA) | 34.4, 2.2 | 28.5, 1.9 | 41.6, 2.8 |
| latch_decide with offset storage: residue (%) | +0.0038 | -0.0392 | +0.0082 |
| latch_decide with offset storage: decision, worst (ns) | 0.95 | 1.13 | 0.84 |
| latch_decide with offset storage: wrong decisions of 25 | 0 | 0 | 0 |
| latch_decide with offset storage: current in calibration, with CAL low (uA) | 28.9, 3.8 | 23.4, 3.0 | 35.6, 4.9 |
| clk_phases: non-overlap at 10 % and 90 % (ns) | 0.76 | 0.71 | 0.82 |
| clk_phases: current (uA) | 49.1 | 46.3 | 52.2 |
| ref_ladder: k, worst tap (kOhm), swap errors | 0.9697, 0.67, 0 | 0.9697, 1.36, 0 | 0.9697, 0.57, 0 |

**Symptom.** NaN and "timestep too small" at ss_cold with CAL low. **Cause.** With calibration over, the top plates,
their bias and the preamplifier's source node floated. **Fix.** With CAL low the reset and reference switches stay on
and a PMOS parks the preamplifier's source high.

The reference swap first sat at the taps. Read against the latch's common-mode charge, unequal swap switches there
would give an error that flips with POL, so the swap moved ahead of the ladder, where its drop is ratiometric.

**Symptom.** With the offset-storage latch (Trim range, fourth attempt), `make amp-mismatch` lost one ss_cold sample
(sample 4): "Transient op failed, timestep too small" after gmin and source stepping failed, at 8 of the search's
steps; with initial conditions on the top plates sample 2 failed the same way at a DC operating point. **Cause.**
With both phases low at t = 0 the plates float, and the hold latch and the StrongARM are bistable; the operating
point of the whole latch is near singular, and the larger StrongARM made Newton's start fail in some samples. The
filter's benches never need one: they ramp VDD from 0. **Fix.** The latch bench starts every transient from initial
conditions (`uic`: the hold latch low, the top plates at 1.0 V, everything else at 0) and reads the reference's DC
levels 10 ns into a transient, before the first P2, in place of `op`. On the same sample (ss_cold sample 1) the old
and new bench read thresholds of -191.189 and -191.190 mV and offsets of -0.747 and -0.731 mV; kcal reads 190.612 mV
against 190.548 mV at the operating point, 0.03 % apart, which moves the residue by a few thousandths of a percent
(tt nominal: 0.0038 % against 0.0002 %). No sample of the runs in Trim range failed with it.

**Symptom.** With the offset-storage latch the bench's s1_hold_min reads -0.01 at tt and ff_hot (1.00 before): S1
opens before CMP crosses. **Cause.** The bench measures S1's gate from the PHI1 fall to CMP's crossing. A tt run
with those edges printed (a copy holding the latch of commit 324fc97 and the bench before c0dfa0b) put STROBE at 0.13 ns after the PHI1 fall, S1's
opening at 0.80 ns, and CMP at 0.65 or 0.95 ns, by the direction of the decision: S1 opens when the StrongARM's
outputs have split (dn), as designed, after STROBE has opened the isolation switches, and the larger StrongARM
brings CMP through the hold latch later than that. **Fix.** None needed: the decision is held on the StrongARM's
inputs once STROBE rises; the figure stays as the bench prints it.

## Clock and reference

- An lv transmission gate at ss_cold (1.14 V, -40 C) has a dead zone near 0.6 V of about 70 kOhm um, both halves
  near threshold. The swap switches are 24/48 um, for at most 1.6 kOhm of tap resistance with the bench's 500 Ohm.
- A first operating point of the ladder with the slow models gave k = 0.970468, a solution that had not converged;
  reltol=1e-4 gives 0.969697.
- In ngspice's control language `>` redirects output, so `let a = b > x` wrote files. The benches use `gt` and `lt`.

## Drawn amplifier

The amplifier and its trim DAC are one leaf, sieve_amp_trim (xschem/sieve_amp_trim.sch with the unit array
xschem/sieve_trim_array.sch that xschem/trim_array.py types out), drawn by layout/sieve_amp_trim.tcl. Splitting the
matched devices into separate instances (each pair, follower and top source in two halves A and B; 176 separate
units) and dropping the estimated wire loads of the old schematic left the filter where it was: the response bench
on the schematic (`signoff sim signoff/sieve.toml response --samples 0`, on the tree of this change before the
layout was added) found codes 32, 29 and 36 and 0.99493, 1.0033 and 0.98679 MHz at tt, ss_cold and ff_hot, every
row met; amp_headroom at ss_cold kept 0.113 V at the window's centre and 0.087 V at its ends.

Failures met while drawing it (`signoff run signoff/amp.toml --only drc,lvs,pex`):
- LVS: 2 rppd in the layout against 3. The SHIFTP line crossed the left dummy resistor's top contact, which is on
  VSS, and so shorted RLP. The dummy bars now sit 1.4 um higher, clear of the lines that cross them.
- LVS: one more parallel NMOS in the layout, on VSS, VSS and VBN. Netgen drops a dummy only when all its terminals
  are on one net, and the array's dummies had their gates on the row's VBN rail. Each dummy unit's gate bar now
  joins its source strip; the VBN rail covers the active units only and is fed from the bus on Metal2 over the
  dummy column.
- DRC LU.a: the top sources' 20 um fingers were more than 20 um from the single n-tap strip above them. A second
  strip runs under them.
- DRC V1.c1 and M2.c1 at the VBN feed: the via sat at the end of a 0.26 um pad. The pad is 0.4 um long now.
- Review of the drawing against the issue: the SHIFT lines of the two halves were 80 and 54 um long, and TAILN ran
  15 um further than TAILP (its turn down to RDEG on Metal3). SHIFTN now runs on past its shifter and TAILP starts
  further left, so each pair is of equal length; the response bench at the three corners (`signoff sim
  signoff/sieve.toml response --samples 0`, a copy of the tree of this change) found the same codes, fc 0.99907,
  1.0067 and 0.99189 MHz, and supply rejection 58.2, 70.6 and 59.1 dB (57.9, 69.5 and 58.8 before).

## Drawn amplifier, second pass (review cases R23, R25, R26)

**Supply rejection (R23).** Symptom: 58 dB in the nominal response runs at tt and ff_hot on the extraction, against
108 to 110 dB on the schematic, and the amplifier alone (amp_gain's new supply figure, the differential output per
volt of supply at 2 MHz) read -85.3, -61.9 and -62.0 dB at codes 27, 32 and 37 (tt, the tree of commit 6381663).
Cause, from the coupling capacitances of the merged extraction taken pair by pair against their mirror pairs: the
off bits' unit drains sit on the dump switches' VDD and carry the supply, and the bus column ran T t F f E e ...,
so each N bit's bus lay beside the next P bit's (DN5 beside DP4: 43.8 fF against 1.7 fF for its mirror); the row
tracks did the same, TAILN ran beside P bits' tracks (38 fF to DP2, against 0.8 fF), and over the NMOS row VDD lay
between TAILP and SHIFTP (TAILP 20.2 fF and SHIFTP 6.7 fF to VDD, against 12.9 and 0.5 fF). Which bits are off
sets which of these carry the supply, so the figure followed the code. Fix, in five steps, each checked with DRC,
LVS and amp_gain at tt (`signoff run signoff/amp.toml --only drc,lvs,pex`, `make extracted`, `signoff sim
signoff/sieve.toml amp_gain --corner tt --samples 0`, in a worktree of commit 6381663):

| Step | code 27 (dB) | code 32 (dB) | code 37 (dB) |
|---|---|---|---|
| as drawn | -85.3 | -61.9 | -62.0 |
| buses S T t S F f S ... (a VSS line between bits, every bit's lines of equal length); row tracks the row's full width, P nets then N nets in the mirror order; the map below | -76.4 | -75.8 | -75.8 |
| NMOS row: SHIFT, TAIL, OUT and IN pairs between VSS shields; VDD to the shifters on Metal3 from the top line; each pair from the same left end (M6 then 6.4/0.6 um, below) | -96.5 | -117.3 | -108.8 |
| the shifters as four fingers (below); rows 1, 3, 4 and 6 of the array stacked the other way up, so that tracks meeting across a row's edge are mirror pairs (TAILP beside DN5 there had given 3.3 fF against 0.2 fF) | -102.8 | -109.7 | -105.9 |
| tracks centred on each row's channels (bottom-aligned and top-aligned stacks read 6.9 and 9.3 dB apart across the codes) | -106.8 | -109.2 | -105.5 |
| the IN pair's shields at 0.5 um on both sides (INN had 9.8 fF to VSS against 6.1 fF for INP), the followers' OUT and SHIFT pairs between shields | -104.5 | -106.3 | -103.5 |

The nominal response run at tt read 68.9 dB before the last step and 96.4 dB after it: with the amplifier's own
supply path gone, a common-mode disturbance at node 4 became differential through the inputs' unequal capacitance.
`signoff run signoff/sieve.toml` on the tree of commit eab6e4c read 96.2, 99.1 and 95.0 dB in the nominal runs at
tt, ss_cold and ff_hot, and 61.2 to 84.1 dB in the mismatch samples (the devices' random mismatch); amp_gain's
supply figure lies within 2.8 dB across codes 27, 32 and 37 at tt (3.7 dB at ss_cold and ff_hot before the last
step).

**Array map (R25).** The old map put each net's units point-symmetric, so the two halves of a bit shared a centroid,
but the P half's units lay further out: xx moments of 694 against 634 um2 (bit 5) and 1028 against 788 um2 (bit 2).
layout/trim_map.py keeps the bits' places (bit 1 moved to columns 6 and 15 of rows 3 and 4, bit 2 to columns 2, 3,
18 and 19, so that each is mirror-symmetric) and chooses each unit's half: every split of a row's units where there
are few, annealing on swaps within a row (fixed seed and step count) for bits 4 and 5 and the fixed units. Each row
keeps as many P as N units of every bit, which the mirrored track stacks need. The layout script prints, and
README's Drawn amplifier gives, the moments: equal for every bit but bit 1's xy (+45 against -45 um2; two units
cannot match all five moments) and bit 0's centroid (one unit).

**Amplifier offset (R26).** `make amp-mismatch` on the tree of commit 6381663 (amp_gain with 30 samples, latch_decide
with 10, at ss_cold and ff_hot), with measure/trim_range.py now taking the amplifier's output offset at +-Vcal:

| | ss_cold | ff_hot |
|---|---|---|
| amplifier offset at +-Vcal: mean, sigma (mV) | +0.150, 4.091 | +0.038, 4.123 |
| latch offset: mean, sigma (mV) | +0.117, 1.489 | +0.007, 2.550 |
| code 0 and code 63, G/k - 1: mean (%) | -8.117, +13.956 | -10.736, +11.508 |
| margins at code 0 and code 63 (%) | -4.036, -1.080 | -2.046, -3.087 |

The amplifier's offset is the larger term. A nominal copy with 10 mV in series with M6P's gate alone moved the
output by 6.89 mV (amp_gain on the schematic, tt), so the shifters' 5.6 mV sigma of threshold difference gives
3.9 mV of the 4.1. M6 at four times the area at the same W/L (6.4/0.6 um) raised SHIFT by 38 mV at tt, 43 mV at ss
and 34 mV at ff (a bench of M6 and its load alone), and with it G by 2.0 % and the output CM by 37 mV, which the
followers' source margin (0.113 V at ss_cold, against 0.1 V) cannot give; areas of 3.84 um2 at L 0.8 to 0.96 um
match SHIFT at tt only (+16 to +19 mV at ss and -13 to -19 mV at ff for 4.4/0.88 to 4.2/0.92 um). Four fingers of the old 3.2/0.3 um device, each
with the old current (RLP and RLN 18.35 um in place of 73.4 um), keep every operating point: G at code 32 0.97228
against 0.97165 at tt (0.98389 and 0.95801 at ss_cold and ff_hot), output CM within 0.7 mV, at 103 uA more (535 uA
for the amplifier with its trim at tt, against the architecture's budget of 520 uA; the filter's 0.599 mA against
the specification's 0.83). C4 went from 24.00 to 23.75 um a side for the fingers' input capacitance: the calibrated
cutoff at tt had fallen to 0.98679 MHz, and read 1.0026 and 1.0106 MHz with 23.70 and 23.55 um, and 0.99998 MHz
with 23.75 um. The amplifier's offset sigma at +-Vcal fell to 2.44 mV (ss_cold) and 2.05 mV (ff_hot); the margins
that are left are in Trim range.

## Gain across the input CM window

Symptom: amp.toml's own row (amp_cm, the closed gain at codes 0, 32 and 63 between CM 0.72 and 0.78 V, relative to
0.75 V where calibration runs) gives 0.969 % at tt, 0.777 % at ff_hot and 1.266 % at ss_cold, all at code 63,
against 1 % (`signoff sim signoff/amp.toml amp_cm` on the extracted amplifier; the schematic gives the same). At
codes 0 and 32 the change is at most 0.80 %.

Cause, from operating points at ss_cold, code 63 (a diagnostic deck in a scratch copy): the gain rises with the CM,
2.55 % over the 60 mV window. The tail units' current rises 3.4 % as the tail node rises 53 mV (gds/Id 0.65/V),
which takes current from the followers (-9 %) and lowers gm2, so x = Gm1/gm2 rises; the level shifter's gain A
rises 1.5 % as its current, SHIFT/RL, follows the input. With ideal current sources in place of the units the
change is 0.60 %; with an ideal M4 it is 1.18 %.

Attempts, each on the schematic netlist at ss_cold (`signoff sim signoff/amp.toml amp_cm --schematic` in a scratch
copy of the tree of this change):
1. Units and the bias mirror (MB, MBP) at L 6 um, W 6.4 um: 1.195 %. At L 10 um gds/Id is still 0.45/V.
2. Units and the bias mirror 4x wide at L 3 um, for more drain margin: 1.247 %.
3. The level shifter M6 2x and 4x wide: 1.130 % and 1.077 %, with G 3 % and 5 % higher at every code, which moves
   code 0 above the range the trim must cover (doc/design-notes.md, Trim range).
M4 and its bias mirror at L 1 um made it worse (1.385 %). The row stays in signoff/pending with its figure. Meeting
it needs a tail whose current does not follow the CM (a cascode, for which the tail has no headroom at ss_cold,
or a follower current that tracks the tail current) and a shifter current that does not follow SHIFT: a redesign
of the amplifier, its range and its corners, not a change to its drawing.

## Extracted amplifier in the filter's runs

Symptom: with the drawn amplifier, the response bench at tt ran for more than 19 minutes on Magic's extraction
(stopped there), and 8 min 51 s on the schematic with the matched devices split, against about 6 minutes before.
Cause: Magic extracts every finger and every trim unit as its own MOS, 574 devices, and the split schematic has 228
instances, where the old schematic had 38 multi-finger devices; ngspice evaluates each.
Fix: the filter's configuration simulates Magic's netlist with each device's parallel fingers merged
(layout/merge_parallel.py: same model, gate, bulk, drain-source pair, L and W per finger; W, NG and junction areas
add up; every capacitor kept): 64 devices and 420 capacitors. The response bench then took about 3.5 minutes a
corner, three corners side by side (`signoff sim signoff/sieve.toml response --samples 0`, a copy of the tree of
this change): codes 32, 29 and 36, fc 0.99916, 1.0068 and 0.99198 MHz, attenuation at 6 MHz 28.98, 28.98 and 28.94 dB,
supply rejection 57.9, 69.5 and 58.8 dB (108 to 110 dB on the symmetric schematic: the drawn halves differ in their
wiring capacitance). amp_gain gave the same gains as the schematic (0.97165 at code 32, tt).

Simulation time with the drawn amplifier, continued. The clean-clone CI run of commit 1b3633e took 9,928 CPU-s;
that of commit de9c78f, the same circuits less 1 fF of line capacitance, took 12,104 CPU-s, every run in it 20 % to
30 % longer (response 434 to 587 s against 394 to 436 s, untrimmed 205 to 214 s against 157 to 162 s, THD 797 s
against 600 s) with the same figures: the machine was slower. Two steps were tried against it:
- trtol 5 in place of 3 after DONE (benches/pulse_tone.inc), on a copy of the tree of commit de9c78f: the three
  nominal response runs were still going after 7 min 39 s, where trtol 3 had finished them in 6 min 49 s to 7 min
  23 s; stopped, and trtol stays 3.
- The merged netlist leaves out the dummies whose terminals are all on one net (82 fingers: the array's ring, the
  pair's, shifters' and top sources' dummies, the followers' dummies on their outputs, and the two dummy resistors).
  No voltage lies across them, so they carry no current and no charge moves in them: the response bench at the three
  corners gave the same figures to the last printed digit (a copy of the tree of this change).
The next two clean-clone runs, commits 6f38213 and 7034950, with the same circuits, took 10,172 and 12,373 CPU-s
(response runs 394 to 517 s, and 453 to 601 s). The limit of 12,000 is kept only when the machine is not slowed, and
stands in signoff/pending (ci_cpu). Tried on a copy of the tree of commit 9419844, not taken: the THD bench with the
search skipped (TRIM_OVR at the reset code 32, the code that the search finds at tt) and the sine from 1.0 us, the
run ending at 7.7 us: THD -79.638 dB against -79.439 dB with the search, in 399 CPU-s against 600 to 797 s. That
saves about 3 % of a CI run, short of what a slowed machine adds. Not tried: the fault on a shorter run.

## Extracted amplifier: fingers joined by m (review case R28)

**Symptom.** The netlist that the filter's runs simulated, Magic's extraction with each device's fingers merged by
layout/merge_parallel.py, gave the amplifier 93.32 fF of input capacitance a side at code 32 at tt, where Magic's
extraction as written gives 117.98 fF: -20.9 % (-21.3 % at ss_cold, -20.3 % at ff_hot), and its output capacitance
176.2 against 202.4 fF (-13.0 %), its output resistance the same (bench amp_netlist, added for this, `signoff sim
signoff/sieve.toml amp_netlist --corner tt,ss_cold,ff_hot --samples 0` on the tree of commit a0f311f). The network
takes the amplifier's input into node 4, so the cutoff read high. No run had compared the two netlists; signoff's
check that the netlist is an extraction of the cell compares connectivity and sizes, not how the model evaluates it,
and the model's amplifier block run took its capacitances from the same merged netlist, so row model_agreement
compared two runs that shared the error.

**Cause.** The merge wrote each group of fingers as one device of the summed W with NG fingers. The kit's MOS model
(sg13g2_moslv_parm.lib) divides the outer fringe capacitance by NG (cfrw = 2e-16/ng for the lv NMOS), so a device of
NG fingers carries one finger's fringe where NG fingers apart carry one each. A deck of the input pair's half at tt
(gate 0.75 V, drain 0.8 V, source 0.25 V, AC at 1 MHz; ten 5.2/0.3 um fingers with their extracted junctions, run
here apart, as one device with NG = 10, and as one instance with m = 10) read Cgg 125.15, 106.47 and 125.15 fF, and
the same drain current, 768.774 uA, in all three.

**Fix.** layout/merge_parallel.py joins each group as one instance with the multiplier m, one finger's W, L and NG,
and the fingers' junction areas and perimeters as their mean; the kit's model multiplies every current, charge and
junction of an instance by m. The bench amp_netlist then reads the same input capacitance, output capacitance and
output resistance on both netlists at the three corners (0 % to the digits printed: 117.98, 115.04 and 122.00 fF)
with the same 58 instances, so a run costs what it did. Simulating the 498 fingers apart would have been the other
mend; with the 574 of the first extraction a response run took more than 19 minutes against about 3.5 (Extracted
amplifier in the filter's runs, above).

On the joined netlist with C4 as it was (23.75 um), `signoff sim signoff/sieve.toml response model --corner
tt,ss_cold,ff_hot --samples 0` on a copy of the tree of this change read the calibrated cutoff 0.98186, 0.99289 and
0.97146 MHz (codes 32, 29 and 36, every binding row met), against 0.99998, 1.0096 and 0.99125 MHz on the merged
netlist: 1.8 % lower at each corner. The model's own cutoff read 0.97845, 0.98899 and 0.96649 MHz, so row
model_cutoff (0.98 to 1.02) failed at tt and ff_hot; the model still lay 0.33 %, 0.38 % and 0.51 % below the
transistors. C4 from 23.75 to 23.40 um a side (825.1 fF in place of 849.9 fF at tt, about the 24.7 fF that the
amplifier's input gained) re-centres the cutoff: 1.0000 MHz at tt, the model 0.99659 MHz (the same command at tt, a
copy with that C4). The figures of README, Results and of doc/datasheet.md are the runs with it.

Under mismatch the joined instance draws the threshold and mobility spread of its fingers' sum (the kit's
1/sqrt(m W L)), as the fingers apart average theirs, but its dW and dL draws are one for all its fingers: a trim
bit's W and L spread is one unit's, wider than the extraction's by the square root of its units (README, Drawn
amplifier). The merged netlist had drawn dW on the summed W, narrower than the extraction's.

The records outside CI, run again on copies of the tree of commit 23ed47c:
- `make amp-mismatch`: margins -1.329 % (code 0, ss_cold) and -0.070 % (code 63, ff_hot), +1.444 % and +0.897 % at
  the other ends, against -1.322 %, -0.101 %, +1.434 % and +0.881 % on the merged netlist; largest LSB 0.579 %
  (ss_cold) and 0.559 % (ff_hot), 4 and 2 samples over 0.55 %, means 0.509 % and 0.521 %. The latch's runs read as
  before (1.489 and 2.550 mV of offset sigma): the latch bench holds no amplifier. The nominal amp_gain runs at the
  three corners read G, the steps, the currents and the supply figures of README, Results to the digits printed
  before: they are DC and 1 kHz figures, which the gate capacitance does not reach.
- `make cm-apart`: ss_cold 0.99833, 1.0114 and 1.0273 MHz (codes 27, 29, 32) with the signal's CM 60 mV under, at
  and 60 mV over the reference's; ff_hot 0.97917, 0.9892 and 0.99605 MHz (codes 34, 36, 37): 0.24 % and 0.14 % per
  10 mV, and 2.7 % high at ss_cold with the signal 60 mV over. The passband held (-0.34 to +0.00 dB).
- THD at ss_cold and ff_hot: -54.77 and -69.06 dB (-54.85 and -68.97 dB before); at tt, in the run of README,
  Results, -78.64 dB (-79.38 dB before).
- The model's records: drift after a calibration up to 1.63 %, 2.75 % and 2.76 % (tt, ss_cold, ff_hot); THD against
  amplitude the same to 0.1 dB; over 1,000 draws at ff_hot the calibrated cutoff spans 0.97604 to 0.98541 MHz and
  3.9 % of the draws fall under 0.98 MHz (0.7 % before), the model's 0.5 % under the transistors included; SAT never.
- The trim range with mismatch at the crossings (`signoff sim crossings/crossings.toml amp_gain --corner
  ff_hot_low,ss_cold_pbcs,ff_hot_pwcs --samples 30`, the same for latch_decide with `--samples 10`, and
  `python3 measure/trim_range.py FOLDER --corners ff_hot_low,ss_cold_pbcs,ff_hot_pwcs`): margins +0.510 % and
  +3.455 % (ff_hot_low), -1.507 % and +3.175 % (ss_cold_pbcs), +1.193 % and -1.351 % (ff_hot_pwcs), against -1.500 %
  at ss_cold_pbcs and -1.380 % at ff_hot_pwcs before; largest LSB 0.680 %, 0.606 % and 0.529 % (30, 9 and 0 of 30
  samples over 0.55 %).
- The filter at the crossings (`signoff sim crossings/crossings.toml response startup --corner
  ss_cold,ff_hot_low,ss_cold_pbcs,ff_hot_pwcs --samples 0`): codes 29, 31, 27 and 38, fc 1.0114, 0.98678, 0.99929 and
  1.0017 MHz, passband -0.334 to -0.069 dB, attenuation 28.93 to 29.01 dB, overshoot 2.05 % to 2.44 %, supply
  rejection 94.1 to 98.7 dB, every row met; the bias within 2 % in 0.085 to 0.150 us.

## Signal and reference CM apart (review case R21)

The port table lets INP/INN and VREFP/VREFN each sit anywhere in 0.75 +- 0.03 V; the search sets G at the
reference's CM and the filter then runs at the signal's, and G follows the CM (amp_cm: 1.5 % to 2.5 % of G at code
63 across the window). `make cm-apart` runs the response bench, nominal, with the two CMs at opposite ends of the
window, both ways, at ss_cold and ff_hot (on the tree of commit ce53bca, reltol 4e-4; the matched runs are the
nominal runs of the clean-clone CI run of commit bb45300, the same circuits and settings):

| Corner | Signal CM, reference CM (V) | Code | fc (MHz) | Passband (dB) | Rejection (dB) |
|---|---|---|---|---|---|
| ss_cold | 0.72, 0.78 | 27 | 0.99388 | -0.346 | 75.0 |
| ss_cold | 0.75, 0.75 | 29 | 1.0071 | -0.341 | 70.6 |
| ss_cold | 0.78, 0.72 | 32 | 1.0229 | -0.141 | 57.6 |
| ff_hot | 0.72, 0.78 | 35 | 0.98445 | -0.181 | 60.2 |
| ff_hot | 0.75, 0.75 | 36 | 0.99169 | -0.092 | 59.1 |
| ff_hot | 0.78, 0.72 | 38 | 1.0019 | +0.025 | 59.3 |

fc rises with the signal's CM above the reference's: 0.24 % per 10 mV at ss_cold and 0.15 % per 10 mV at ff_hot
(the change from -60 to +60 mV, over 12). At ss_cold with the signal 60 mV above the reference, fc is 2.3 % high:
inside the 5 % rows, outside the 2 % stretch row. The passband held (-0.35 to +0.03 dB). The README's port table
states it; a user who needs fc within 2 % keeps the two CMs within about 30 mV of each other at the cold corner.
The same four runs at reltol 5e-4 (commit 4555d51's tree) read 0.99334, 1.0223, 0.98488 and 1.0024 MHz with the
same codes.

## Model (release 3)

The bench `model` (README, Model) runs the block runs, the model and the transistor filter at the model's code.
`signoff sim signoff/sieve.toml model --corner C --samples 0` on the tree of commit 2624178: the model found codes
32, 29 and 36 at tt, ss_cold and ff_hot, as the transistors' own search does, and its calibrated cutoff lies 0.34 %,
0.38 % and 0.50 % below the transistor filter's at the same code (row model_agreement, limit 3 %, aim 1 %). The tt
run took 103 CPU-s alone, and each run took 108 to 128 CPU-s in the CI runs of commits 689041d, 8c5125e and
0f7a42a; the block runs and the model take about 9 s of it and the transistor run the rest.

**Symptom.** The model's passband is G's: -0.249, -0.224 and -0.266 dB at 50 kHz, where the transistors at the same
codes read -0.093, -0.336 and -0.085 dB; the model's cutoff lies 0.3 % to 0.5 % low at all three corners. **Cause.**
Not taken apart. The network's charge equations give a DC gain of exactly G, so what the transistors add is outside
them: most likely the switches' channel charge, the part of it that follows the signal (the TGs' PMOS, 12/0.13 um,
carries most of it at 0.75 V, and its share changes with the corner's thresholds), which scales the sampled input
and the charge that each node keeps. **Fix.** None: the cutoff agrees within the aim. A charge-injection term, from
a block run of one switch opening on a node, would be the next term of the model if the long records need the
passband.

**Symptom.** The first transistor run at code 32 (tt) read 1.0121 MHz, 1.2 % above the 0.99986 MHz that the
untrimmed bench reads at the same code in every CI run since commit 1ba06d1; the untrimmed bench in the same working
tree read 1.0121 MHz too. **Cause.** The working tree's build/ held the netlists of an older amplifier (the level
shifters as single 3.2/0.3 um devices with 73.4 um loads): make rebuilds by time stamps, and the schematic had come
back older than its netlist. **Fix.** build/ emptied and rebuilt (`make build`); the same run then read 0.99987 MHz.
Figures for the documents come from clean builds; CI always builds a clean clone.

**Symptom.** The first amplifier block run printed rout_amp and cout_amp with no number, and errors in its log.
**Cause.** ngspice's `let const.name = ...` assigns into an existing vector of
another plot but makes no new one; the later `let` of the figure then failed, and `echo "... $&rout"` printed an
empty value. **Fix.** The vectors are made in the const plot first (`let yout = vector(2)`), and the bench refuses a
figure printed without a number and any run whose log holds an ngspice error (tests/test_model.py).

**Symptom.** The network's ac runs printed "singular matrix: check nodes xref.r38 and xref.r52" while the ladder
stood in the same deck (as ref_ladder's ac runs do). **Cause.** Not taken apart: the kit's rppd ladder nodes in an ac
analysis. **Fix.** The ladder has its own block run, operating points only, where no such warning appears.

## The model's records (release 3)

**Symptom.** The first THD record on the model read -62.1 dB at 400 mVpp at tt, against -79.4 dB on the transistors,
and its THD fell by 6 dB from 400 to 200 mVpp but by 11 dB from 200 to 100 mVpp. **Cause.** The amplifier's curve
entered the model as a fifth-order polynomial fitted over +-0.5 V of differential input; the curve is flat to +-0.2 V
and bends hard beyond +-0.25 V, where the output's headroom ends, and the fit missed it by 583 uV, which read as
harmonics. A ninth-order fit within +-0.45 V still missed by 51 uV and read -83.3 dB. **Fix.** The curve is measured in
12.5 mV steps (81 operating points) and enters the model as a cubic spline through them. Taken alone (a sine through
the curve in Python, 0.206 V peak), the spline, linear interpolation and polynomials of orders 5 and 7 fitted over the
range in use all read -77.2 to -77.5 dB, so the curve's own distortion is settled; the model's filter then reads
-73.0 dB, its loop raising the harmonics near the cutoff (tests/test_model.py shows the same with a known cubic).

**Symptom.** The model's THD at 400 mVpp is 6.4 dB (tt), 1.6 dB (ss_cold) and 3.7 dB (ff_hot) above the transistors'
(-79.4, -54.8, -69.0 dB; bench thd at the three corners). **Cause.** Not taken apart: the model has the amplifier's
static curve alone; the switches' and the capacitors' own curvature and the amplifier's settling within each phase
are not in it, and may cancel part of the amplifier's third harmonic in the transistors. **Fix.** None: the datasheet
gives the model's THD against amplitude as a trend, pessimistic by up to 6 dB, beside the transistors' at 400 mVpp.

**Symptom.** `make model-drift` stopped after its calibrations: signoff sim exited 1. **Cause.** The records run the
bench model without its transistor run, so its row model_agreement gets no value, and signoff sim reports that as a
failure. **Fix.** model/records.py does not read signoff sim's exit status; every run that a table takes is read,
and a missing run or figure fails there (tests/test_records.py).

**Symptom.** The 1,000 draws took about 6.5 min a corner, 0.4 s a draw, nearly all of it in Python. **Cause.** Each
draw measures its cutoff with the response bench's own code, which evaluates the response at 20,000 frequencies.
**Fix.** None: the record runs outside CI, and its cutoff is measured as the rows' is.

## Calibration logic: the flow and the bench around the model (release 3)

**Symptom.** The first run of the kit's OpenROAD flow on rtl/sieve_cal.sv (flow/config.mk as committed but for the
tracks) took 238 CPU-s, 138 s of it in detailed routing, for 320 cells. **Cause.** The platform's routing tracks miss
the cells' grid (signoff help closing). **Fix.** Tracks at 0.48 um across and 0.42 um up on Metal1 to Metal5
(flow/make_tracks.tcl) and 30 % of each layer held back in global routing (flow/fastroute.tcl): detailed routing 53 s,
the whole flow with its DRC about 105 CPU-s, with the same 0 errors and slacks within 0.01 ns.

**Symptom.** The platform's KLayout deck found 15 items on the routed block, one for each density rule (global
densities of Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, and the 800 x 800 um window coverages); with
the flow's own density fill (USE_FILL = 1) 12 were left. **Cause.** The rules hold a whole chip's density, and a
150 um block without the chip's fill and top metal cannot meet them alone. **Fix.** The gating DRC runs with the
deck's own switch densityRules=false, which keeps every other rule; the density items are counted in a second run and
printed beside it (flow.density_items, 15), for the chip's integrator. No fill is placed in the block.

**Symptom.** With the planted fault pass_b_not_inverted, the bench logic gave no value: the testbench ended with
$fatal on its first failed check, make stopped before the bench around the model, and signoff read the command's exit
status, not a count. **Cause.** The testbench treated a failed check as a failed simulation. **Fix.** It prints its
failed checks (rtl_failures, failures) and unknown outputs and ends normally; only a simulation that can't run ends
with an error, and the rows logic_rtl, logic_bench and logic_reset judge the counts. With the fault both benches
print 31 failed checks. `make routed-test` keeps its own $fatal, since no row reads it.

**Symptom.** Icarus compiles the kit's cell models (sg13g2_stdcell.v) for the routed netlist with "sorry: ifnone
with an edge-sensitive path is not supported". **Cause.** Icarus leaves out those specify paths. **Fix.** None: the
routed netlist's run (`make routed-test`) is functional, without the cells' delays, which the flow's timing covers.

## CI cost in R (review case R22)

Symptom: a clean-clone CI run of commit da0ba17 on another machine of this kind took 17,443 CPU-s, about 22 R,
where R is the CPU of one fixed run, `signoff sim signoff/sieve.toml response --corner tt --samples 0` on a clean
clone of commit da0ba17, measured on the same machine the same day. On a 2-core machine that is about 145 min, over
CI's 120, before release 3 adds its runs. Cause: 18 response runs of about 1 R each carry most of it, and each run
spends about half its CPU in the search (0.7 to 3.75 us, at xtrtol 1), where the latch decides and the logic's
bridges switch.

R on this machine: 339.8 CPU-s on 2026-12-25 (below).

What was tried, on copies of the decks that signoff wrote for this tree (the response bench, run by ngspice beside
each other, CPU from `rusage` and `time`):

| Setting | Time points | CPU | Code | fc (MHz) | Passband (dB) | Rejection (dB) |
|---|---|---|---|---|---|---|
| reltol 1e-4, xtrtol 1 then 3 (as before) | 48,869 | 400 s | 32 | 0.99907 | -0.0999 | 58.152 |
| the same with `option reltol=1e-3` after DONE, before `resume` | 48,869 | 400 s | 32 | 0.99907 | -0.0999 | 58.152 |
| reltol 3e-4, xtrtol 1 then 3 | 37,308 | 288 s | 32 | 0.99911 | -0.1016 | 58.155 |
| reltol 5e-4, xtrtol 1 then 3 (taken first, then 4e-4: below) | 33,698 | 267 s | 32 | 0.99856 | -0.0929 | 58.153 |
| reltol 5e-4, xtrtol 1 then 7 | 32,282 | 251 s | 32 | 0.99932 | -0.0986 | 58.131 |
| reltol 5e-4, xtrtol 2 then 5 | 30,425 | 251 s | 32 | 0.99936 | -0.1001 | 58.147 |
| reltol 5e-4, xtrtol 1 then 3, maximum step 2 ns | 30,885 | 262 s | 32 | 0.99863 | -0.0938 | 58.141 |

- An `option` line in the control block after DONE changes nothing: the run had the same time points and figures.
  ngspice's `option` sets the options of its default task, and `resume` goes on with the task that `tran` made;
  only xtrtol, which ngspice reads again at `resume`, can change there. So reltol holds for the whole run, search
  included.
- reltol 1e-3 reproduced the review's two failures: ff_hot sample 3 stopped with "timestep too small" at 1.5881 us
  in the search ("cause unrecorded", at a strobe; itl4 = 50 stopped at the same instant), and at ss_cold sample 5
  the post refused the baseline (1.511 uV from a decay, against 0.8 uV). With rshunt = 1e12 or abstol = 1e-11 at
  1e-3, or at 7e-4, the same sample went past 1.8 us: the stop moves with any change of the step sequence, so one
  run that passes says nothing of the others, and 1e-3 was not taken.
- At 5e-4 and 3e-4 both samples ran and read the codes of 1e-4 (36 and 30): fc 0.98966 and 0.98924 against 0.98947
  MHz (ff_hot sample 3), 1.0056 and 1.0064 against 1.0060 MHz (ss_cold sample 5).
- The 18 response runs at reltol 5e-4 with xtrtol 1 then 3 (signoff sim on a copy of this tree, four side by side),
  against the same 18 at 1e-4 (a clean clone of commit da0ba17): every code the same but tt sample 3's (31 at 1e-4,
  32 at 5e-4, and 32 with xtrtol 7 as well: that sample lies at a decision's edge); fc at the same code within
  -0.084 % to +0.048 % (0.18 % at tt sample 3, one code up); passband within 0.017 dB, attenuation within 0.014 dB,
  overshoot within 0.03 points, rejection within -1.11 to +1.15 dB (50 to 71 dB against 35). With xtrtol 7 after
  DONE, ff_hot read +0.073 % to +0.092 % at every sample, nearer the 0.1 % that the change may cost, for about 6 %
  less CPU: not taken.
- The untrimmed runs at 5e-4 read -0.153 %, +1.507 % and -1.973 % (tt, ss_cold, ff_hot) against -0.10 %, +1.54 % and
  -2.00 %; the slow-supply runs 0.9956 and 0.98925 MHz against 0.9962 and 0.9889 MHz, with codes 31 and 35.
- THD at 5e-4 read -79.958 dB against -79.44 dB at 1e-4, 0.52 dB apart, and -78.09 dB at 2e-4 and -77.06 dB at
  3e-4 (the deck's own `.option`, signoff sim thd at tt on copies of this tree): at 80 dB down the figure follows
  the step control by 3 dB either way, 27 dB inside the limit. The THD deck keeps reltol 1e-4, so its figure stays
  the one that the rows were signed on.
- The clean-clone CI run of commit 4555d51 (reltol 5e-4, empty HOME, 8 cores, nothing else running) took 20 min 6 s
  and 5,597 CPU-s (user 5,565 s, system 32 s), 16.5 R; each response run took 217 to 245 s, THD (at 1e-4) 479 s,
  slow_ramp 189 to 191 s, untrimmed 93 to 96 s (from each run's deck and log time stamps). Every row read as in the
  18 runs above, and THD -79.439 dB. But it ended SIGNOFF FAIL: the planted C6 fault was not caught. Its response
  run at tt gave no value, since the post refused the baseline (34.2 mV of calibration residue, 1.230 uV from a
  decay against 0.8 uV); the residue of the 30-sample fit was 5.68 uV at the first sample and below 0.3 uV after it,
  and the last 20 samples fit to 0.008 uV: a step-control error at one sample, not the circuit. The same deck at
  1e-4, 3e-4 and 4e-4 fit to 0.003, 0.015 and 0.022 uV and read fc 0.45486, 0.45474 and 0.45449 MHz, which fails
  function_tt as before (228 to 339 CPU-s). The 18 normal records at 5e-4 fit to 0.001 to 0.21 uV. The whole-filter
  decks take reltol 4e-4.
- The clean-clone CI run of commit bb45300 (reltol 4e-4) took 20 min 57 s and 5,931 CPU-s (user 5,899 s, system
  32 s) and ended SIGNOFF OPEN for both configurations, the C6 fault caught. Against the 18 runs at 1e-4: every code
  the same but ff_hot sample 3's (36 at 1e-4, 35 at 4e-4; fc 0.98947 against 0.98597 MHz, one code down), fc at the
  same code within -0.051 % to +0.040 %, passband within 0.009 dB, attenuation within 0.011 dB, rejection within
  -0.74 to +1.14 dB; THD -79.439 dB as before (its deck at 1e-4). Against the same day's CI run of commit da0ba17:
  untrimmed -0.132 %, +1.570 % and -2.022 % against -0.096 %, +1.538 % and -1.996 %; the slow-supply runs 0.99583 and
  0.98867 MHz against 0.99615 and 0.98888 MHz. Each response run took 223 to 272 s.
- R, the tt response run of commit da0ba17 on a clean clone, took 339.8 CPU-s (user 337.9 s, system 2.0 s; 5 min 40 s
  wall) alone after the CI run, and 335 s inside a clean-clone CI run of commit da0ba17 the same day (eight runs side
  by side). Early in the day it took 395.8 s, with two to five other ngspice runs beside it; the later figure
  matches the same run inside that day's CI run, so 339.8 s is the unit here. That CI run of da0ba17 took 25 min 39 s and 7,877 CPU-s (user 7,838 s, system
  39 s), 23.2 R; the run of bb45300 took 17.5 R: 25 % less, against the 41 % that 13 R asks. Its response runs took
  223 to 272 s against 318 to 348 s (26 % less under CI's load, where the side-by-side trials above gave a third).
- The clean-clone CI run of commit 0b862fc (the same circuits and settings, with the test of the planted patches)
  took 20 min 44 s and 5,827 CPU-s (user 5,794 s, system 33 s), 17.1 R, with the figures of bb45300's run.
- The clean-clone CI run of commit ff985cc (the benches' checks of R24 and R27 made to see an empty plot) took 21 min
  15 s and 5,951 CPU-s (user 5,917 s, system 34 s), 17.5 R, with the figures of bb45300's run.
- The clean-clone CI run of commit 1ba06d1 (the drawn amplifier's second pass: the shifters as four fingers, the
  halves' lines as mirror images, row trim_monotonic on the full amp_gain bench at three corners) took 22 min 14 s
  and 6,052 CPU-s (user 6,010 s, system 42 s), 17.8 R: response 229 to 254 s a run (4,348 s for 18), the C6 fault
  241 s, THD 488 s, slow_ramp 397 s, untrimmed 281 s, amp_gain 63 to 72 s a run (199 s for 3), both configurations
  SIGNOFF OPEN with the figures of the run of eab6e4c (README, Results). The row then took the gains alone.
- The clean-clone CI run of commit 418e2d7 (trim_monotonic on the gains alone), the next day (2026-12-26), took
  23 min 47 s and 6,559 CPU-s, every run 5 % to 15 % longer than in the run of 1ba06d1 with the same figures (response
  240 to 294 s, amp_gain 30 to 36 s); R, measured alone after it, was 391.3 s against 339.8 s the day before, so the
  run is 16.8 R (README, Run times).
- The clean-clone CI run of commit e12cb5e (documents and signoff/pending changed since 418e2d7), the same day, took
  23 min 8 s and 6,554 CPU-s (user 6,510 s, system 44 s), 16.7 R, both configurations SIGNOFF OPEN, exit status 0.
- The clean-clone CI run of commit 689041d (release 3, part 1: the model bench at three corners, the model alone at
  three corners for model_cutoff and again on the planted ladder fault), the same day, took 22 min 40 s and 6,696
  CPU-s (user 6,647 s, system 49 s), 17.1 R, both configurations SIGNOFF OPEN, exit status 0: response 240 to 269 s a
  run (4,631 s for 18), the C6 fault 250 s, THD 505 s, slow_ramp 411 s, untrimmed 312 s, the model's nine runs 395 s
  (108 to 118 s with the transistor run, 9 to 11 s without), amp_gain and amp_cm 106 s. The model added 1.0 R, less
  than the 1.3 to 2.2 R estimated, since its row and its fault run the model without the transistors.
- The clean-clone CI run of commit 8c5125e (release 3, parts 1 and 2: with the flow and the logic bench around the
  model), the same day, took 22 min 4 s and 6,540 CPU-s (user 6,484 s, system 56 s), 16.7 R, exit status 0:
  response 228 to 261 s a run (4,400 s for 18), the C6 fault 249 s, THD 509 s, slow_ramp 424 s, untrimmed 307 s,
  the model's nine runs 403 s, the flow 124 s, amp_gain and amp_cm 92 s. The flow and the logic bench added about
  0.3 R; the response runs took 5 % less than in the run of 689041d with the same decks, the machine's own spread.
- The clean-clone CI run of commit 0f7a42a (the whole of release 3, the C6 fault on the model), the same day, took
  18 min 39 s and 6,520 CPU-s (user 6,462 s, system 58 s), exit status 0. R, measured alone right after it, was
  357.6 s (user 355.7 s, system 1.9 s), against 391.3 s that morning: 18.2 R by the later unit, 16.7 R by the
  earlier. The C6 fault's 250 s response run became 26 s of model runs, but every other run took 2 % to 12 % more
  CPU than in the run of 8c5125e with the same decks (response 4,479 s against 4,400 s, untrimmed 345 s against
  307 s), with more runs side by side (582 % of a core on average against 494 %): the count in R moves by about a
  tenth between runs of one tree on one day.
- The clean-clone CI run of commit 477a0c2 (documents and signoff/pending changed since 0f7a42a), the same
  afternoon, took 19 min 19 s and 6,784 CPU-s (user 6,722 s, system 62 s), exit status 0, with the figures of
  0f7a42a's to the last digit; R alone right after it was 375.2 s (user 373.1 s, system 2.0 s): 18.1 R. Its runs took
  4 % more CPU than those of 0f7a42a (response 4,650 s against 4,479 s) and R 5 % more: the machine, not the tree.
  So release 3 whole costs about 18 R counted against R measured alone beside the run, and about 16.7 R against the
  morning's R, whose CI run ran at 494 % of a core against 585 % here.
- The clean-clone CI run of commit 3325816 (the model's two node-meeting blocks made one task; figures unchanged),
  the same afternoon, took 19 min 30 s and 6,630 CPU-s (user 6,569 s, system 61 s), exit status 0, with every figure
  of 477a0c2's; no R was measured beside it (by 477a0c2's 375.2 s, 17.7 R).
- The clean-clone CI run of commit 32fe2b8 (the amplifier's fingers joined by m, C4 re-centred: review case R28),
  the same day, took 27 min 38 s and 9,681 CPU-s (user 9,594 s, system 88 s), exit status 0: response 345 to 439 s a
  run (6,888 s for 18), THD 754 s, slow_ramp 596 s, untrimmed 435 s, the model's runs 645 s. R, measured alone right
  after it, was 493.2 s (user 490.2 s, system 3.0 s), and 608.5 s measured alone once more after that: 19.6 R, or
  15.9 R by the second. Every run took 25 % to 40 % more CPU than in the run of 477a0c2 with the same decks; the tt
  response run on the joined and on the NG-merged netlist, side by side on copies of the tree of 32fe2b8, took 328.6
  and 336.3 CPU-s (1.0000 and 1.0187 MHz), so the join costs nothing and the rest is the machine.
- Where the rest would have to come from: the 18 response runs are 13.1 R of the 17.5 in that run (12.8 of 17.1 in the next). In each, the search (0.7 to 3.75 us
  at xtrtol 1) takes a little over half the CPU (140 of 267 s at 5e-4). At 5e-4 a clock period has 119 time points
  in the search and 87 after DONE, of which about 100 and 69 lie within 2 ns of the four clock edges; the rest are
  the 1 ns maximum step between them. The search is the product's (122 cycles), every sample must calibrate, and the points sit at the edges
  where the switches and the latch move, so what is left is in the step control of the search, where reltol 1e-3
  and trtol 5 or 7 stopped runs.
- Where one run's CPU goes (ngspice's `rusage all` on the deck of the tt response run of commit ff985cc's CI run,
  alone, 2026-12-25): 240 s of analysis, of which 211 s load the devices, 15 s factor and 4 s solve the matrix (1,659
  equations). The load is 402 kit devices through OSDI (PSP 103 transistors and the rppd resistors: 91 in the latch,
  82 in the reference ladder with its 66 unit resistors, 65 in the amplifier with its bias, 50 in the clock
  generator, 28 in the switches, 86 in the standard cells: the logic's input and output buffers and one inverter), about 1.4 ms an iteration, with 155,579
  iterations over 40,367 time points (35,318 accepted). Looser convergence tolerances do not reach it: on copies of
  that deck side by side, abstol 1e-10, 1e-9 and 1e-8 A took 150,980, 149,201 and 149,063 iterations (3 % to 4 %
  fewer) and 237 to 239 s of analysis, vntol 1e-5 V 153,459 and 247 s, and bypass=1 gave the same iterations, all
  with the same time points. About 3.9 iterations a time point is what the
  Newton steps take at the clock edges, so the cost is the number of time points times the devices; neither can fall
  without a change to the clock edges of the port table (0.1 ns, Architecture, Ports) or to a block.

Not done, with the reason:
- The supply tone in the wait after DONE, ending before the pulse. On the record of the tt run (reltol 1e-4) the
  output still holds the calibration's +-Vcal after DONE: -168.6 mV at the first sample, 4.2 mV at DONE + 0.6 us,
  0.15 mV at DONE + 1.1 us, decaying through the filter's two poles. The tone's share of the output is 12.6 uV at
  58 dB (0.3 uV at the 90 dB that review case R23 asks for), so a window from DONE + 0.5 us would read the decay, not
  the tone, unless the decay were fitted with the tone in one model. With the tone from DONE and the 30 baseline
  samples after it, the pulse would come 2.25 us after DONE in place of 1.25 us and the run would end 0.55 us sooner:
  about 5 % of a run, for a new fit that its tests would have to hold at 0.3 uV. Left for release 2, part 4, where the
  rejection figure is reworked.
- The planted C6 fault on a shorter bench, until release 3. The C6 slip lives in spice/sieve_net.spice, which only
  the whole-filter benches included; of those, the response bench at tt carries function_tt, a bound row at one
  corner. untrimmed's row (cutoff_untrimmed) has no limit, and slow_supply runs at two corners, so a fault on it
  would rerun two runs. The fault stayed on function_tt: one response run at tt, about two thirds of R. Since
  release 3 the bench model's network block run includes the same file, and the model with its transistor run
  skipped reads 0.4508 to 0.4516 MHz with the fault at the three corners (the transistors read 0.4545 MHz at tt), so
  the fault is aimed at row model_cutoff: three runs of about 10 s (commit 596747f). The layout fault of
  signoff/amp.toml reruns LVS only (11 s).

Earlier clean-clone runs, moved here from the README (review case R22), in CPU-seconds of their own day and machine:

Clean-clone runs of `.ci/run` with an empty HOME, on this machine's 8 cores, nothing of the project running beside
them except where said (from `time`):

| Run | Wall time | CPU (user plus system) | user, system |
|---|---|---|---|
| commit 06ad9ee | 1490 s (24 min 50 s) | 9,967 s | 9,918 s, 48 s |
| commit d36b034 (documents, signoff/pending and the amp-mismatch target changed) | 1816 s (30 min 16 s) | 12,680 s | 12,618 s, 62 s |
| commit e6e2627 (documents and signoff/pending changed) | 1416 s (23 min 36 s) | 9,626 s | 9,579 s, 48 s |
| commit 120ef50 (trtol 3 after DONE, the offset-storage latch) | 1257 s (20 min 57 s) | 8,246 s | 8,208 s, 38 s |
| commit b510a7f (documents, signoff/pending and the amp-mismatch target changed) | 1166 s (19 min 26 s) | 7,606 s | 7,572 s, 34 s |
| commit 1b3633e (the drawn amplifier, extracted and merged, in every filter run; both configurations; the planted faults) | 1977 s (32 min 57 s) | 9,928 s | 9,875 s, 54 s |
| commit de9c78f (the SHIFT and TAIL lines of equal length) | 2354 s (39 min 14 s) | 12,104 s | 12,034 s, 70 s |
| commit 6f38213 (the dummies on one net left out of the merged netlist) | 1886 s (31 min 26 s) | 10,172 s | 10,115 s, 57 s |
| commit 7034950 (documents; amp_cm's trim bits through 1 kOhm) | 2392 s (39 min 52 s) | 12,373 s | 12,306 s, 67 s |
| commit 80af9fa (documents, signoff/pending, a comment in the layout script) | 1889 s (31 min 29 s) | 9,777 s | 9,724 s, 53 s |

`signoff run` (signoff/sieve.toml) took 1466 s, 1791 s, 1397 s, 1239 s and 1149 s of the first five. During the first 6 minutes of the first run, one
latch_decide run of 309 CPU-seconds (not counted above) ran beside it. The first three runs had the same circuits and
decks, with the whole-filter runs at xtrtol 1 throughout; every whole-filter run took 20 % to 30 % longer in the
second (from its deck's to its log's time stamp), with the same trim codes and figures: the same work, done more
slowly by the machine. In the fourth, the response, untrimmed and slow-supply decks go on at xtrtol 3 once DONE is
high (Simulation time, above); its 18 response runs took 341 to 389 s each, against 398 to 455 s in the
third run. The fifth run gave the same figures as the fourth. Review case R20 asks for at most 12,000 CPU-seconds: the fourth run took 8,246, and the same slowing as
in the second run (30 %) would bring it to about 10,700. On a 2-core machine 8,246 CPU-seconds are about 69 min of wall
time, inside the 120 min that CI is given. The 18 response runs, the three untrimmed runs, the two slow-supply runs
and the THD run went eight side by side. "Simulation time", above, says what was shortened and what each
step saved; no corner, sample or row was dropped.

From commit 1b3633e on, CI also draws, checks and extracts the amplifier (`signoff run signoff/amp.toml`, under a
minute) and reruns function_tt once on the planted C6 fault (about 480 to 500 s), and every filter run simulates the
extracted amplifier: its response runs took 394 to 436 s in the run of 1b3633e. The run of de9c78f, with the same
circuits less 1 fF of line capacitance, went over the 12,000 CPU-seconds of review case R20: every run in it took 20 %
to 30 % longer (response 434 to 587 s, untrimmed 205 to 214 s against 157 to 162 s, THD 797 s against 600 s) with the
same figures, as in the slow run of d36b034. The run of 6f38213 took 10,172 CPU-seconds (response 394 to 517 s).
The run of 7034950, with the same circuits and figures, took 12,373 (response 453 to 601 s): slowed as de9c78f was,
and over the limit. The run of 80af9fa, the last, took 9,777. Two of the last four runs are over 12,000 CPU-seconds,
so the budget is kept only when the machine is not slowed, and stands in signoff/pending (ci_cpu). On a 2-core machine 12,373 CPU-seconds are about 103 min of wall time, inside
the 120 min that CI is given but without the margin that the limit keeps. "Extracted amplifier in the filter's runs",
above, says what was tried.
