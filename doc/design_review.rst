Design review: findings and what closes them
============================================

The plan was reviewed before any circuit was drawn (ten findings, R1 to R10); a reading of the plan and the
specification between the rounds found three more (R11 to R13), a second round read the first release as
built (R14 to R20), and a third round read release 2 as built, with the drawn amplifier (R21 to R27); R28 is a finding filed on release 3. The findings and fixes are those of the project's design review (first, second and third round);
each row here names the test or run that shows the finding closed, and its state. "Open" means that the run exists
but the figure is not yet met, or not yet measured at every corner. Severity: *high* would make the filter miss a
row of the specification, or a row pass on what was not the circuit; *medium* would leave a case untested or a
figure unsupported; *low* is a figure or wording to correct.

Runs named "CI run of commit X" are clean-clone runs of ``.ci/run`` (README, Run times); "signoff sim" runs are one
bench at one corner on the tree of the commit that made the change.

.. list-table::
   :header-rows: 1
   :widths: 4 6 24 24 26 16

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - R1
     - high
     - A four-input latch trims G to the pair ratio times k; pair mismatch and a CM difference move fc by several %
     - Charge-domain subtraction: sampling MIMs on +-k*Vcal in P2, moved to OUT+- in P1, then a preamplifier and a
       two-input StrongARM
     - ``make latch`` (latch_decide) at tt, ss_cold and ff_hot at the filter's levels: +-1 mV decided right at OUT
       CM 0.80 V and 50 mV either side, and at the gains of codes 0 and 63; residue in doc/design-notes.md, Latch;
       the response bench calibrates through it at every corner
     - Closed at three corners (R15 reruns)
   * - R2
     - high
     - The ideal capacitors centre the pole, not the -3 dB point, and absorb no parasitics
     - C1 to C6 centred on the -3 dB point relative to 50 kHz; parasitics absorbed; one fc definition in bench and
       model
     - response at tt: fc within 0.5 % of 1.000 MHz; the bench model measures the model's cutoff with the response
       bench's own code (measure/response.py)
     - Closed: 0.9968 MHz after calibration at tt (clean-clone CI run of commit 06ad9ee); the R14 resizing moved it by less than 0.1 %, so the network was not recentred; C4 recentred it to 0.99998 MHz after the four-finger shifters (commit eab6e4c). The model reads 0.99648 MHz at tt, 0.34 % below the transistors at the same code (signoff sim, commit 2624178)
   * - R3
     - high
     - No current-source headroom at ss_cold with an input CM of 0.60 V
     - Input CM 0.75 V, chosen by the headroom bench; output CM free of the input's
     - ``make amp-headroom`` at ss_cold (see R14 for the window)
     - Closed; widened by R14
   * - R4
     - medium
     - Bias not settled when the search starts; a DC start hides it
     - Bias with no RC on its lines, steered trim, 8-cycle wait per bit; benches ramp VDD
     - startup bench (row startup: settle_us at -40 C and 85 C, with settle_0p1_us printed beside it); the response
       bench ramps VDD from 0
     - Closed: bias within 2 % in 0.141 us and within 0.1 % in 0.264 us at worst over the three corners at -40 C and 85 C (clean-clone CI run of commit 06ad9ee)
   * - R5
     - high
     - Trim range too small for the spread plus offset; a pass on a rail spoils the average
     - Range target as R19 sets it; SAT flags a pass on a rail; floor bias compensated
     - ``make amp-mismatch`` (R19); the RTL testbench sets SAT beyond the range
     - See R19; SAT and the floor compensation pass in the RTL testbench (row logic_rtl)
   * - R6
     - high
     - A 24 ns period labelled 40 MHz
     - Period 25.0 ns; the measurement takes fs from the PHI1 falls and fails beyond 0.1 %
     - tests/test_measure.py: a record at 41.7 MHz is refused
     - Closed
   * - R7
     - medium
     - The untrimmed bench could not run: reset holds the search
     - TRIM_OVR and TRIM_IN[5:0] skip the search
     - untrimmed bench at three corners (row cutoff_untrimmed)
     - Closed: -0.32 %, +1.37 % and -2.29 % at tt, ss_cold and ff_hot (clean-clone CI run of commit 06ad9ee)
   * - R8
     - high
     - C4 and C5 both to the output gives 3 MHz and 17 dB
     - Every terminal listed
     - spice/sieve_net.spice read against the architecture's list: C1 to C4 to VSS, C6 n2 to OUT, C5 n4 to OUT
     - Closed
   * - R9
     - medium
     - Forty whole-filter transients overrun the CI aim
     - One transient per sample: pulse response, then the supply tone; short decks and step control
       (doc/design-notes.md, Simulation time)
     - ``.ci/run`` under ``time`` on a clean clone (README, Run times)
     - See R20
   * - R10
     - low
     - Chord gain, logic current, supply rejection as a statistic, drift with supply
     - k from the ladder, chord ratio printed by amp_gain; idd_ma leaves out the logic and says so; rejection over
       mismatch samples
     - amp_gain, response; ``make model-drift`` (the cutoff held at its calibrated code over 1.14 to 1.26 V and -40
       to 85 C, on the model)
     - Closed: doc/datasheet.md states the drift after a calibration (up to 1.63 % from tt, 2.73 % from ss_cold,
       2.74 % from ff_hot; model records on the tree of commit 4dab038), that idd_ma leaves out the logic, and the
       rejection over the mismatch samples (61.2 to 84.1 dB). Re-calibration on request is RSTN low then high; no
       separate request port was built
   * - R11
     - medium
     - RSTN may rise at 90 % of a slow ramp, so the trim is found at 1.03 V and kept at 1.14 V
     - RSTN may rise only 0.5 us after VDD is within 1 % of its final value and inside 1.14 to 1.26 V (port table)
     - row slow_supply: the slow_ramp bench searches with VDD 1 % below its final value, then filters at the final
       value (tt and ff_hot; at ss_cold the 1.14 V floor leaves VDD at its final value)
     - Closed: 0.9939 MHz (tt, code 31) and 0.9889 MHz (ff_hot, code 36) in the clean-clone CI run of commit 06ad9ee
   * - R12
     - high
     - No configuration checks a drawn amplifier; the stopband row could pass on its schematic
     - A configuration of kind analog for the amplifier with its trim DAC (DRC, LVS, its own row), and the response
       bench behind the stopband row on the extracted amplifier at every corner
     - signoff/amp.toml (DRC, LVS, extraction, the row gain_cm_window, the planted fault switch_off_tail);
       signoff/sieve.toml gives sieve_amp_trim its layout and its extracted netlist, so the response bench behind
       the stopband row runs on the extracted amplifier at every corner and mismatch sample
     - Closed: in the CI run of commit 1b3633e the kit's DRC finds no error, LVS matches, and the stopband row is
       met on the extracted amplifier, 28.937 to 28.988 dB at 6 MHz over the three corners and their fifteen
       mismatch samples (at least 26). The block's own row misses at ss_cold (1.266 %) and is in signoff/pending
   * - R13
     - medium
     - Lowering TRIM_OVR after an override start leaves an untrimmed filter with DONE high
     - When TRIM_OVR falls, DONE clears and a full search starts; an override raised in a search aborts it
     - rows logic_rtl and logic_bench (logic.rtl_failures = 0, logic.failures = 0): the testbench releases the
       override after an override start and raises and lowers it during a search, around the RTL alone and around
       the real-number model (tests/rtl/sieve_cal_tb.sv built WITH_MODEL)
     - Closed in both benches (signoff sim of bench logic, commit 34ff6c8)
   * - R14
     - high
     - The input CM window is +-5 mV: at ss_cold the tails and trim units keep their 0.1 V margin only from 0.745 to
       0.755 V, found at res wcs only; the port table gives no tolerance
     - The amplifier's and the trim's current sources resized (M4 8 x 20/0.5 um, M3 25 x 3.2/3 um, MB 15 x 3.2/3
       um, trim unit 3.2/3 um): every current source 0.05 V in saturation at 0.72 and 0.78 V and 0.1 V at 0.75 V,
       for INP/INN and the reference's CM alike; the port table states 0.75 +- 0.03 V
     - ``make amp-headroom`` (amp_headroom at ss_cold and at the crossing ss_cold_pbcs: margin_center,
       margin_ends, failures); every locked row at three corners with five samples (the clean-clone CI run of commit 06ad9ee)
     - Closed at ss_cold (0.113 V at the centre, 0.087 V at the ends) and ss_cold_pbcs (0.103, 0.078) in ``make crossings`` on commit 06ad9ee; the crossing ff_hot_low keeps 0.075 V at the centre for M4 and is listed in signoff/pending (crossing_ff_hot_low)
   * - R15
     - medium
     - clk_phases, latch_decide and ref_ladder carried their own ``.temp 27``, so their ss_cold and ff_hot figures
       were at 27 C; the latch bench ran at CM 0.70 V. Found here as well: every bench set its own ``.param vdd=1.2``
       after the corner's header, so the ss_cold and ff_hot runs, the filter's among them, were at 1.2 V
     - The decks take temperature, supply and models from the corner alone; the latch runs at the filter's levels
       (reference CM 0.75 V, OUT CM 0.80 V and +-50 mV, codes 0 and 63)
     - ``make latch``, ``make clk``, ``make ref`` at tt, ss_cold and ff_hot (doc/design-notes.md, Latch, with the
       runs named); the crossing runs (doc/design-notes.md, Crossings)
     - Closed: the three benches at tt, ss_cold and ff_hot on commit 06ad9ee gave the figures of doc/design-notes.md, Latch; at 1.14 V and 1.26 V they read as the table did. The supply override is gone from every deck
   * - R16
     - medium
     - The leaf schematics have no wires: typed out of SPICE and Python by a general converter, with a banner
       "edit those, not this file"; the README called three hand-drawn
     - The converters and their inputs removed (xschem/source/, xschem/amp_schematics.py, amp_sizes.json) with the
       banners; the .sch files are the source, edited as xschem files; the README calls hand-written only
       sieve_tg. The amplifier with its trim is redrawn with wires as the LVS reference in release 2, part 2
     - reading the tree: no converter, no banner (the commit that removed them)
     - Closed for the sources; the wired amplifier schematic is release 2, part 2
   * - R17
     - low
     - Figures from scratch scripts or unnamed runs: the latch's five mismatch seeds, the network centring with
       ideal clocks, R4's 0.18 us, the amplifier's gain, HD3 and currents in the README
     - Each figure names its run (bench, corner, commit) or is dropped; the latch's mismatch became ``make
       amp-mismatch``
     - reading the README and the design notes
     - Closed for the README and doc/design-notes.md: the amplifier's figures come from ``make amp-gain`` at tt on commit 06ad9ee, the latch's mismatch from ``make amp-mismatch``, the centring's scratch figures are dropped; R4's 0.1 % settling time now names its run (row R4), and doc/review.md gave way to this table
   * - R18
     - low
     - Review of the latch change (preamplifier, isolation switches, local timing): found sound; the temperature
       ends waited for R15
     - None beyond R15
     - latch_decide at the three corners after R15 (doc/design-notes.md, Latch)
     - Closed with R15
   * - R19
     - high
     - The trim range is -9 % to +14 % of k against the plan's +-16 %, with no stated need
     - The range must cover the corner spread plus 4 sigma of the gain's and the latch's mismatch, with 2 % to
       spare at each end
     - ``make amp-mismatch``: amp_gain with 30 samples and latch_decide with 10 at ss_cold and ff_hot, judged by
       measure/trim_range.py (doc/design-notes.md, Trim range)
     - Closed at ss_cold and ff_hot: with the preamplifier's offset stored on the sampling capacitors and the
       StrongARM's pairs at four times the area, ``make amp-mismatch`` on commit c0dfa0b reads a latch offset sigma of
       1.49 mV (ss_cold) and 2.55 mV (ff_hot) and leaves +1.98 % at code 0 (ss_cold) and +1.25 % at code 63 (ff_hot)
       beyond the 2 % to spare (on commit 06ad9ee: -4.0 % and -3.1 %); at the three crossings with mismatch at least
       +0.20 % (code 63, ff_hot_pwcs). Open beside it in signoff/pending: the largest step above 0.55 % in 8 of the
       60 gain samples (trim_lsb) (doc/design-notes.md, Trim range and Crossings)
   * - R20
     - high
     - A clean-clone CI run took 12,400 CPU-s on 8 cores (19,000 with two benches beside it): a 2-core machine
       would end at its 120 min limit
     - Shorter whole-filter runs (xtrtol 1 in the search and 3 after DONE, a 1 ns maximum step, the pulse 50
       periods after DONE with the calibration's decay fitted and removed); the README records the CPU total with
       the wall time
     - ``.ci/run`` under ``time`` on a clean clone (README, Run times)
     - Open again (release 2, part 2; signoff/pending, ci_cpu). Closed in release 2, part 1: with the whole-filter
       decks at xtrtol 3 once DONE is high, the CI run of commit 120ef50 took 8,246
       CPU-seconds (20 min 57 s on 8 cores), against 9,626 to 12,680 for three runs of the decks at xtrtol 1
       throughout; the 30 % slowing seen once would bring it to about 10,700 (doc/design-notes.md, Simulation time;
       README, Run times). With the drawn amplifier extracted in every filter run, the two configurations and the
       planted faults (release 2, part 2), the CI run of commit 6f38213 took 10,172 CPU-seconds; the run of
       de9c78f, on a machine 20 % to 30 % slower, took 12,104, and the run of 7034950, slowed the same way, 12,373:
       over the limit
   * - R21
     - medium
     - The port table lets the signal's CM and the reference's CM sit 60 mV apart; the search sets G at the
       reference's CM, and no whole-filter bench set them apart; amp_cm took each end of the window against its
       centre, half the span
     - The whole-filter benches take the signal's CM (vcm) and the reference's (vcm_ref) as two parameters;
       ``make cm-apart`` runs the calibrated filter with them at opposite ends of the window, both ways, at ss_cold
       and ff_hot; amp_cm's row takes the gain's change end to end
     - ``make cm-apart`` (doc/design-notes.md, Signal and reference CM apart); ``signoff sim signoff/amp.toml
       amp_cm``
     - Closed for the benches and the table: ``make cm-apart`` (reltol 4e-4, tree of commit ce53bca) read fc
       0.99388 and 1.0229 MHz at ss_cold (codes 27 and 32; matched 1.0071) and 0.98445 and 1.0019 MHz at ff_hot
       (codes 35 and 38; matched 0.99169), 0.24 % and 0.15 % per 10 mV of CM difference, stated in the README's port
       table and in doc/datasheet.md, Ports and operating conditions (doc/design-notes.md, Signal and reference CM
       apart). amp_cm end to end reads 2.51 % (ss_cold), 1.92 %
       (tt) and 1.53 % (ff_hot) against 1 %, in signoff/pending (amp:spec:gain_cm_window)
   * - R22
     - high
     - A clean-clone CI run on another machine of the same kind took 17,443 CPU-s, about 22 R: a 2-core machine
       would need about 145 min before release 3
     - Lower the cost of one whole-filter run without dropping a corner, sample or row; aim each fault at a short
       bench; count the budget in R (the CPU of the tt response run of commit da0ba17 on the same machine)
     - clean-clone ``.ci/run`` under ``time``, with R measured the same day (README, Run times)
     - Open (signoff/pending, ci_cpu): the whole-filter runs at reltol 4e-4 (the THD deck at 1e-4) read the codes
       of 1e-4 but one, one code off, and fc within 0.05 % at the same code; the clean-clone CI run of commit
       ff985cc took 5,951 CPU-s, 17.5 R (R = 339.8 s), against 13 R; commit da0ba17's, the same day, 23.2 R; with
       the drawn amplifier's second pass, commit 418e2d7's took 6,559 CPU-s, 16.8 R (R = 391.3 s the next day);
       with the model bench, its row and its fault on the model alone (release 3, part 1), commit 689041d's took
       6,696 CPU-s, 17.1 R, the same day; with the flow and the logic bench too (release 3 in CI whole), commit
       8c5125e's took 6,540 CPU-s, 16.7 R, against 16 R; with the C6 fault on the model, commit 0f7a42a's took
       6,520 CPU-s, 18.2 R by R = 357.6 s measured right after it (16.7 R by that morning's 391.3 s), and commit
       477a0c2's 6,784 CPU-s, 18.1 R by R = 375.2 s (doc/design-notes.md, CI cost in R; README, Run times)
   * - R23
     - high
     - The drawn halves are not routed as mirror images; supply rejection fell from 108 dB (schematic) to 58 dB
       (extraction) and follows the trim code
     - Each pair of the halves' lines side by side between VSS shields over the NMOS row and the followers, VDD to
       the shifters on Metal3; the array's buses with a VSS line between bits and equal lengths, its row tracks
       across the full width in mirrored order, stacked so that tracks meeting across a row's edge are mirror
       pairs, centred on the channels
     - response at three corners; amp_gain's supply figure at codes 27, 32 and 37 (doc/design-notes.md, Drawn
       amplifier, second pass)
     - Closed: ``signoff run signoff/sieve.toml`` on the tree of commit eab6e4c read 96.2, 99.1 and 95.0 dB in the
       nominal response runs at tt, ss_cold and ff_hot (58.2, 70.6 and 59.1 before); amp_gain's supply figure
       -104.5, -106.3 and -103.5 dB at codes 27, 32 and 37 (tt), within 2.8 dB
   * - R24
     - medium
     - amp_cm and amp_gain read v(outp) after ``ac`` without checking that it ran: a failed operating point leaves
       the last plot, and the row can read a 0 % change
     - Each analysis of amp_cm, amp_gain, ref_ladder, amp_headroom and latch_decide is checked for a new plot
       that holds data (and a transient for its end time); each bench prints failed_analyses (latch_decide
       failed_steps); amp_cm, ref_ladder and amp_headroom then print no figure, and amp_gain and latch_decide,
       which have no row, print theirs beside the count, which measure/trim_range.py reads and refuses
     - tests/cases/bench_op_fails.patch on a copy: amp_cm printed failed_analyses = 9 and no figure, and the row
       read "not measured" (doc/design-notes.md, Bench mechanics)
     - Closed: ref_ladder at tt printed failed_analyses = 0 and its figures (k 0.9697); a failed op makes an
       empty plot, found with a patched amp_headroom (failed_analyses = 24 and no margins once the plot's data is
       checked too)
   * - R25
     - low
     - The benches named the kit's standard cells by a machine path; the README and merge_parallel.py say the
       kit's mismatch scales with total area; the P half's bits spread wider; no row on the trim's steps
     - The standard cells from the kit under $PDK_ROOT, as signoff writes them into each run's cells.spice; the
       map from layout/trim_map.py, each bit's halves with the same centroid and second moments, printed by the
       layout script; row trim_monotonic (amp_gain's steps_not_rising at three corners, the largest step printed);
       the README and layout/merge_parallel.py say that dW and dL are drawn per instance
     - response and logic_cosim at tt with the include gone (doc/design-notes.md, Bench mechanics); ``make
       layout``; ``signoff run signoff/amp.toml``
     - Closed: every bit's halves agree in centroid and xx, yy and xy moments but bit 1's xy (+45 and -45 um2) and
       bit 0's centroid (one unit); trim_monotonic met at tt, ss_cold and ff_hot, largest steps 0.528, 0.512 and
       0.527 % of G (tree of commit eab6e4c)
   * - R26
     - high
     - The trim-range check leaves out the amplifier's own output offset, the largest term; no row sees SAT
     - amp_gain prints the amplifier's output offset at zero input and at +-Vcal; measure/trim_range.py takes the
       latter with the latch's; row search_in_range holds SAT at 0 in every response run; M6 as four fingers of
       the old device at its current density, which halves its offset at the same operating point
     - ``make amp-mismatch``; ``make amp-offset-check`` (tests/cases/amp_input_offset_10mv.patch);
       tests/test_trim_range.py
     - Open (signoff/pending, trim_range): the amplifier's offset sigma at +-Vcal fell from 4.1 to 2.4 mV
       (ss_cold) and 2.1 mV (ff_hot), and search_in_range is met in all 18 runs, but the margins stay short:
       -1.322 % (code 0, ss_cold) and -0.101 % (code 63, ff_hot), -1.500 % and -1.380 % at the crossings
       ss_cold_pbcs and ff_hot_pwcs; ``make amp-offset-check`` takes them to -5.235 % and -4.323 % and fails as
       it must (doc/design-notes.md, Drawn amplifier, second pass; Trim range)
   * - R27
     - medium
     - latch_decide's threshold search read its decision without checking that the transient reached 197 ns
     - failed_steps counts each transient that stopped early or made no plot; threshold_at_edge flags a threshold
       at the bracket's edge; measure/trim_range.py refuses a sample unless both and wrong_decisions are zero
     - tests/cases/latch_search_cut.patch on a copy: failed_steps = 20 at tt (0 on the tree);
       tests/test_trim_range.py refuses each flag
     - Closed
   * - R28
     - high
     - Filter runs simulated fingers merged with NG: 21 % less amplifier input capacitance, cutoff 1.8 % high
     - Fingers joined by m; C4 23.40 um
     - Row amp_netlist_cin (bench amp_netlist)
     - Closed: 0.00 % at three corners (tree of 23ed47c)
