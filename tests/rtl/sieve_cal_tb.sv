// Calibration search testbench
// Built two ways. As it stands, around the RTL alone, with a behavioural latch that compares a linear gain with its
// target (make rtl-test, logic.rtl_failures). With WITH_MODEL defined, around the real-number model
// (model/sieve_model.sv), which holds the RTL: the model's network, amplifier and latch decide, the target enters as
// the amplifier's chord gain over the codes and the offset as the latch's (make logic-test, logic.failures and
// logic.unknown_outputs). Either way it checks the search for targets across the trim range, offsets of both signs,
// targets beyond the range (SAT), reset during a search and the override cases of review case R13.
`timescale 1ns/1ps

module sieve_cal_tb;

  localparam real CLOCK_PERIOD = 25.0;
  localparam real PHASE_HIGH   = 11.5;
  localparam real LATCH_DELAY  = 2.0;
  localparam int  CYCLE_LIMIT  = 130;

  // Gain model: gain = GAIN_ZERO + GAIN_SLOPE * code, so one LSB of
  // comparator offset is GAIN_SLOPE * VCAL = 0.5 mV.
  localparam real GAIN_ZERO  = 0.84;
  localparam real GAIN_SLOPE = 0.005;
  localparam real VCAL       = 0.1;
  localparam real LSB_VOLTS  = GAIN_SLOPE * VCAL;

  logic       clk = 1'b0;
  logic       rstn;
  logic       trim_ovr = 1'b0;
  logic [5:0] trim_in = 6'd0;
  logic       cmp = 1'bx;
  logic [5:0] trim;
  logic       cal, pol, strobe_en, done, sat;

  int  passed = 0;
  int  failed = 0;
  real target_code = 32.0;
  real offset_volts = 0.0;

  // Clock: rises with PHI1
  // The first edge comes after the reset checks at 1 to 2 ns, so only the
  // asynchronous reset can set the outputs there.
  always begin
    #(CLOCK_PERIOD - PHASE_HIGH);
    clk = 1'b1;
    #(PHASE_HIGH);
    clk = 1'b0;
  end

`ifdef WITH_MODEL
  // The model with the RTL in it. PHI2 is high from 1.0 ns after PHI1 falls for 11.5 ns. Its reference gives
  // Vcal = 0.2 V (tap 1, set by the make target), so the chord gain rises by LSB_VOLTS / 0.2 V a code and equals k
  // at the target; the offset is the latch's. Its parameters come from the make target as plusargs; the gains are
  // written here, over the gain file's.
  localparam real MODEL_VCAL = 0.2;
  logic phi2 = 1'b0;
  real  inp = 0.75, inn = 0.75, vrefp = 0.85, vrefn = 0.65, outp, outn;

  sieve_model dut (
    .phi1(clk), .phi2(phi2), .rstn(rstn), .trim_ovr(trim_ovr), .trim_in(trim_in), .inp(inp), .inn(inn),
    .vrefp(vrefp), .vrefn(vrefn), .outp(outp), .outn(outn), .done(done), .sat(sat), .trim(trim), .cal(cal),
    .pol(pol)
  );
  assign strobe_en = dut.strobe_en;
  always @(dut.cmp) cmp = dut.cmp;

  always @(negedge clk) begin
    #1.0 phi2 = 1'b1;
    #(PHASE_HIGH) phi2 = 1'b0;
  end

  always @(target_code, offset_volts) begin
    for (int code = 0; code < 64; code++) begin
      dut.g_cal[code] = dut.k + LSB_VOLTS / MODEL_VCAL * (code - target_code);
      dut.g_ss[code] = dut.g_cal[code];
      dut.vos[code] = 0.0;
    end
    dut.vos_latch = offset_volts;
  end
`else
  sieve_cal dut (
    .clk(clk), .rstn(rstn), .trim_ovr(trim_ovr), .trim_in(trim_in), .cmp(cmp),
    .trim(trim), .cal(cal), .pol(pol), .strobe_en(strobe_en), .done(done), .sat(sat)
  );

  // Latch stand-in decides at the fall of PHI1
  // Its output holds between strobes and powers up unknown.
  real sign, gain, reference_gain, difference;

  always @(negedge clk) begin
    if (strobe_en === 1'b1) begin
      sign           = (pol === 1'b1) ? -1.0 : 1.0;
      gain           = GAIN_ZERO + GAIN_SLOPE * trim;
      reference_gain = GAIN_ZERO + GAIN_SLOPE * target_code;
      difference     = sign * (gain - reference_gain) * VCAL + offset_volts;
      cmp <= #(LATCH_DELAY) (difference > 0.0);
    end
  end
`endif

  // Watch every cycle for unknown outputs, strobes and settling
  int         unknown_count = 0;
  int         strobe_count = 0;
  int         short_settle_count = 0;
  int         stable_cycles = 0;
  logic [7:0] analog_state, last_analog_state;
  logic       watching = 1'b0;

  always @(negedge clk) begin
    analog_state = {trim, cal, pol};
    if (analog_state === last_analog_state) stable_cycles = stable_cycles + 1;
    else stable_cycles = 0;
    last_analog_state = analog_state;
    if (watching) begin
      // Icarus 13 takes $isunknown() of a concatenation as true whatever its
      // bits, so the x-propagating XOR reduction is used instead.
      if ((^{trim, cal, pol, strobe_en, done, sat}) === 1'bx) unknown_count++;
      if (strobe_en === 1'b1) begin
        strobe_count++;
        if (stable_cycles < 8) short_settle_count++;
      end
    end
  end

  task automatic check(input bit condition, input string message);
    if (condition) begin
      passed++;
      $display("PASS  %s", message);
    end else begin
      failed++;
      $display("FAIL  %s", message);
    end
  endtask

  task automatic clear_watch();
    unknown_count = 0;
    strobe_count = 0;
    short_settle_count = 0;
    watching = 1'b1;
  endtask

  // Release reset between clock edges
  task automatic release_reset();
    @(negedge clk);
    #3;
    rstn = 1'b1;
  endtask

  task automatic apply_reset();
    @(negedge clk);
    rstn = 1'b0;
    repeat (3) @(posedge clk);
  endtask

  // Count rising clock edges until DONE
  task automatic wait_done(output int cycles);
    cycles = 0;
    while (done !== 1'b1 && cycles < 200) begin
      @(posedge clk);
      #1;
      cycles++;
    end
  endtask

  // Count output bits that are x or z
  int unknown_after_reset = 0;

  function automatic int unknown_bits(input logic [10:0] outputs);
    unknown_bits = 0;
    for (int i = 0; i < 11; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits++;
  endfunction

  task automatic check_reset_state(input string label);
    int unknown;
    unknown = unknown_bits({trim, cal, pol, strobe_en, done, sat});
    unknown_after_reset += unknown;
    check(unknown == 0 && trim === 6'd32 && cal === 1'b1 && pol === 1'b0 && strobe_en === 1'b0 &&
          done === 1'b0 && sat === 1'b0,
          $sformatf("%s: trim=%b cal=%b pol=%b strobe_en=%b done=%b sat=%b", label, trim, cal, pol,
                    strobe_en, done, sat));
  endtask

  function automatic int ideal_code(input real threshold);
    ideal_code = $rtoi(threshold + 0.5);
  endfunction

  function automatic real distance(input int code, input real threshold);
    distance = (code > threshold) ? code - threshold : threshold - code;
  endfunction

  task automatic check_search_end(input string label, input int cycles, input int cycle_limit);
    check(cycles <= cycle_limit, $sformatf("%s: done after %0d cycles (limit %0d)", label, cycles,
                                           cycle_limit));
    check(cal === 1'b0 && strobe_en === 1'b0 && pol === 1'b0 && done === 1'b1,
          $sformatf("%s: cal=%b strobe_en=%b pol=%b done=%b at the end", label, cal, strobe_en, pol,
                    done));
    check(strobe_count == 12, $sformatf("%s: %0d strobes (12 expected)", label, strobe_count));
    check(short_settle_count == 0 && unknown_count == 0,
          $sformatf("%s: %0d strobes settled under 8 cycles, %0d cycles with unknown outputs",
                    label, short_settle_count, unknown_count));
  endtask

  // Run one calibration from reset
  task automatic run_search(input real threshold, input real offset_lsb, output int cycles);
    target_code = threshold;
    offset_volts = offset_lsb * LSB_VOLTS;
    cmp = 1'bx;
    apply_reset();
    clear_watch();
    release_reset();
    wait_done(cycles);
  endtask

  task automatic check_accuracy(input real threshold, input real offset_lsb);
    int         cycles;
    string      label;
    logic [5:0] result;
    label = $sformatf("target %.1f offset %+.1f LSB", threshold, offset_lsb);
    run_search(threshold, offset_lsb, cycles);
    check_search_end(label, cycles, CYCLE_LIMIT);
    check(distance(trim, threshold) <= 1.0 && distance(trim, ideal_code(threshold)) <= 1.0,
          $sformatf("%s: trim %0d, ideal %0d", label, trim, ideal_code(threshold)));
    check(sat === 1'b0, $sformatf("%s: sat=%b", label, sat));
    result = trim;
    repeat (5) @(posedge clk);
    #1;
    check(done === 1'b1 && trim === result && cal === 1'b0,
          $sformatf("%s: result held for 5 cycles", label));
  endtask

  task automatic check_saturation(input real threshold, input real offset_lsb,
                                  input int expected_trim);
    int    cycles;
    string label;
    label = $sformatf("out of range, target %.1f offset %+.1f LSB", threshold, offset_lsb);
    run_search(threshold, offset_lsb, cycles);
    check_search_end(label, cycles, CYCLE_LIMIT);
    check(sat === 1'b1, $sformatf("%s: sat=%b", label, sat));
    if (expected_trim >= 0)
      check(trim == expected_trim, $sformatf("%s: trim %0d (%0d expected)", label, trim,
                                             expected_trim));
  endtask

  int cycles;
  int strobes_before;

  initial begin
    rstn = 1'bx;

    // Reset asserts without a clock edge
    #1 rstn = 1'b0;
    #1;
    check_reset_state("reset before any clock edge");
    repeat (4) @(posedge clk);
    #1;
    check_reset_state("reset held with clock and unknown cmp");

    // Search accuracy over targets and offsets
    check_accuracy(37.3, 0.0);

    // +short: the reset checks and one search alone (the routed netlist's run, make routed-test)
    if ($test$plusargs("short")) begin
      $display("routed_unknown_outputs = %0d", unknown_after_reset);
      $display("routed_failures = %0d", failed);
      $display("%0d passed, %0d failed", passed, failed);
      if (failed != 0) $fatal(1);
      $finish(0);
    end
    check_accuracy(37.3, 2.3);
    check_accuracy(37.3, -3.7);
    check_accuracy(6.4, 4.6);
    check_accuracy(6.4, -1.2);
    check_accuracy(20.2, -4.6);
    check_accuracy(31.7, 0.0);
    check_accuracy(31.7, 6.2);
    check_accuracy(47.9, -2.3);
    check_accuracy(57.6, 3.7);
    check_accuracy(57.6, -4.6);

    // Targets beyond the trim range
    check_saturation(75.0, 0.0, 63);
    check_saturation(75.0, -3.0, 63);
    check_saturation(-8.0, 0.0, 1);
    check_saturation(-8.0, 3.0, 1);
    check_saturation(61.5, 3.0, -1);
    check_saturation(1.5, -3.0, -1);

    // Override held through reset
    target_code = 37.3;
    offset_volts = 2.3 * LSB_VOLTS;
    trim_in = 6'd21;
    trim_ovr = 1'b1;
    apply_reset();
    clear_watch();
    release_reset();
    wait_done(cycles);
    check(cycles <= 4, $sformatf("override at start: done after %0d cycles", cycles));
    check(done === 1'b1 && cal === 1'b0 && strobe_en === 1'b0 && sat === 1'b0 && trim === 6'd21,
          $sformatf("override at start: done=%b cal=%b strobe_en=%b sat=%b trim=%0d",
                    done, cal, strobe_en, sat, trim));
    trim_in = 6'd45;
    repeat (2) @(posedge clk);
    #1;
    check(trim === 6'd45 && strobe_count == 0,
          $sformatf("override follows trim_in: trim=%0d, %0d strobes", trim, strobe_count));

    // Override released without a reset
    @(negedge clk);
    #3 trim_ovr = 1'b0;
    clear_watch();
    repeat (4) @(posedge clk);
    #1;
    check(done === 1'b0 && cal === 1'b1 && trim === 6'd32,
          $sformatf("override released: done=%b cal=%b trim=%0d", done, cal, trim));
    wait_done(cycles);
    cycles = cycles + 4;
    check_search_end("search after override release", cycles, CYCLE_LIMIT);
    check(distance(trim, 37.3) <= 1.0 && sat === 1'b0,
          $sformatf("search after override release: trim %0d, ideal 37, sat=%b", trim, sat));

    // Override raised during pass A, then released
    run_search_abort(30, 6'd9);

    // Override raised during pass B, then released
    run_search_abort(80, 6'd58);

    // Override raised after DONE, then released
    target_code = 37.3;
    offset_volts = 2.3 * LSB_VOLTS;
    trim_in = 6'd3;
    @(negedge clk);
    trim_ovr = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    check(done === 1'b1 && trim === 6'd3 && cal === 1'b0 && sat === 1'b0,
          $sformatf("override after done: done=%b trim=%0d cal=%b sat=%b", done, trim, cal, sat));
    @(negedge clk);
    trim_ovr = 1'b0;
    clear_watch();
    repeat (4) @(posedge clk);
    #1;
    check(done === 1'b0 && cal === 1'b1,
          $sformatf("override after done released: done=%b cal=%b", done, cal));
    wait_done(cycles);
    check_search_end("search after late override", cycles + 4, CYCLE_LIMIT);
    check(distance(trim, 37.3) <= 1.0, $sformatf("search after late override: trim %0d", trim));

    // Reset asserted during a search
    target_code = 20.2;
    offset_volts = -1.7 * LSB_VOLTS;
    apply_reset();
    clear_watch();
    release_reset();
    repeat (70) @(posedge clk);
    @(negedge clk);
    #2 rstn = 1'b0;
    #0.1;
    check_reset_state("reset during pass B, before a clock edge");
    repeat (3) @(posedge clk);
    clear_watch();
    release_reset();
    wait_done(cycles);
    check_search_end("search after reset during pass B", cycles, CYCLE_LIMIT);
    check(cycles == 122, $sformatf("search after reset: %0d cycles (122 planned)", cycles));
    check(distance(trim, 20.2) <= 1.0 && sat === 1'b0,
          $sformatf("search after reset: trim %0d, ideal 20, sat=%b", trim, sat));

`ifdef WITH_MODEL
    $display("unknown_outputs = %0d", unknown_after_reset);
    $display("failures = %0d", failed);
`else
    $display("rtl_unknown_outputs = %0d", unknown_after_reset);
    $display("rtl_failures = %0d", failed);
`endif
    $display("%0d passed, %0d failed", passed, failed);
    // failed checks are the bench's figure, judged by the sign-off rows (logic_rtl, logic_bench); only a simulation
    // that can't run ends with an error
    $finish(0);
  end

  // Abort a search with the override, then restart it
  task automatic run_search_abort(input int abort_cycle, input logic [5:0] override_code);
    int    cycles;
    string label;
    label = $sformatf("override at cycle %0d", abort_cycle);
    target_code = 47.9;
    offset_volts = -3.1 * LSB_VOLTS;
    trim_in = override_code;
    apply_reset();
    clear_watch();
    release_reset();
    repeat (abort_cycle) @(posedge clk);
    #1;
    check(done === 1'b0 && cal === 1'b1 && pol === (abort_cycle > 64),
          $sformatf("%s: searching with pol=%b", label, pol));
    @(negedge clk);
    #3 trim_ovr = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    strobes_before = strobe_count;
    check(done === 1'b1 && cal === 1'b0 && strobe_en === 1'b0 && sat === 1'b0 && pol === 1'b0 &&
          trim === override_code,
          $sformatf("%s: aborted, done=%b cal=%b strobe_en=%b sat=%b pol=%b trim=%0d", label, done,
                    cal, strobe_en, sat, pol, trim));
    repeat (20) @(posedge clk);
    #1;
    check(strobe_count == strobes_before && done === 1'b1 && trim === override_code,
          $sformatf("%s: override held, no strobes, trim=%0d", label, trim));
    @(negedge clk);
    #3 trim_ovr = 1'b0;
    clear_watch();
    repeat (4) @(posedge clk);
    #1;
    check(done === 1'b0 && cal === 1'b1 && trim === 6'd32,
          $sformatf("%s: released, done=%b cal=%b trim=%0d", label, done, cal, trim));
    wait_done(cycles);
    check_search_end({label, ", restarted"}, cycles + 4, CYCLE_LIMIT);
    check(distance(trim, 47.9) <= 1.0 && sat === 1'b0,
          $sformatf("%s, restarted: trim %0d, ideal 48, sat=%b", label, trim, sat));
  endtask

endmodule
