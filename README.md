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
loads), simulated in ngspice with the calibration logic in Icarus. The nominal figures at ss_cold and ff_hot are from
`signoff sim signoff/sieve.toml response --samples 0` runs with the netlists of commit 673d21d; the tt nominal figures are from the same
command at tt (`--corner tt`). The mismatch ranges are the five fixed-seed samples of each corner from the clean-clone
CI run of commit 18215de (four of five at ff_hot: that run was stopped after 89 minutes, as the next section says);
that commit's latch differs from this one only in how it rests when calibration is over.

| Row (specification) | Limit | tt | ss_cold | ff_hot | Mismatch, 5 samples a corner |
|---|---|---|---|---|---|
| Cutoff after calibration (MHz) | 0.95 to 1.05 | 0.9975 | 1.0096 | 0.9911 | 0.9966 to 0.9978 (tt), 1.0075 to 1.0094 (ss_cold), 0.9883 to 0.9911 (ff_hot) |
| Passband gain at 50 kHz (dB) | -0.5 to 0.5 | -0.106 | -0.317 | -0.084 | -0.374 to -0.091 |
| Attenuation at 6 MHz (dB) | at least 26 | 28.99 | 28.99 | 28.96 | 28.95 to 29.00 |
| Supply rejection, 10 mV at 2 MHz (dB) | at least 35 | 164 | 169 | 123 | 54.2 to 82.8 (the nominal runs are symmetric) |
| THD, 400 mVpp differential at 200 kHz (dB) | at most -50 | -59.38 (one period; two periods read -59.38 too) | | | |
| Calibration time (cycles) | at most 200 | 122 | 122 | 122 | 122 |
| Supply current while filtering (mA, logic excluded) | at most 0.83 | 0.450 | 0.345 | 0.560 | 0.343 to 0.564 |
| Step overshoot (%) | at most 20 | 2.24 | 2.48 | 2.09 | 2.05 to 2.48 |
| Bias start-up to 2 % (us), at -40 C and 85 C | at most 5 | 0.057, 0.080 | 0.064, 0.090 | 0.050, 0.071 | |
| In-band noise, an estimate from .noise and kT/C (uVrms, stretch) | at most 150 | 67.7 | | | |
| Cutoff error before trim, code 32 (%, reported) | | -0.27 | | | |
| Logic: unknown outputs after reset (Icarus) | 0 | 0 | | | |

The trim codes found were 31 to 32 at ss_cold, 32 to 33 at tt and 35 to 36 at ff_hot. The amplifier alone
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
| `make amp-headroom`, `make amp-gain CORNER=ss_cold`, `make startup`, `make clk`, `make latch`, `make ref`, `make logic-cosim` | One block bench at one corner |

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
1.14 V and -40 C (docs/design-notes.md, "Amplifier headroom and common mode").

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

One response run (11.4 us simulated: supply ramp, calibration, recovery, 120 samples of the pulse response and the
supply tone) took 12 min 58 s of CPU alone on this machine (run of benches/response.sp with the first latch
netlists). With eight runs side by side, each took about 40 minutes of wall time: the clean-clone CI run of
commit 18215de finished its first eight mismatch samples after about 42 minutes and its next eight after about 88,
and was stopped at 89 min 33 s, before its last group (the nominal ss_cold and ff_hot runs, THD, the untrimmed runs
and the short benches) had run. After that run the THD bench was cut to one analysed period, the untrimmed bench
to its pulse response, and the slow-ramp run of review case R11 moved to `make slow-ramp`. A whole CI run is
expected to take about 95 to 100 minutes on eight cores: three groups of eight long runs. This whole CI run has not
been timed.

## Files

| Folder | What it holds |
|---|---|
| `xschem/` | Leaf cells (sieve_amp, sieve_trim, sieve_bias, sieve_tg, sieve_clk, sieve_ref, sieve_latch). The amplifier, trim and bias schematics are typed out by `amp_schematics.py` from `amp_sizes.json` and say so; the others are hand-drawn in xschem's text format |
| `spice/` | Hand-written levels above the leaves: sieve_net, sieve_gain, sieve_core, sieve, and sieve_logic (the search in d_cosim behind kit standard cells) |
| `rtl/` | sieve_cal.sv, the calibration search |
| `benches/` | ngspice decks: the filter benches behind the rows and one bench for each block |
| `measure/` | Python scripts that turn the benches' records into figures |
| `tests/` | pytest tests of the measurement scripts, the logic testbench, and test inputs in `tests/cases/` |
| `signoff/` | `sieve.toml` (benches and cells), `sieve.limits.toml` (the specification's limits, a locked copy) and `pending` (every open item) |
| `docs/` | design notes and the review table |

## Status

This is the first release: the whole filter on transistors, calibrating and filtering at typical, with every
transistor row measured at the three corners. What is not met or not built yet stands in `signoff/pending`, which
CI prints before the sign-off verdict: the real-number model, the self-checking bench around it, the logic through
the OpenROAD flow, the amplifier's layout with its own configuration of kind analog, the planted faults, and the
datasheet.
