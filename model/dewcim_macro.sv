// dewcim_macro: timed real-number model of the dewcim column macro.
//
// Same pins and timing as top/dewcim_macro.spice, without the supplies and IREF. The
// controller is the RTL itself (rtl/dewcim_ctrl.sv); the analog part is the equations below,
// with VOUT - VCM as a real number, advanced in closed form between events:
//
//   integration   dV/dt = (k Iu s_u(t) + PED Iped s_u(t) - DEINT Id s_d(t)) / Cf
//                 k = popcount(W & A) while INT_ROWS, PED and DEINT from the controller
//   bias wake-up  s(t) = 1 - exp(-(t - t_on) / tau), tau = t_settle / ln(500): each line
//                 enters its 0.2 % band t_settle after the analog release t_on
//   reset         V = 0 while RST; at its release V = V_inj (the switch's injection)
//   comparator    at each CLKC edge (a clock edge with CMP_EN high before it), the decision
//                 CMP = (V < V_th + c_sup Vpp), which reaches CMP t_cmp later and is seen by
//                 the controller on the next edge; V_th is the effective threshold against
//                 VCM as the integrator's output sees it (offsets and kick together), c_sup Vpp
//                 the offset that a clock-rate supply ripple of Vpp peak to peak adds at the
//                 decisions. RST and PD clear CMP to 0 and drop a decision still on its way.
//   noise         one Gaussian draw a frame at DEINT's start, sigma = noise_counts counts
//                 (one count = Id T / Cf at T = 10 ns), seeded; it stands for the reset's kT/Cf
//                 and the integration's noise together, so the release adds none of its own
//
// Every parameter below has its unit and the block simulation of benches/model_params.tcl
// that gives it; the defaults are model_params's figures at tt (1.2 V, 27 C), as that bench
// printed them. A parameter file (+params=FILE, lines "name = value") replaces them;
// +seed=N seeds the noise, +ripple_mv=V and +ripple_start_ns=T turn the ripple on from T.
//
// Names a bench may reach: u_ctrl (the controller), cmp (its comparator input, may be
// forced), w (the stored weights), v_out (VOUT - VCM in volts).

`timescale 1ns / 1ps
`default_nettype none

module dewcim_macro (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        pd,
    input  wire        conv,
    input  wire [15:0] a,
    input  wire [15:0] wl,
    input  wire        d,
    input  wire        we,
    output wire [6:0]  code,
    output wire        valid,
    output wire        ready
);

  // PARAMETERS (name, unit, block simulation that gives it). Defaults: model_params's figures
  // at tt, from `signoff sim signoff/dewcim.toml model_params --corner tt --samples 0` (the
  // column extracted, the other blocks schematic)
  real iu_na        = 99.186;   // nA, unit branch current into SUM: column + bias, DC, (I16 - Iped) / 16
  real iped_na      = 99.212;   // nA, pedestal branch current into SUM: column + bias, DC
  real id_na        = 794.99;   // nA, de-integration current out of SUM: bias, DC, DEINT high
  real cf_pf        = 2.206;    // pF, Cf: AC run on a copy of the integrator's cap_cmim
  real v_inj_mv     = 0.85853;  // mV, VOUT - VCM 5 clocks after the reset switch's release
  real v_th_mv      = 0.20409;  // mV, comparator trip point against VCM on a slow falling ramp
  real t_cmp_ns     = 1.7539;   // ns, CLKC edge to CMP at that trip
  real t_set_u_us   = 0.53504;  // us, VBN (the unit current's line) into its 0.2 % band, bias start-up
  real t_set_d_us   = 0.71604;  // us, PG (the de-integration current's line) into its band
  real c_sup        = 0.007725; // mV per mV, threshold shift per mV peak to peak of a clock-rate
                                // supply ripple, in the supply bench's phase: ramp with and without
  real noise_counts = 0.07528;  // count rms at the end of a full-scale integration, .noise estimate

  // stimulus settings, not parameters of the circuit
  real ripple_mv       = 0.0;   // peak-to-peak clock-rate ripple on the supplies
  real ripple_start_ns = 0.0;   // the ripple is on from here
  integer seed = 1;

  localparam real T_CLK = 10e-9;        // s, the 100 MHz clock the counts are defined at
  localparam real LN500 = 6.2146080984; // ln(1 / 0.002): a 0.2 % band

  // THE CONTROLLER, the RTL itself
  logic cmp;
  wire  rst_int, int_rows, int_ped, deint, cmp_en, pd_a, assist;

  dewcim_ctrl u_ctrl (
      .clk(clk), .rst_n(rst_n), .pd(pd), .conv(conv), .cmp(cmp),
      .rst_int(rst_int), .int_rows(int_rows), .int_ped(int_ped), .deint(deint),
      .cmp_en(cmp_en), .pd_a(pd_a), .assist(assist),
      .code(code), .valid(valid), .ready(ready)
  );

  // THE WEIGHT COLUMN: a cell follows D while WE and its word line are high, and keeps its
  // bit through power-down. A 6T cell powers up at either level; the model starts at 0.
  logic [15:0] w = '0;
  always @(we or wl or d)
    for (int i = 0; i < 16; i++)
      if (we && wl[i]) w[i] = d;

  function automatic int popcount16(input logic [15:0] x);
    int n = 0;
    for (int i = 0; i < 16; i++) n += x[i];
    return n;
  endfunction

  // PARAMETER FILE
  initial begin : load
    // Icarus reads lines and names into vectors, not strings
    reg [8*256-1:0] path, line;
    reg [8*32-1:0]  name;
    integer fd, n;
    real value;
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("ripple_mv=%f", ripple_mv));
    void'($value$plusargs("ripple_start_ns=%f", ripple_start_ns));
    if ($value$plusargs("params=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) begin
        $display("dewcim_macro: error: cannot open parameter file %0s", path);
        $finish(1);
      end
      while ($fgets(line, fd)) begin
        n = $sscanf(line, "%s = %f", name, value);
        if (n != 2) continue;  // blank lines and comments
        case (name)
          "iu_na":        iu_na = value;
          "iped_na":      iped_na = value;
          "id_na":        id_na = value;
          "cf_pf":        cf_pf = value;
          "v_inj_mv":     v_inj_mv = value;
          "v_th_mv":      v_th_mv = value;
          "t_cmp_ns":     t_cmp_ns = value;
          "t_set_u_us":   t_set_u_us = value;
          "t_set_d_us":   t_set_d_us = value;
          "c_sup":        c_sup = value;
          "noise_counts": noise_counts = value;
          default: begin
            $display("dewcim_macro: error: unknown parameter %0s in %0s", name, path);
            $finish(1);
          end
        endcase
      end
      $fclose(fd);
    end
    if (iu_na <= 0 || iped_na <= 0 || id_na <= 0 || cf_pf <= 0 || t_cmp_ns <= 0
        || t_cmp_ns >= 5 || t_set_u_us < 0 || t_set_d_us < 0 || noise_counts < 0) begin
      $display("dewcim_macro: error: a parameter is out of its range");
      $finish(1);
    end
  end

  // THE INTEGRATOR: VOUT - VCM, advanced from t_last to now in closed form
  real v_out = 0.0;     // V, VOUT - VCM
  real t_last = 0.0;    // s, time v_out belongs to
  real t_on = 0.0;      // s, the analog release (PD_A fall)
  real i_up, i_dn;      // A, currents into and out of SUM, settled values

  // Charge that a current I whose line settles with time constant tau (released at t_on)
  // carries from t0 to t1: integral of I (1 - exp(-(t - t_on) / tau)).
  function automatic real charge(input real i, input real tau, input real t0, input real t1);
    if (tau <= 0) return i * (t1 - t0);
    return i * ((t1 - t0) + tau * ($exp(-(t1 - t_on) / tau) - $exp(-(t0 - t_on) / tau)));
  endfunction

  task automatic advance();
    real now = $realtime * 1e-9;
    if (pd_a || rst_int) v_out = 0.0;
    else
      v_out += (charge(i_up, t_set_u_us * 1e-6 / LN500, t_last, now)
                - charge(i_dn, t_set_d_us * 1e-6 / LN500, t_last, now)) / (cf_pf * 1e-12);
    t_last = now;
  endtask

  // the currents that flow from now on
  task automatic currents();
    int k = int_rows ? popcount16(w & a) : 0;
    i_up = pd_a ? 0.0 : (k * iu_na + (int_ped ? iped_na : 0.0)) * 1e-9;
    i_dn = pd_a ? 0.0 : (deint ? id_na : 0.0) * 1e-9;
  endtask

  real count_v;  // V, one count
  always @(int_rows or int_ped or deint or a or w or pd_a) begin
    advance();
    currents();
  end

  always @(negedge pd_a) t_on = $realtime * 1e-9;

  // the release: the switch's injection and the reset's share of the noise arrive together
  // with the integration's at DEINT's start (one draw a frame, below)
  always @(negedge rst_int) begin
    advance();
    if (!pd_a) v_out = v_inj_mv * 1e-3;
  end
  always @(posedge rst_int) begin
    advance();
    v_out = 0.0;
  end

  always @(posedge deint) begin
    advance();
    count_v = id_na * 1e-9 * T_CLK / (cf_pf * 1e-12);
    if (noise_counts > 0) v_out += noise_counts * count_v * $dist_normal(seed, 0, 1000) / 1000.0;
  end

  // THE COMPARATOR: clocked by CLKC = CLK gated by CMP_EN (taken before the edge, as the kit's
  // clock gate latches it while CLK is low); cleared to 'above' by RST and PD
  real  v_thr;
  logic decision;
  logic pending = 1'b0;  // a decision on its way to CMP
  always @(posedge clk) begin
    if (cmp_en && !rst_int && !pd_a) begin
      advance();
      v_thr = (v_th_mv + (($realtime >= ripple_start_ns) ? c_sup * ripple_mv : 0.0)) * 1e-3;
      decision = v_out < v_thr;
      pending = 1'b1;
      #(t_cmp_ns);  // t_cmp_ns < 5: back before the next edge
      if (pending) cmp = decision;
      pending = 1'b0;
    end
  end

  // The SR latch's clear dominates its set: a decision still on its way when RST or PD rises
  // is dropped, so CMP stays 0 inside the clear whatever was scheduled before it.
  always @(rst_int or pd_a)
    if (rst_int || pd_a) begin
      cmp = 1'b0;
      pending = 1'b0;
    end
  initial cmp = 1'b0;

endmodule

`default_nettype wire
