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

## Amplifier linearity

**Symptom.** HD3 of -37 to -50 dB at full scale. **Cause.** The lightly degenerated pair compressed strongly on its
own. **Fix.** RDEG and the ratio of pair to follower current are set so that the pair's compression cancels the
follower's expansion: HD3 -65.3 dB at tt (amp_gain bench, 400 mVpp differential at 100 kHz).

**Symptom.** Headroom failed at code 63 with both inputs at CM - 0.1 V (0.09 V). **Cause.** Only differential
inputs had been swept. **Fix.** The pair is 52 um wide, for a lower VGS.

## Trim range

**Symptom.** Codes 0 and 63 reach -9 % to +14 % of k at ss_cold and ff_hot, short of the architecture's +-16 %.
**Cause.** The trim adds tail current, which also takes current from the follower, so G rises faster and faster
with the code. A range of +-18 % was reached, but the top steps were then 0.75 % of G, beyond the 0.55 % LSB limit.
**Fix.** None yet: the range is traded for the step size. The untrimmed gain spread over the three corners is
-1.3 % to +1.0 % at code 32 (amp_gain), so the range covers corners and a mismatch offset of several percent.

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

## Transmission gates

**Symptom.** A 2/4 um gate had 16 kOhm at 0.55 V and 7 kOhm at 0.65 V at ss_cold (1.14 V, -40 C), against 2.1 kOhm
at tt. **Cause.** Mid-rail, both devices are near threshold at low supply and cold. **Fix.** 6/12 um: each switch
moves charge between about 0.25 and 0.34 pF in series, so 2.4 kOhm at 0.65 V gives 0.8 ns.

## Capacitor centring

**Symptom.** With the capacitors of the ideal design, less estimated parasitics, the network read 1.093 MHz with an
ideal gain stage, and 1.043 MHz with the amplifier at code 32 (tt). **Cause.** C4 had given up 136 fF for an
amplifier input that an ideal stage lacks, and the switch junctions and plate parasitics add to C1 and C3 unevenly.
**Fix.** C1 and C3 were scaled from 0.332 to 0.311 pF in two steps, to 1.0008 MHz at tt with the amplifier at code
32 (network bench in a scratch folder: the switches, capacitors and amplifier, with ideal clock sources), and to
0.308 pF after the first whole-filter run read 1.0058 MHz after calibration. The final netlists read 0.9975 MHz
after calibration at tt (signoff sim of the response bench). C5 grew by
22 fF for the amplifier's gate-drain overlap to the opposite output.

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
reference CMs of 0.72 to 0.78 V. Runs of `signoff sim` at each corner:

| Block bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| latch_decide: residue (%) | -0.0091 | -0.0298 | -0.0012 |
| latch_decide: decision after PHI1 falls, worst (ns) | 0.66 | 0.95 | 0.50 |
| latch_decide: wrong decisions of 25 | 0 | 0 | 0 |
| latch_decide: current in calibration, with CAL low (uA) | 34.4, 2.2 | 28.5, 1.9 | 41.6, 2.8 |
| clk_phases: non-overlap at 10 % and 90 % (ns) | 0.76 | 0.71 | 0.82 |
| clk_phases: current (uA) | 49.1 | 46.3 | 52.2 |
| ref_ladder: k, worst tap (kOhm), swap errors | 0.9697, 0.67, 0 | 0.9697, 1.36, 0 | 0.9697, 0.57, 0 |

**Symptom.** NaN and "timestep too small" at ss_cold with CAL low. **Cause.** With calibration over, the top plates,
their bias and the preamplifier's source node floated. **Fix.** With CAL low the reset and reference switches stay on
and a PMOS parks the preamplifier's source high.

The reference swap first sat at the taps. Read against the latch's common-mode charge, unequal swap switches there
would give an error that flips with POL, so the swap moved ahead of the ladder, where its drop is ratiometric.

## Clock and reference

- An lv transmission gate at ss_cold (1.14 V, -40 C) has a dead zone near 0.6 V of about 70 kOhm um, both halves
  near threshold. The swap switches are 24/48 um, for at most 1.6 kOhm of tap resistance with the bench's 500 Ohm.
- A first operating point of the ladder with the slow models gave k = 0.970468, a solution that had not converged;
  reltol=1e-4 gives 0.969697.
- In ngspice's control language `>` redirects output, so `let a = b > x` wrote files. The benches use `gt` and `lt`.
