// Reset test of dewcim_ctrl alone (Icarus): do the controller's outputs leave X after a reset?
//
// Every case has its own controller, so each starts from the simulator's power-up state, with
// every flop at X. Before the reset, all four inputs but the clock sit at one level of the case
// (X, 0, 1, or CONV and CMP at X with RST_N and PD inactive, so that nothing resets the flops
// before the reset proper), and the clock is in one mode of the case (running, X, stopped low,
// stopped high):
//
//   0 ns     inputs at the case's level, clock in the case's mode
//   90 ns    check 0, printed and not counted: the outputs before any reset
//   100 ns   reset asserted: RST_N low with PD low, or PD high with RST_N high
//   200 ns   check 1: every output, in reset, before any clock edge of a stopped or X clock
//   250 ns   the clock starts (where it was X or stopped)
//   303 ns   reset released, between clock edges
//   +8 edges check 2: every output, in WAKE
//
// CONV and CMP stay at the case's level through both checks: PD and WAKE must not depend on
// them. Count: one for each output port (CODE is one port of 7 bits) with any bit at X or Z, at
// each check of each case; 32 cases x 2 checks x 10 ports, so 640 at worst. A case that does not
// reach its last check counts all 10 ports there.
//
// Prints a line a case, then "unknown_outputs = N" and "ctrl_reset: finished" last.

`timescale 1ns / 1ps
`default_nettype none

module ctrl_reset_tb;

  localparam int N_LEVELS = 4;  // X, 0, 1, X with the resets inactive
  localparam int N_CLOCKS = 4;  // running, X, stopped low, stopped high
  localparam int N_KINDS  = 2;  // RST_N, PD
  localparam int N_CASES  = N_LEVELS * N_CLOCKS * N_KINDS;
  localparam int N_PORTS  = 10;

  int unknown [N_CASES][3];  // unknown output ports: [case][check 0, 1, 2]
  bit done    [N_CASES];

  function automatic string level_name(int l);
    return l == 0 ? "x" : l == 1 ? "0" : l == 2 ? "1" : "x_resets_off";
  endfunction

  function automatic string clock_name(int m);
    return m == 0 ? "running" : m == 1 ? "x" : m == 2 ? "stopped_low" : "stopped_high";
  endfunction

  function automatic string kind_name(int k);
    return k == 0 ? "rst_n" : "pd";
  endfunction

  for (genvar c = 0; c < N_CASES; c++) begin : g_case
    localparam int LEVEL = c % N_LEVELS;
    localparam int CLOCK = (c / N_LEVELS) % N_CLOCKS;
    localparam int KIND  = c / (N_LEVELS * N_CLOCKS);
    localparam logic L   = LEVEL == 1 ? 1'b0 : LEVEL == 2 ? 1'b1 : 1'bx;

    logic clk, rst_n, pd, conv, cmp;
    logic clk_run;
    wire  rst_int, int_rows, int_ped, deint, cmp_en, pd_a, assist, valid, ready;
    wire [6:0] code;

    dewcim_ctrl u_ctrl (
        .clk(clk), .rst_n(rst_n), .pd(pd), .conv(conv), .cmp(cmp),
        .rst_int(rst_int), .int_rows(int_rows), .int_ped(int_ped), .deint(deint),
        .cmp_en(cmp_en), .pd_a(pd_a), .assist(assist), .code(code), .valid(valid),
        .ready(ready));

    // 100 MHz while clk_run is set; the level is left where it stands otherwise
    always #5 if (clk_run) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

    function automatic int count_unknown(string where);
      int n = 0;
      string names = "";
      if ($isunknown(rst_int))  begin n++; names = {names, " rst_int"};  end
      if ($isunknown(int_rows)) begin n++; names = {names, " int_rows"}; end
      if ($isunknown(int_ped))  begin n++; names = {names, " int_ped"};  end
      if ($isunknown(deint))    begin n++; names = {names, " deint"};    end
      if ($isunknown(cmp_en))   begin n++; names = {names, " cmp_en"};   end
      if ($isunknown(pd_a))     begin n++; names = {names, " pd_a"};     end
      if ($isunknown(assist))   begin n++; names = {names, " assist"};   end
      if ($isunknown(code))     begin n++; names = {names, " code"};     end
      if ($isunknown(valid))    begin n++; names = {names, " valid"};    end
      if ($isunknown(ready))    begin n++; names = {names, " ready"};    end
      if (n > 0)
        $display("unknown in case %0d %s:%s", c, where, names);
      return n;
    endfunction

    initial begin
      {rst_n, pd, conv, cmp} = {4{L}};
      if (LEVEL == 3) {rst_n, pd} = 2'b10;
      case (CLOCK)
        0: begin clk = 1'b0; clk_run = 1'b1; end
        1: begin clk = 1'bx; clk_run = 1'b0; end
        2: begin clk = 1'b0; clk_run = 1'b0; end
        default: begin clk = 1'b1; clk_run = 1'b0; end
      endcase

      #90;
      unknown[c][0] = count_unknown("before reset");

      #10;
      if (KIND == 0) {rst_n, pd} = 2'b00;
      else           {rst_n, pd} = 2'b11;

      #100;
      unknown[c][1] = count_unknown("in reset");

      #50;
      if (!clk_run) begin
        clk     = 1'b0;
        clk_run = 1'b1;
      end

      #53;
      if (KIND == 0) rst_n = 1'b1;
      else           pd    = 1'b0;

      repeat (8) @(posedge clk);
      #1;
      unknown[c][2] = count_unknown("after 8 clocks");
      done[c] = 1'b1;
    end
  end

  initial begin
    int total, finished;
    #2000;
    total    = 0;
    finished = 0;
    for (int c = 0; c < N_CASES; c++) begin
      string note;
      note = done[c] ? "" : " (case did not finish: counted as all ports unknown)";
      $display("case %s_in_%s_clk_%s: unknown outputs before reset %0d (not counted), in reset %0d, after 8 clocks %0d%s",
               kind_name(c / (N_LEVELS * N_CLOCKS)), level_name(c % N_LEVELS),
               clock_name((c / N_LEVELS) % N_CLOCKS), unknown[c][0], unknown[c][1],
               unknown[c][2], note);
      // a case that never reached its last check counts every port there as unknown
      total += unknown[c][1] + (done[c] ? unknown[c][2] : N_PORTS);
      finished += done[c];
    end
    $display("cases %0d, finished %0d, checks 2 a case, ports %0d", N_CASES, finished, N_PORTS);
    $display("unknown_outputs = %0d", total);
    $display("ctrl_reset: finished");
    $finish;
  end

endmodule

`default_nettype wire
