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
   ±k·Vcal ─► sieve_latch (sampling MIMs, StrongARM, SR hold) ◄─────────────────────────┘
 RSTN, TRIM_OVR, TRIM_IN[5:0] ─► sieve_cal (SystemVerilog) ◄─ CMP
                                   └─► TRIM[5:0], CAL, POL, STROBE_EN ─► DONE, SAT, TRIM[5:0]
```

## Results

Every figure below is from the schematic (leaf cells netlisted from xschem, kit devices, estimated wire and plate
loads), simulated in ngspice with the calibration logic in Icarus. All are from one run of `.ci/run` on a clean
clone of commit 58e86fb with an empty HOME (its spec/table.md and spec/values.csv, and each run's post.log), except
the noise estimate, which the same bench gave unchanged (67.743 uV) after its operating point was given a DC path at
node 2 (`signoff sim signoff/sieve.toml noise --corner tt`).

| Row (specification) | Limit | tt | ss_cold | ff_hot | Mismatch, 5 samples a corner |
|---|---|---|---|---|---|
| Cutoff after calibration (MHz) | 0.95 to 1.05 | 0.9973 | 1.0094 | 0.9910 | 0.9942 to 0.9976 (tt), 1.0072 to 1.0092 (ss_cold), 0.9851 to 0.9890 (ff_hot) |
| Passband gain at 50 kHz (dB) | -0.5 to 0.5 | -0.103 | -0.315 | -0.082 | -0.371 to -0.107 |
| Attenuation at 6 MHz (dB) | at least 26 | 28.99 | 29.00 | 28.97 | 28.96 to 29.00 |
| Supply rejection, 10 mV at 2 MHz (dB) | at least 35 | 109 | 108 | 110 | 54.2 to 74.7 (tt), 54.4 to 82.5 (ss_cold), 53.9 to 68.2 (ff_hot); the nominal runs are symmetric |
| THD, 400 mVpp differential at 200 kHz (dB) | at most -50 | -59.26 | | | |
| Calibration time (cycles) | at most 200 | 122 | 122 | 122 | 122 |
| Supply current while filtering (mA, logic excluded) | at most 0.83 | 0.450 | 0.345 | 0.560 | 0.343 to 0.567 |
| Step overshoot (%) | at most 20 | 2.23 | 2.47 | 2.08 | 1.99 to 2.47 |
| Bias start-up to 2 % (us), at -40 C and 85 C | at most 5 | 0.057, 0.080 | 0.064, 0.090 | 0.050, 0.071 | |
| In-band noise, an estimate from .noise and kT/C (uVrms, stretch) | at most 150 | 67.7 | | | |
| Cutoff error before trim, code 32 (%, reported) | | -0.31 | +1.20 | -2.17 | |
| Cutoff after a search with VDD 1 % low (MHz, the project's row for review case R11) | 0.95 to 1.05 | 0.9973 | | 0.9878 | |
| Logic: unknown outputs after reset (Icarus) | 0 | 0 | | | |
| Logic: failed checks of the RTL testbench (the project's row) | 0 | 0 | | | |

The trim codes found were 31 to 33 at tt, 31 to 32 at ss_cold and 34 to 36 at ff_hot. The amplifier alone
(`make amp-gain`) gives G = 0.972 at code 32 at tt, 0.868 at code 0 and 1.103 at code 63; HD3 -65.3 dB at full scale;
output CM 0.80 V; 391 uA with its trim DAC and 34 uA of bias. The supply current row is measured with the logic
in Icarus, which draws nothing there.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice with XSPICE and d_cosim, xschem, Icarus Verilog, Yosys,
Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off tool. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Netlists the leaf cells, compiles the logic, and runs the whole filter at typical (the response bench), printing its figures |
| `make test` | What CI runs: the measurement and logic tests, then `signoff run signoff/sieve.toml` over every corner and mismatch sample, after printing `signoff/pending` |
| `make amp-headroom`, `make amp-gain CORNER=ss_cold`, `make startup`, `make clk`, `make latch`, `make ref`, `make logic-cosim`, `make slow-ramp` | One bench at one corner |

## Ports

| Port | Direction | Function and level |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V; VSS is the substrate |
| INP, INN | in | CM 0.75 V, full scale 400 mVpp differential; driven from 1 kOhm with 0.2 pF |
| OUTP, OUTN | out | valid at the fall of PHI1; CM 0.80 V; load 0.5 pF each |
| PHI1, PHI2 | in | two non-overlapping phases: period 25.0 ns, each high 11.5 ns, gaps 1.0 ns at the 50 % points |
| VREFP, VREFN | in | calibration reference: the input CM +- 100 mV (200 mV differential), through 500 Ohm |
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
the latch's offset remains, and the two passes cancel it. The code used is the mean of the two, with the half-LSB
bias of each pass compensated. The search takes 122 cycles from the release of RSTN to DONE.

The whole filter's figures are taken after calibration. The supply current (idd_ma) is the mean current from VDD
while the pulse response settles; it leaves out the calibration logic, which runs in Icarus through ngspice's
d_cosim and draws no current there.

## Run times

The clean-clone run of `.ci/run` for commit 58e86fb took 2306 s (38 min 26 s) on this machine's eight cores, 2284 s
of it in `signoff run`; the one for commit 38e7b41 (the noise bench's DC path at node 2 and these docs) took 1778 s
(29 min 38 s) and gave the same figures. Its whole-filter runs went eight side by side: a response run (9.8 us simulated: supply
ramp, calibration, recovery, 80 samples of the pulse response, the supply tone) took 718 to 772 s of wall time each
(from its deck's to its record's time stamp), three waves of them in all, then the slow-supply, untrimmed, THD,
noise and start-up runs and the logic testbench. One response run at tt with four other runs beside it took 657 s.
The first release's runs took 13 min alone and about 40 min eight side by side; doc/design-notes.md, "Simulation
time", says what changed. The specification's five samples a corner take 15 of the 18 response runs; each further
sample a corner adds three runs, about 5 min on eight cores.

## Files

| Folder | What it holds |
|---|---|
| `xschem/` | Leaf cells (sieve_amp, sieve_trim, sieve_bias, sieve_tg, sieve_clk, sieve_ref, sieve_latch). The .sch files are the source and are edited as xschem files, each device's reason as text beside it. sieve_tg was written by hand in xschem's format; the other six were first typed out by converters that have since been removed (review case R16), and they place net labels on device pins rather than wires. The amplifier with its trim is to be redrawn with wires as the layout's LVS reference (release 2, part 2) |
| `spice/` | Hand-written levels above the leaves: sieve_net, sieve_gain, sieve_core, sieve, and sieve_logic (the search in d_cosim behind kit standard cells) |
| `rtl/` | sieve_cal.sv, the calibration search |
| `benches/` | ngspice decks: the filter benches behind the rows and one bench for each block |
| `measure/` | Python scripts that turn the benches' records into figures |
| `tests/` | pytest tests of the measurement scripts, the logic testbench, and test inputs in `tests/cases/` |
| `signoff/` | `sieve.toml` (benches and cells), `sieve.limits.toml` (the specification's limits, a locked copy) and `pending` (every open item) |
| `doc/` | design notes and the review table |

## Status

This is the first release: the whole filter on transistors, calibrating and filtering at typical, with every
transistor row measured at the three corners. What is not met or not built yet stands in `signoff/pending`, which
CI prints before the sign-off verdict: the real-number model, the self-checking bench around it, the logic through
the OpenROAD flow, the amplifier's layout with its own configuration of kind analog, the planted faults, and the
datasheet.
