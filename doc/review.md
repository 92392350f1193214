# Design review: findings and what closes them

The plan was reviewed before any circuit was drawn (ten findings, R1 to R10), and a second reading of the plan and
the specification found three more cases (R11 to R13). Each row names the test or run that shows the finding closed,
and its state now. "Open" means the run exists but the figure is not yet met or not yet measured at every corner.

| # | Failing case | Fix | Test or run | State |
|---|---|---|---|---|
| R1 | A four-input latch trims G to the pair ratio times k; pair mismatch and a CM difference move fc by several % | Charge-domain subtraction: sampling MIMs on +-k*Vcal in P2, moved to OUT+- in P1, then a preamplifier and a two-input StrongARM | `make latch` (latch_decide: +-1 mV decided right at both signs, OUT CM 0 and +-50 mV from the reference's; residue -0.017 %, -0.036 %, +0.008 % at tt, ss_cold, ff_hot); five mismatch seeds at tt run with a scratch script gave offsets of -4.7 to +1.8 mV and a residue of -0.008 to -0.010 %; the response bench calibrates through it | Closed for the block at three corners; the added preamplifier is not yet reviewed (signoff/pending, latch_review) |
| R2 | The ideal capacitors centre the pole, not the -3 dB point, and absorb no parasitics | C1 to C6 centred on the -3 dB point relative to 50 kHz; parasitics absorbed; one fc definition in bench and model | response at tt: fc within 0.5 % of 1.000 MHz | Closed: 0.9973 MHz after calibration at tt (clean-clone CI run of commit 58e86fb) |
| R3 | No current-source headroom at ss_cold with an input CM of 0.60 V | Input CM 0.75 V, chosen by the headroom bench; output CM free of the input's | `make amp-headroom` at ss_cold: 0.105 V least margin at CM 0.75 V, codes 0 and 63, inputs at CM +-0.1 V and +-Vcal | Closed; the window is +-5 mV wide around 0.75 V |
| R4 | Bias not settled when the search starts; a DC start hides it | Bias with no RC on its lines, steered trim, 8-cycle wait per bit; benches ramp VDD | startup bench (settle_us and settle_0p1_us at -40 C and 85 C); response ramps VDD from 0 | Closed: 0.1 % within 0.18 us at every corner and both temperatures |
| R5 | Trim range too small for the spread plus offset; a pass on a rail spoils the average | Range target k(1 +- 16 %); SAT flags a pass on a rail; floor bias compensated | `make amp-gain` at three corners; the logic testbench sets SAT beyond the range | Partly open: the range is -9 % to +14 % of k (design notes); SAT and the floor compensation pass in the logic testbench |
| R6 | A 24 ns period labelled 40 MHz | Period 25.0 ns; the measurement takes fs from the PHI1 falls and fails beyond 0.1 % | tests/test_measure.py: a record at 41.7 MHz is refused | Closed |
| R7 | The untrimmed bench could not run: reset holds the search | TRIM_OVR and TRIM_IN[5:0] skip the search | untrimmed bench at three corners | Closed: -0.31 %, +1.20 % and -2.17 % at tt, ss_cold and ff_hot (clean-clone CI run of commit 58e86fb) |
| R8 | C4 and C5 both to the output gives 3 MHz and 17 dB | Every terminal listed | spice/sieve_net.spice read against the architecture's list: C1 to C4 to VSS, C6 n2 to OUT, C5 n4 to OUT | Closed |
| R9 | Forty whole-filter transients overrun the CI aim | One transient per sample: pulse response, then the supply tone; short decks and step control (doc/design-notes.md, Simulation time) | CI log: per-run and total time in the README | Open: the clean-clone CI run of commit 58e86fb took 38 min 26 s and that of commit 38e7b41 29 min 38 s, with every locked sample and corner (README, Run times), about the 30 min aim |
| R10 | Chord gain, logic current, supply rejection as a statistic, drift with supply | k from the ladder, chord ratio 0.12 % at tt (amp_gain); idd_ma leaves out the logic and says so; rejection over mismatch samples | amp_gain, response | Open for the datasheet (release 3) |
| R11 | RSTN may rise at 90 % of a slow ramp, so the trim is found at 1.03 V and kept at 1.14 V | RSTN may rise only 0.5 us after VDD is within 1 % of its final value and inside 1.14 to 1.26 V (port table) | row slow_supply of signoff/sieve.toml: the slow_ramp bench runs the search with VDD held 1 % below its final value, then filters at the final value (tt and ff_hot; at ss_cold the 1.14 V floor leaves VDD at its final value) | Closed: 0.9973 MHz (tt, code 32) and 0.9878 MHz (ff_hot, code 35) in the clean-clone CI run of commit 58e86fb |
| R12 | No configuration checks a drawn amplifier; the stopband row could pass on its schematic | A configuration of kind analog for the amplifier with its trim DAC (DRC, LVS, its own row), and the response bench behind the stopband row on the extracted amplifier at every corner | signoff/pending, key amp_layout, holds the rule until the layout exists | Not built yet (release 2) |
| R13 | Lowering TRIM_OVR after an override start leaves an untrimmed filter with DONE high | When TRIM_OVR falls, DONE clears and a full search starts; an override raised in a search aborts it | row logic_rtl of signoff/sieve.toml (logic.rtl_failures = 0): the RTL testbench releases the override after an override start and raises and lowers it during a search | Closed in the RTL testbench; the self-checking bench around the model (release 3) is to repeat it |
