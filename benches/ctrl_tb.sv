// Self-checking bench of the controller, around the timed real-number model dewcim_macro
// (Icarus). Each case prints "case NAME: failures = n"; the last lines are "failures = N", the
// sum over the cases, and "ctrl_bench: finished".
//
// Clock 100 MHz, rising edges at 5 ns + n x 10 ns. The bench drives its inputs 1 ns after a
// falling edge and reads the outputs there, half a clock from the edges that move them. Codes
// are checked against 4 x popcount(W & A) within 1 count, W being what the bench wrote.
//
// Cases (the design review's ids):
//   wake             PD release to READY: WAKE 100 clocks, no VALID from the zero frame
//   r1_conv_low      R1: 1 ms in IDLE with CONV low, RST held throughout, then right codes
//   dr4_cmp_tripped  DR4: CMP forced tripped from the last INT clock through the 2 ignored
//                    DEINT samples; the frame runs on and its code is right
//   dr6_below_zero   DR6: CMP forced early, raw = zero - 1 and raw = 3 give CODE 0 (no wrap),
//                    raw = zero gives 0 and raw = zero + 1 gives 1, each with its VALID; the
//                    normal conversions after them are right
//   dr3_timeout      DR3, DR6: CMP forced low through DEINT: 100 DEINT clocks, no VALID, CODE
//                    held; the next RST is 32 clocks and its code right; the one after is 4
//                    clocks; once with CONV low after the timeout, once with CONV held high
//   dr7_pd_*         DR7: PD raised in INT and in DEINT, with the clock running and stopped:
//                    the controller in PD before any clock edge, analog off, READY low, no VALID
//                    from the interrupted frame; after the release, wake-up and right codes
//   r3_ready         R3: weights written while READY is high are used by the next conversion;
//                    CONV sampled in IDLE (READY falls on the edge that samples it), a CONV pulse
//                    inside a frame starts nothing
//   r3_back_to_back  R3: CONV held high for five frames: one VALID each with its right code,
//                    READY low and no IDLE between them
//   cmp_clear        DR4: PD, RST_N and RST each rising 0.5 ns after a CLKC edge whose decision
//                    is a trip still on its way to CMP: CMP stays 0 inside the clear
//
// Watched on every falling edge, in whichever case runs: RST (rst_int) high exactly in PD,
// WAKE, RST and IDLE; READY high exactly in IDLE; VALID one clock wide and only in END; CODE
// changing only with VALID (or to 0 in PD).

`timescale 1ns / 1ps
`default_nettype none

module ctrl_tb;

  // dewcim_ctrl's states and times, as its README states them
  localparam int S_PD = 0, S_WAKE = 1, S_RST = 2, S_INT = 3, S_DEINT = 4, S_END = 5, S_IDLE = 6;
  localparam int T_WAKE = 100, T_RST = 4, T_RST_LONG = 32, T_INT = 32, T_LAT = 2;
  localparam int T_DEINT_MAX = 100;
  localparam int FRAME_MAX = T_RST_LONG + T_INT + T_DEINT_MAX + 1;  // longest frame, clocks

  logic        clk = 1'b0, clk_on = 1'b0;
  logic        rst_n = 1'b0, pd = 1'b1, conv = 1'b0, d = 1'b0, we = 1'b0;
  logic [15:0] a = '0, wl = '0;
  wire  [6:0]  code;
  wire         valid, ready;

  dewcim_macro dut (.clk(clk), .rst_n(rst_n), .pd(pd), .conv(conv), .a(a), .wl(wl), .d(d),
                    .we(we), .code(code), .valid(valid), .ready(ready));

  always #5 if (clk_on) clk = ~clk;

  // ---------------------------------------------------------------- bookkeeping

  string       case_name = "setup";
  int          case_fails = 0, total_fails = 0;
  int          n_valid = 0;       // VALID pulses seen, all cases
  int          n_ready = 0;       // falling edges with READY high
  int          n_idle = 0;        // falling edges in IDLE
  logic [15:0] w_bench = '0;      // the weights the bench wrote

  localparam int SHOWN = 20;  // failed checks printed a case; the rest are only counted

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      case_fails++;
      if (case_fails <= SHOWN)
        $display("check failed in %s at %0d ns: %s", case_name, $time, what);
    end
  endtask

  task automatic begin_case(input string name);
    case_name  = name;
    case_fails = 0;
  endtask

  task automatic end_case;
    if (case_fails > SHOWN)
      $display("%s: %0d more failed checks not printed", case_name, case_fails - SHOWN);
    $display("case %s: failures = %0d", case_name, case_fails);
    total_fails += case_fails;
  endtask

  function automatic int popcount(input logic [15:0] v);
    int n = 0;
    for (int i = 0; i < 16; i++) n += v[i];
    return n;
  endfunction

  function automatic int state;
    return int'(dut.u_ctrl.state);
  endfunction

  function automatic int cnt;
    return int'(dut.u_ctrl.cnt);
  endfunction

  // One clock: to 1 ns after the next falling edge.
  task automatic tick;
    @(negedge clk);
    #1;
  endtask

  // ---------------------------------------------------------------- invariants

  logic       valid_was = 1'b0;
  logic [6:0] code_was = '0;

  int s;
  bit rst_want;

  always @(negedge clk) begin
    s        = state();
    rst_want = (s == S_PD) || (s == S_WAKE) || (s == S_RST) || (s == S_IDLE);
    n_ready += ready === 1'b1;
    n_idle  += s == S_IDLE;
    if (dut.u_ctrl.rst_int !== rst_want)
      check(0, $sformatf("RST is %b in state %0d", dut.u_ctrl.rst_int, s));
    if (ready !== (s == S_IDLE))
      check(0, $sformatf("READY is %b in state %0d", ready, s));
    if (valid === 1'b1) begin
      n_valid++;
      check(!valid_was, "VALID high for more than one clock");
      check(s == S_END, $sformatf("VALID high in state %0d", s));
    end else if (valid !== 1'b0)
      check(0, "VALID unknown");
    if (code !== code_was && valid !== 1'b1 && s != S_PD)
      check(0, $sformatf("CODE moved from %0d to %0d without VALID", code_was, code));
    valid_was = valid;
    code_was  = code;
  end

  // CMP as the controller sees it at the ignored DEINT samples, 0.5 ns before their edges
  logic cmp_seen [T_LAT];

  always @(negedge clk) begin
    #4.5;
    if (state() == S_DEINT && cnt() < T_LAT) cmp_seen[cnt()] = dut.cmp;
  end

  // ---------------------------------------------------------------- waits, each bounded

  // Ticks until the controller is in state st with cnt == c (c < 0: any cnt).
  task automatic wait_at(input int st, input int c, input int limit, output bit ok);
    ok = 0;
    for (int i = 0; i < limit && !ok; i++) begin
      tick;
      ok = state() == st && (c < 0 || cnt() == c);
    end
  endtask

  task automatic wait_valid(input int limit, output bit ok);
    ok = 0;
    for (int i = 0; i < limit && !ok; i++) begin
      tick;
      ok = valid === 1'b1;
    end
  endtask

  task automatic wait_ready(input int limit, output bit ok);
    ok = 0;
    for (int i = 0; i < limit && !ok; i++) begin
      tick;
      ok = ready === 1'b1;
    end
  endtask

  // ---------------------------------------------------------------- stimulus

  // Weight write while READY is high: WE high, one word-line clock per row.
  task automatic write_weights(input logic [15:0] value);
    check(ready === 1'b1, "weight write started with READY low");
    for (int i = 0; i < 16; i++) begin
      we = 1'b1;
      d  = value[i];
      wl = 16'(1) << i;
      tick;
      wl = '0;
      tick;
    end
    we = 1'b0;
    d  = 1'b0;
    check(ready === 1'b1, "READY fell during the weight write");
    w_bench = value;
  endtask

  // Code against 4 x popcount(W & A), within 1 count.
  int n_codes = 0, worst_err = 0;  // codes checked against 4k, and the worst |code - 4k|

  task automatic check_code(input logic [15:0] act, input string what);
    int want = 4 * popcount(w_bench & act);
    int got  = int'(code);
    n_codes++;
    if (!$isunknown(code) && (got - want > worst_err || want - got > worst_err))
      worst_err = got > want ? got - want : want - got;
    check(!$isunknown(code) && got >= want - 1 && got <= want + 1,
          $sformatf("%s: CODE %0d, expected %0d (W %h, A %h, model's W %h)", what, got, want,
                    w_bench, act, dut.w));
  endtask

  // CONV high for one clock in IDLE; returns at the tick after the edge that sampled it.
  task automatic start(input logic [15:0] act);
    check(state() == S_IDLE && ready === 1'b1, "conversion started outside IDLE");
    a    = act;
    conv = 1'b1;
    tick;
    conv = 1'b0;
    check(state() == S_RST, $sformatf("CONV sampled in IDLE led to state %0d, not RST", state()));
    check(ready === 1'b0, "READY still high on the clock after CONV was sampled");
  endtask

  // A whole conversion from IDLE: VALID once, code right, back in IDLE with READY.
  task automatic convert(input logic [15:0] act, input string what);
    bit ok;
    int v0 = n_valid;
    start(act);
    wait_valid(FRAME_MAX + 2, ok);
    check(ok, {what, ": no VALID"});
    if (ok) check_code(act, what);
    wait_ready(4, ok);
    check(ok, {what, ": READY did not return after the frame"});
    check(n_valid == v0 + 1, $sformatf("%s: %0d VALID pulses, expected 1", what, n_valid - v0));
  endtask

  // CMP of the model forced to 1 from now until the controller's last ignored DEINT sample.
  // A forced variable keeps its value after release until the model assigns it again, while a
  // continuously assigned one returns at once; so the release comes between the two ignored
  // samples if the model's next assignment takes over from there, else after the last one.
  // Returns at the tick before the first sample that counts (DEINT cnt == T_LAT).
  task automatic hold_tripped_through_latency(output bit ok);
    force dut.cmp = 1'b1;
    wait_at(S_DEINT, T_LAT - 1, T_INT + 2, ok);
    release dut.cmp;
    if (ok) begin
      #0.1;
      if (dut.cmp !== 1'b1) begin  // continuously driven: hold through the last ignored sample
        force dut.cmp = 1'b1;
        tick;
        release dut.cmp;
      end else
        tick;
    end
  endtask

  // ---------------------------------------------------------------- cases

  task automatic case_wake;
    bit ok;
    int n_wake, v0;
    begin_case("wake");
    clk_on = 1'b1;
    repeat (3) tick;
    rst_n = 1'b1;
    repeat (3) tick;
    check(state() == S_PD && dut.u_ctrl.pd_a === 1'b1, "not in PD with PD high");
    v0 = n_valid;
    pd = 1'b0;
    n_wake = 0;
    ok = 0;
    for (int i = 0; i < 2 * T_WAKE + 2 * FRAME_MAX && !ok; i++) begin
      tick;
      n_wake += state() == S_WAKE;
      ok = ready === 1'b1;
    end
    check(ok, "READY never rose after the PD release");
    check(n_wake == T_WAKE, $sformatf("WAKE lasted %0d clocks, not %0d", n_wake, T_WAKE));
    check(n_valid == v0, "VALID from the zero frame");
    check(dut.u_ctrl.zero_ok === 1'b1, "READY without the zero code taken");
    $display("wake: zero frame raw count %0d", dut.u_ctrl.zero);
    end_case;
  endtask

  task automatic case_r1_conv_low;
    int rst_low, not_idle, ready_low, v0;
    begin_case("r1_conv_low");
    write_weights(16'hFFFF);
    convert(16'hFFFF, "k = 16 before the pause");
    v0 = n_valid;
    rst_low = 0;
    not_idle = 0;
    ready_low = 0;
    repeat (100_000) begin  // 1 ms
      tick;
      rst_low   += dut.u_ctrl.rst_int !== 1'b1;
      not_idle  += state() != S_IDLE;
      ready_low += ready !== 1'b1;
    end
    check(rst_low == 0, $sformatf("RST low for %0d clocks of the pause", rst_low));
    check(not_idle == 0, $sformatf("out of IDLE for %0d clocks of the pause", not_idle));
    check(ready_low == 0, $sformatf("READY low for %0d clocks of the pause", ready_low));
    check(n_valid == v0, "VALID during the pause");
    convert(16'hFFFF, "k = 16 after the pause");
    convert(16'h00FF, "k = 8 after the pause");
    end_case;
  endtask

  task automatic case_dr4_cmp_tripped;
    bit ok;
    int v0;
    begin_case("dr4_cmp_tripped");
    write_weights(16'hFFFF);
    for (int rep = 0; rep < 2; rep++) begin
      logic [15:0] act = rep == 0 ? 16'h0F0F : 16'hFFFF;
      v0 = n_valid;
      start(act);
      wait_at(S_INT, T_INT - 1, T_RST_LONG + T_INT, ok);
      check(ok, "last INT clock not reached");
      cmp_seen[0] = 1'bx;
      cmp_seen[1] = 1'bx;
      hold_tripped_through_latency(ok);
      check(ok, "DEINT not reached");
      check(cmp_seen[0] === 1'b1 && cmp_seen[1] === 1'b1,
            $sformatf("CMP at the ignored samples %b %b, not held tripped", cmp_seen[0], cmp_seen[1]));
      tick;  // the first sample that counts
      check(state() == S_DEINT && cnt() == T_LAT + 1,
            $sformatf("DEINT did not run on past the ignored samples (state %0d, cnt %0d)",
                      state(), cnt()));
      wait_valid(T_DEINT_MAX + 2, ok);
      check(ok, "no VALID after the tripped start");
      if (ok) check_code(act, "code with CMP tripped at DEINT entry");
      wait_ready(4, ok);
      check(ok, "READY did not return");
      check(n_valid == v0 + 1, $sformatf("%0d VALID pulses, expected 1", n_valid - v0));
    end
    convert(16'h0001, "k = 1 after the tripped frames");
    end_case;
  endtask

  // A frame of act whose CMP is forced to 1 for the sample at DEINT cnt == c, so raw = c + 1.
  task automatic early_trip(input logic [15:0] act, input int c, input int want, input string what);
    bit ok;
    int v0 = n_valid;
    start(act);
    wait_at(S_DEINT, c, T_RST_LONG + T_INT + c + 2, ok);
    check(ok, {what, ": DEINT not reached"});
    force dut.cmp = 1'b1;
    tick;
    check(state() == S_END, $sformatf("%s: forced trip did not end DEINT (state %0d)", what, state()));
    check(valid === 1'b1, {what, ": no VALID on the forced trip"});
    check(code === 7'(want), $sformatf("%s: CODE %0d, expected %0d", what, code, want));
    release dut.cmp;
    wait_ready(4, ok);
    check(ok, {what, ": READY did not return"});
    check(n_valid == v0 + 1, $sformatf("%s: %0d VALID pulses, expected 1", what, n_valid - v0));
  endtask

  task automatic case_dr6_below_zero;
    int zero;
    begin_case("dr6_below_zero");
    write_weights(16'hFFFF);
    zero = int'(dut.u_ctrl.zero);
    check(zero >= T_LAT + 2 && zero < 60, $sformatf("zero raw count %0d leaves no room", zero));
    if (zero >= T_LAT + 2 && zero < 60) begin
      early_trip(16'hFFFF, zero - 2, 0, "raw = zero - 1");
      convert(16'hFFFF, "k = 16 after raw = zero - 1");
      early_trip(16'hFFFF, T_LAT, 0, "raw = 3, the least");
      convert(16'hFFFF, "k = 16 after raw = 3");
      early_trip(16'hFFFF, zero - 1, 0, "raw = zero");
      early_trip(16'hFFFF, zero, 1, "raw = zero + 1");
      convert(16'h0000, "k = 0");
    end
    end_case;
  endtask

  // A frame of act whose CMP is forced low from the last INT clock to the end of DEINT: a
  // timeout. conv_after is CONV's level from the frame's start on.
  task automatic timeout_frame(input logic [15:0] act, input bit conv_after, input string what);
    bit ok;
    int n_deint;
    int         v0 = n_valid;
    logic [6:0] code0 = code;
    start(act);
    conv = conv_after;
    wait_at(S_INT, T_INT - 1, T_RST_LONG + T_INT, ok);
    check(ok, {what, ": last INT clock not reached"});
    force dut.cmp = 1'b0;
    n_deint = 0;
    ok = 0;
    for (int i = 0; i < T_DEINT_MAX + 10 && !ok; i++) begin
      tick;
      n_deint += state() == S_DEINT;
      ok = state() == S_END;
    end
    check(ok, {what, ": DEINT did not end"});
    check(n_deint == T_DEINT_MAX, $sformatf("%s: DEINT lasted %0d clocks, not %0d", what,
                                            n_deint, T_DEINT_MAX));
    check(valid === 1'b0, {what, ": VALID on a timeout"});
    check(code === code0, $sformatf("%s: CODE moved from %0d to %0d on a timeout", what, code0, code));
    release dut.cmp;
    tick;
    check(n_valid == v0, {what, ": VALID from the timed-out frame"});
  endtask

  // Clocks spent in RST by the frame that starts now or next; returns at INT (or on the limit).
  task automatic count_rst(output int n);
    bit ok = 0;
    n = 0;
    for (int i = 0; i < 2 * FRAME_MAX && !ok; i++) begin
      n += state() == S_RST;
      ok = state() == S_INT;
      if (!ok) tick;
    end
  endtask

  task automatic case_dr3_timeout;
    bit ok;
    int n_rst, v0;
    begin_case("dr3_timeout");
    write_weights(16'hFFFF);

    // CONV low after the timeout: END, IDLE, then the next frame.
    timeout_frame(16'h00FF, 1'b0, "timeout, CONV low");
    check(state() == S_IDLE && ready === 1'b1, "not back in IDLE after the timeout");
    v0 = n_valid;
    start(16'h00FF);
    count_rst(n_rst);
    check(n_rst == T_RST_LONG, $sformatf("RST after a timeout lasted %0d clocks, not %0d",
                                         n_rst, T_RST_LONG));
    wait_valid(FRAME_MAX, ok);
    check(ok, "no VALID in the frame after the timeout");
    if (ok) check_code(16'h00FF, "k = 8 after the timeout");
    wait_ready(4, ok);
    check(ok, "READY did not return after the frame after the timeout");
    check(n_valid == v0 + 1, $sformatf("%0d VALID pulses after the timeout, expected 1", n_valid - v0));
    start(16'h00FF);
    count_rst(n_rst);
    check(n_rst == T_RST, $sformatf("second RST after a timeout lasted %0d clocks, not %0d",
                                    n_rst, T_RST));
    wait_valid(FRAME_MAX, ok);
    check(ok, "no VALID in the second frame after the timeout");
    if (ok) check_code(16'h00FF, "k = 8, second frame after the timeout");
    wait_ready(4, ok);

    // CONV held high: END goes straight to the long RST of the next frame.
    timeout_frame(16'hF0F0, 1'b1, "timeout, CONV high");
    v0 = n_valid;
    check(state() == S_RST && ready === 1'b0, $sformatf("state %0d after a timeout with CONV high", state()));
    count_rst(n_rst);
    check(n_rst == T_RST_LONG, $sformatf("RST after a timeout, CONV high, lasted %0d clocks, not %0d",
                                         n_rst, T_RST_LONG));
    conv = 1'b0;
    wait_valid(FRAME_MAX, ok);
    check(ok, "no VALID in the frame after the timeout, CONV high");
    if (ok) check_code(16'hF0F0, "k = 8 after the timeout, CONV high");
    wait_ready(4, ok);
    check(ok, "READY did not return");
    check(n_valid == v0 + 1, $sformatf("%0d VALID pulses after the timeout, expected 1", n_valid - v0));
    end_case;
  endtask

  // PD raised in state st at cnt == c, with the clock running or stopped.
  task automatic case_dr7_pd(input int st, input int c, input bit stop, input string name);
    bit ok;
    int v0;
    begin_case(name);
    write_weights(16'hFFFF);
    start(16'hFFFF);
    wait_at(st, c, FRAME_MAX, ok);
    check(ok, "state for PD not reached");
    v0 = n_valid;
    if (stop) begin
      clk_on = 1'b0;  // the clock stays low from this falling edge on
      #40;
    end else
      #1;             // PD rises 2 ns after the falling edge and is checked 2 ns before the rising one
    pd = 1'b1;
    #1;
    check(state() == S_PD, $sformatf("state %0d 1 ns after PD rose", state()));
    check(dut.u_ctrl.pd_a === 1'b1, "analog not powered down 1 ns after PD rose");
    check(dut.u_ctrl.rst_int === 1'b1, "RST low 1 ns after PD rose");
    check({dut.u_ctrl.int_rows, dut.u_ctrl.int_ped, dut.u_ctrl.deint, dut.u_ctrl.cmp_en} === 4'b0,
          "INT, DEINT or the comparator still on 1 ns after PD rose");
    check(ready === 1'b0 && valid === 1'b0, "READY or VALID high 1 ns after PD rose");
    if (stop) begin
      #500;
      check(state() == S_PD && ready === 1'b0 && valid === 1'b0, "left PD without a clock");
      clk_on = 1'b1;
    end
    repeat (20) begin
      tick;
      check(state() == S_PD, "left PD while PD is high");
    end
    pd = 1'b0;
    wait_ready(2 * T_WAKE + 2 * FRAME_MAX, ok);
    check(ok, "READY never rose after the PD release");
    check(n_valid == v0, $sformatf("%0d VALID pulses from PD to READY", n_valid - v0));
    convert(16'hFFFF, "k = 16 after PD");
    convert(16'h0001, "k = 1 after PD");
    end_case;
  endtask

  task automatic case_r3_ready;
    bit ok;
    int v0, ready_high;
    begin_case("r3_ready");
    write_weights(16'hA5C3);
    convert(16'hFFFF, "first pattern");
    write_weights(16'h0FF0);
    convert(16'h3C3C, "second pattern");
    write_weights(16'hFFFF);
    convert(16'h8001, "all ones");

    // A CONV pulse inside the frame is not sampled: the frame ends in IDLE.
    v0 = n_valid;
    ready_high = 0;
    start(16'h0FF0);
    wait_at(S_INT, 5, T_RST_LONG, ok);
    check(ok, "INT not reached");
    conv = 1'b1;
    repeat (3) tick;
    conv = 1'b0;
    ok = 0;
    for (int i = 0; i < FRAME_MAX && !ok; i++) begin
      ready_high += ready === 1'b1;
      tick;
      ok = valid === 1'b1;
    end
    check(ok, "no VALID in the frame with a CONV pulse inside");
    check(ready_high == 0, $sformatf("READY high for %0d clocks inside a frame", ready_high));
    if (ok) check_code(16'h0FF0, "frame with a CONV pulse inside");
    tick;
    check(state() == S_IDLE && ready === 1'b1, "a CONV pulse inside a frame led out of IDLE");
    repeat (2 * FRAME_MAX) tick;
    check(n_valid == v0 + 1, $sformatf("%0d VALID pulses, expected 1", n_valid - v0));
    end_case;
  endtask

  task automatic case_r3_back_to_back;
    localparam int N = 5;
    logic [15:0] acts [N] = '{16'hFFFF, 16'h0000, 16'h00FF, 16'h0100, 16'h7FFF};
    bit ok;
    int v0, ready0, idle0;
    begin_case("r3_back_to_back");
    write_weights(16'hFFFF);
    a = acts[0];
    conv = 1'b1;
    tick;
    v0 = n_valid;
    ready0 = n_ready;
    idle0 = n_idle;
    check(state() == S_RST, "CONV high in IDLE did not start a frame");
    for (int j = 0; j < N; j++) begin
      // A holds until INT ends; the next frame's A is set in DEINT, and CONV falls in the last.
      wait_at(S_DEINT, 0, FRAME_MAX, ok);
      check(ok, $sformatf("frame %0d: DEINT not reached", j));
      if (j + 1 < N) a = acts[j + 1];
      else conv = 1'b0;
      wait_valid(T_DEINT_MAX + 2, ok);
      check(ok, $sformatf("frame %0d: no VALID", j));
      if (ok) check_code(acts[j], $sformatf("back-to-back frame %0d", j));
    end
    check(n_ready == ready0 && n_idle == idle0,
          $sformatf("READY high %0d clocks, IDLE %0d clocks during back-to-back frames",
                    n_ready - ready0, n_idle - idle0));
    check(n_valid == v0 + N, $sformatf("%0d VALID pulses over %0d frames", n_valid - v0, N));
    wait_ready(4, ok);
    check(ok, "READY did not return after CONV fell");
    end_case;
  endtask

  // The comparator's SR latch is cleared by CLR = RST and by PD, so a decision taken at a CLKC
  // edge just before the clear must not reach CMP inside it. The clear rises 0.5 ns after the
  // edge that follows the trip (DEINT to END: the comparator is still clocked there and VOUT is
  // still past its threshold, so that decision is a trip too), within t_cmp of the edge. The
  // controller never raises RST alone that close to a clocked edge, so that case forces the
  // model's RST line high for 4 ns.
  localparam int BY_PD = 0, BY_RST_N = 1, BY_RST = 2;

  task automatic clear_after_trip(input int by);
    string how = by == BY_PD ? "pd" : by == BY_RST_N ? "rst_n" : "rst";
    bit ok;
    int bad;
    write_weights(16'hFFFF);
    start(16'hFFFF);
    wait_at(S_DEINT, T_LAT, T_RST_LONG + T_INT + T_LAT + 2, ok);
    check(ok, {how, ": DEINT not reached"});
    ok = 0;
    for (int i = 0; i < T_DEINT_MAX && !ok; i++) begin
      @(posedge clk);
      #4.9;
      ok = dut.cmp === 1'b1;
    end
    check(ok, {how, ": no trip in DEINT"});
    check(state() == S_DEINT && dut.u_ctrl.cmp_en === 1'b1 && dut.v_out < dut.v_th_mv * 1e-3,
          {how, ": the edge after the trip is not a clocked trip"});
    @(posedge clk);
    #0.5;
    if (by == BY_PD) pd = 1'b1;
    else if (by == BY_RST_N) rst_n = 1'b0;
    else force dut.rst_int = 1'b1;
    bad = 0;
    for (int j = 0; j < 8; j++) begin  // 1.0 to 4.5 ns after the edge
      #0.5;
      bad += dut.cmp !== 1'b0;
    end
    check(bad == 0, $sformatf("%s: CMP not 0 at %0d of 8 samples inside the clear", how, bad));
    if (by == BY_RST) release dut.rst_int;
    else begin
      repeat (5) begin
        tick;
        check(dut.cmp === 1'b0, {how, ": CMP not 0 inside the clear"});
      end
      pd = 1'b0;
      rst_n = 1'b1;
    end
    wait_ready(2 * T_WAKE + 2 * FRAME_MAX, ok);
    check(ok, {how, ": READY did not return"});
  endtask

  task automatic case_cmp_clear;
    begin_case("cmp_clear");
    clear_after_trip(BY_PD);
    clear_after_trip(BY_RST_N);
    clear_after_trip(BY_RST);
    convert(16'h00FF, "k = 8 after the clears");
    end_case;
  endtask

  // ---------------------------------------------------------------- run

  initial begin
    case_wake;
    case_r1_conv_low;
    case_dr4_cmp_tripped;
    case_dr6_below_zero;
    case_dr3_timeout;
    case_dr7_pd(S_INT, 10, 1'b0, "dr7_pd_int_clock_running");
    case_dr7_pd(S_INT, 10, 1'b1, "dr7_pd_int_clock_stopped");
    case_dr7_pd(S_DEINT, 20, 1'b0, "dr7_pd_deint_clock_running");
    case_dr7_pd(S_DEINT, 20, 1'b1, "dr7_pd_deint_clock_stopped");
    case_r3_ready;
    case_r3_back_to_back;
    case_cmp_clear;
    $display("ctrl_bench: %0d codes checked against 4 x popcount(W & A), worst difference %0d",
             n_codes, worst_err);
    $display("failures = %0d", total_fails);
    $display("ctrl_bench: finished");
    $finish;
  end

  // Backstop only: every wait above has its own bound. Without the last line the run fails.
  initial begin
    #20_000_000;
    $display("ctrl_bench: stopped at 20 ms of simulated time, the bench did not end");
    $finish;
  end

endmodule

`default_nettype wire
