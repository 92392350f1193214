// sieve_model_tb: the model through its calibration and a pulse, as the response bench runs the transistors
// PHI1 and PHI2 as the port table gives them (25.0 ns, highs of 11.5 ns, gaps of 1.0 ns at the 50 % points), the
// reference at the input CM +-100 mV, RSTN released after 8 periods, then the search. Once DONE is high the input
// stays at its CM for `wait` PHI1 falls, then a pulse of 400 mV differential covers one PHI1 fall (its edges in PHI2),
// and 90 more falls are recorded; with +sine=AMP a 200 kHz sine of AMP (differential peak) runs from there for
// 1,200 falls in place of the pulse. +override=CODE skips the search with TRIM_OVR high and TRIM_IN = CODE, as the
// untrimmed bench does. One line a PHI1 fall goes to +record=FILE: time (ns), input and output (differential, V),
// trim, cal, pol, done, sat. The run stops by count: 400 periods (1,600 with the sine) without its end is an error.
`timescale 1ns/1ps

module sieve_model_tb;

  localparam real VCM = 0.75;
  localparam real PULSE = 0.4;
  localparam int AFTER = 90;
  localparam real SINE_HZ = 200.0e3;
  localparam int SINE_FALLS = 1200;
  localparam int LIMIT = 400;

  logic phi1 = 1'b0, phi2 = 1'b0, rstn = 1'b1, trim_ovr = 1'b0;
  logic [5:0] trim_in = 6'd32;
  real inp = VCM, inn = VCM, vrefp = VCM + 0.1, vrefn = VCM - 0.1;
  real outp, outn;
  logic done, sat, cal, pol;
  logic [5:0] trim;

  sieve_model dut (
    .phi1(phi1), .phi2(phi2), .rstn(rstn), .trim_ovr(trim_ovr), .trim_in(trim_in),
    .inp(inp), .inn(inn), .vrefp(vrefp), .vrefn(vrefn),
    .outp(outp), .outn(outn), .done(done), .sat(sat), .trim(trim), .cal(cal), .pol(pol)
  );

  // phases at their 50 % points: PHI1 high from 1.0 to 12.5 ns of each period, PHI2 from 13.5 to 25.0 ns
  int period = 0;
  always begin
    #1.0  phi1 = 1'b1;
    #11.5 phi1 = 1'b0;
    #1.0  phi2 = 1'b1;
    #11.5 phi2 = 1'b0;
    period++;
  end

  string record;
  integer fd, override_code, wait_falls;
  real sine = 0.0;
  int falls_after_done = -1, pulse_fall = -1;

  initial begin
    if (!$value$plusargs("record=%s", record)) $fatal(1, "sieve_model_tb: no +record=FILE");
    if (!$value$plusargs("wait=%d", wait_falls)) wait_falls = 50;
    void'($value$plusargs("sine=%f", sine));
    if ($value$plusargs("override=%d", override_code)) begin
      if (override_code < 0 || override_code > 63) $fatal(1, "sieve_model_tb: override code %0d", override_code);
      trim_ovr = 1'b1;
      trim_in = override_code[5:0];
    end
    fd = $fopen(record, "w");
    if (fd == 0) $fatal(1, "sieve_model_tb: can't write %s", record);
    // a reset edge after time zero, which Icarus sees, held for 8 periods
    #0.5 rstn = 1'b0;
    repeat (8) @(posedge phi2);
    rstn = 1'b1;
  end

  // record each PHI1 fall once the model has taken it; place the pulse in the PHI2 around the chosen fall
  always @(negedge phi1) begin
    #0.01;
    $fdisplay(fd, "%.3f %.9e %.9e %0d %0d %0d %0d %0d", $realtime, inp - inn, outp - outn, trim, cal, pol, done,
              sat);
    if (done && falls_after_done < 0) falls_after_done = 0;
    if (falls_after_done >= 0) falls_after_done++;
    if (falls_after_done == wait_falls && sine == 0.0) pulse_fall = falls_after_done + 1;
    if (sine != 0.0 && falls_after_done == wait_falls + SINE_FALLS) begin
      $fclose(fd);
      $finish;
    end
    if (pulse_fall > 0 && falls_after_done == pulse_fall + AFTER) begin
      $fclose(fd);
      $finish;
    end
    if (period > LIMIT + (sine != 0.0 ? SINE_FALLS : 0))
      $fatal(1, "sieve_model_tb: no DONE and pulse within %0d periods", LIMIT + (sine != 0.0 ? SINE_FALLS : 0));
  end

  // with +sine=AMP, a sine of AMP (differential peak) at 200 kHz from the wait's end, set at each PHI2 rise to its
  // value at the PHI1 fall that samples it, 24 ns later
  always @(posedge phi2) begin
    if (sine != 0.0 && falls_after_done >= wait_falls) begin
      inp = VCM + 0.5 * sine * $sin(2.0 * 3.14159265358979 * SINE_HZ * ($realtime + 24.0) * 1.0e-9);
      inn = VCM - 0.5 * sine * $sin(2.0 * 3.14159265358979 * SINE_HZ * ($realtime + 24.0) * 1.0e-9);
    end else if (pulse_fall > 0 && falls_after_done == pulse_fall - 1) begin
      inp = VCM + PULSE / 2;
      inn = VCM - PULSE / 2;
    end else begin
      inp = VCM;
      inn = VCM;
    end
  end

endmodule
