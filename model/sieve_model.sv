// sieve_model: the filter as its charge equations, phase by phase, in real numbers, with the calibration logic
// (rtl/sieve_cal.sv) itself running the search.
//
// Differential quantities throughout: both halves of the network are alike, so each node holds one differential
// voltage and each capacitor its value per half. The phases follow the network of sieve_net (Architecture, Blocks):
//   p1: S1 samples the input onto node 1, S3 joins nodes 2 and 3, node 4 floats on C4 and C5;
//   p2: S2 joins nodes 1 and 2, S4 joins nodes 3 and 4, and the amplifier's output follows node 4.
// Each phase is taken where it ends, as the charge conservation of the nodes that it joins. The switches settle
// completely (Ron C <= 1 ns against 11.5 ns); the amplifier settles towards G v4 with the residue exp(-t/tau) that
// its output resistance and its load leave at the phase's end. In calibration S0 feeds +-Vcal to node 1 and Scal
// holds node 4 at it, and the latch compares the output with k Vcal at the fall of PHI1 (Architecture,
// Calibration).
//
// Every parameter comes from the block runs of the bench `model` at the same corner (model/model_bench.py), as
// plusargs; the gains come from a file, one code a line: code, G, chord gain at +-Vcal, output offset at +-Vcal.
// It runs in Icarus Verilog 13 (iverilog -g2012), whose real-valued ports serve, so Verilator is not needed.
`timescale 1ns/1ps

module sieve_model (
  input  logic       phi1,
  input  logic       phi2,
  input  logic       rstn,
  input  logic       trim_ovr,
  input  logic [5:0] trim_in,
  input  real        inp,
  input  real        inn,
  input  real        vrefp,
  input  real        vrefn,
  output real        outp,
  output real        outn,
  output logic       done,
  output logic       sat,
  output logic [5:0] trim,
  output logic       cal,
  output logic       pol
);

  // ---- parameters from the block runs ----
  real c1, c2, c3, c4, c5, c6;     // the network's MIM capacitors, per half (F)
  real cp1, cp2, cp3, cp4, cpo;    // the rest of the capacitance at nodes 1 to 4 and at the output: plates, switches
  real cin_amp;                    // the amplifier's input capacitance, its output loaded as in the filter
  real cout_amp, rout_amp;         // the amplifier's own output capacitance and its output resistance, per side
  real c_next;                     // the next stage on each output (port table: 0.5 pF)
  real k;                          // the ladder's ratio, k Vcal against Vcal
  real tap;                        // the ladder's Vcal against the reference's difference
  real vos_latch;                  // the latch's offset, referred to the output (differential)
  real g_ss  [0:63];               // G(code): the small-signal closed gain
  real g_cal [0:63];               // the chord gain at +-Vcal, which each calibration pass sees
  real vos   [0:63];               // the amplifier's output offset (differential) at +-Vcal

  // optional: the amplifier's curve at the code in use (differential), a cubic in each of its measured steps:
  // vo = c0 + c1 t + c2 t^2 + c3 t^3, t the input less the step's start; for the records of distortion. Without
  // it the amplifier is G v plus its offset
  real   curve_first, curve_step;
  integer curve_steps;
  real   cc0 [0:199], cc1 [0:199], cc2 [0:199], cc3 [0:199];
  bit    curved = 1'b0;

  string gain_file, curve_file;
  integer fd, code, n;
  real g_read, gc_read, vos_read;

  initial begin
    if (!$value$plusargs("c1=%f", c1) || !$value$plusargs("c2=%f", c2) || !$value$plusargs("c3=%f", c3)
        || !$value$plusargs("c4=%f", c4) || !$value$plusargs("c5=%f", c5) || !$value$plusargs("c6=%f", c6)
        || !$value$plusargs("cp1=%f", cp1) || !$value$plusargs("cp2=%f", cp2) || !$value$plusargs("cp3=%f", cp3)
        || !$value$plusargs("cp4=%f", cp4) || !$value$plusargs("cpo=%f", cpo)
        || !$value$plusargs("cin_amp=%f", cin_amp) || !$value$plusargs("cout_amp=%f", cout_amp)
        || !$value$plusargs("rout_amp=%f", rout_amp) || !$value$plusargs("c_next=%f", c_next)
        || !$value$plusargs("k=%f", k) || !$value$plusargs("tap=%f", tap)
        || !$value$plusargs("vos_latch=%f", vos_latch) || !$value$plusargs("gains=%s", gain_file))
      $fatal(1, "sieve_model: a parameter is missing");
    fd = $fopen(gain_file, "r");
    if (fd == 0) $fatal(1, "sieve_model: no gain file %s", gain_file);
    for (int i = 0; i < 64; i++) begin
      n = $fscanf(fd, "%d %f %f %f", code, g_read, gc_read, vos_read);
      if (n != 4 || code != i) $fatal(1, "sieve_model: the gain file's line %0d is not code %0d", i + 1, i);
      g_ss[i] = g_read;
      g_cal[i] = gc_read;
      vos[i] = vos_read;
    end
    $fclose(fd);
    if ($value$plusargs("curve=%s", curve_file)) begin
      fd = $fopen(curve_file, "r");
      if (fd == 0) $fatal(1, "sieve_model: no curve file %s", curve_file);
      n = $fscanf(fd, "%d %f %f", curve_steps, curve_first, curve_step);
      if (n != 3 || curve_steps < 1 || curve_steps > 200 || curve_step <= 0.0)
        $fatal(1, "sieve_model: the curve file %s does not begin with its steps, start and step", curve_file);
      for (int i = 0; i < curve_steps; i++) begin
        n = $fscanf(fd, "%f %f %f %f", cc0[i], cc1[i], cc2[i], cc3[i]);
        if (n != 4) $fatal(1, "sieve_model: the curve file %s ends at its step %0d", curve_file, i);
      end
      $fclose(fd);
      curved = 1'b1;
    end
  end

  // the amplifier's output, settled, for an input v in filtering
  function automatic real amplifier(input real v, input real g, input real os);
    int  step;
    real t;
    if (curved) begin
      step = $rtoi($floor((v - curve_first) / curve_step));
      if (step < 0 || step >= curve_steps)
        $fatal(1, "sieve_model: the amplifier's input %g V lies outside its measured curve", v);
      t = v - (curve_first + step * curve_step);
      amplifier = cc0[step] + t * (cc1[step] + t * (cc2[step] + t * cc3[step]));
    end else
      amplifier = g * v + os;
  endfunction

  // ---- the search: the RTL itself, clocked by PHI1 as clk_cal is ----
  logic strobe_en, cmp;

  sieve_cal u_cal (
    .clk(phi1), .rstn(rstn), .trim_ovr(trim_ovr), .trim_in(trim_in), .cmp(cmp),
    .trim(trim), .cal(cal), .pol(pol), .strobe_en(strobe_en), .done(done), .sat(sat)
  );

  // ---- the network's state: differential voltages at nodes 1 to 4 and the output ----
  real v1 = 0.0, v2 = 0.0, v3 = 0.0, v4 = 0.0, vo = 0.0;

  // ---- each node's capacitance to ground ----
  real cg1, cg2, cg3, cg4;
  assign cg1 = c1 + cp1;
  assign cg2 = c2 + cp2;
  assign cg3 = c3 + cp3;
  assign cg4 = c4 + cp4 + cin_amp;

  // ---- what the reference gives: +-Vcal at S0 and Scal, +-k Vcal at the latch; POL reverses both ----
  real vcal, kvcal;
  assign vcal  = (pol ? -1.0 : 1.0) * tap * (vrefp - vrefn);
  assign kvcal = k * vcal;

  // ---- the phases' lengths, measured on the clocks ----
  realtime p1_rise, p2_rise;
  always @(posedge phi1) p1_rise = $realtime;
  always @(posedge phi2) p2_rise = $realtime;

  // settling residue of the amplifier's output at the end of a phase of length t (ns) into a load cl (F)
  function automatic real residue(input realtime t, input real cl);
    residue = $exp(-t * 1.0e-9 / (rout_amp * cl));
  endfunction

  // the load on each output in a phase: its own capacitance, the next stage, and C5 and C6 in series with the
  // nodes that they reach
  function automatic real series(input real a, input real b);
    series = a * b / (a + b);
  endfunction

  // the amplifier's input node (charge q, capacitance cnode to ground, C5 to the output) and its output meet at the
  // phase's end, the output a residue eps short of its target: in closed form for G v plus the offset, by iteration
  // on the curve where it is given (C5 couples the two weakly: 20 steps leave nothing)
  task automatic follow(input real q, input real cnode, input real g, input real os, input real a, input real eps,
                        input real vo_start, input bit on_curve, output real v, output real vo_end);
    v = (q + c5 * (a * os + eps * vo_start)) / (cnode + c5 * (1.0 - a * g));
    vo_end = a * (g * v + os) + eps * vo_start;
    if (on_curve)
      repeat (20) begin
        vo_end = a * amplifier(v, g, os) + eps * vo_start;
        v = (q + c5 * vo_end) / (cnode + c5);
      end
  endtask

  // ---- end of p2: nodes 1 and 2 share their charge, nodes 3 and 4 theirs, and the output follows G v34 ----
  always @(negedge phi2) begin : end_of_p2
    real g, os, cl, eps, a, q12, q34, v12, v34, vo_e;
    g   = cal ? g_cal[trim] : g_ss[trim];
    os  = vos[trim];
    cl  = cout_amp + cpo + c_next + series(c6, cg1 + cg2) + series(c5, cg3 + cg4);
    eps = residue($realtime - p2_rise, cl);
    a   = 1.0 - eps;
    q12 = cg1 * v1 + cg2 * v2 + c6 * (v2 - vo);
    q34 = cg3 * v3 + cg4 * v4 + c5 * (v4 - vo);
    follow(q34, cg3 + cg4, g, os, a, eps, vo, curved && !cal, v34, vo_e);
    v12 = (q12 + c6 * vo_e) / (cg1 + cg2 + c6);
    v1 = v12;
    v2 = v12;
    v3 = v34;
    v4 = v34;
    vo = vo_e;
  end

  // ---- end of p1: node 1 takes the input, nodes 2 and 3 share their charge, node 4 floats (or holds Vcal in
  // calibration), and the output settles on; then the latch decides if strobed ----
  always @(negedge phi1) begin : end_of_p1
    real g, os, vin, cl, eps, a, q4, q23, v23, v4n, vo_e;
    g   = cal ? g_cal[trim] : g_ss[trim];
    os  = vos[trim];
    vin = cal ? vcal : inp - inn;
    cl  = cout_amp + cpo + c_next + series(c6, cg2 + cg3) + series(c5, cg4);
    eps = residue($realtime - p1_rise, cl);
    a   = 1.0 - eps;
    if (cal) begin
      v4n = vcal;
      vo_e = a * (g * v4n + os) + eps * vo;
    end else begin
      q4 = cg4 * v4 + c5 * (v4 - vo);
      follow(q4, cg4, g, os, a, eps, vo, curved, v4n, vo_e);
    end
    q23 = cg2 * v2 + c6 * (v2 - vo) + cg3 * v3;
    v23 = (q23 + c6 * vo_e) / (cg2 + c6 + cg3);
    v1 = vin;
    v2 = v23;
    v3 = v23;
    v4 = v4n;
    vo = vo_e;
    if (strobe_en) cmp = (vo - kvcal + vos_latch) > 0.0;
  end

  initial cmp = 1'b0;

  // ---- the outputs around the output CM (0.80 V) ----
  assign outp = 0.80 + 0.5 * vo;
  assign outn = 0.80 - 0.5 * vo;

endmodule
