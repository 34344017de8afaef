// Sequencer of the dewcim column: dual-slope read-out, zero frame and power-down.

`timescale 1ns / 1ps
`default_nettype none

module dewcim_ctrl (
    input  wire       clk,       // 100 MHz clock
    input  wire       rst_n,     // asynchronous logic reset, active low
    input  wire       pd,        // asynchronous power-down, active high
    input  wire       conv,      // convert request, sampled in IDLE and END
    input  wire       cmp,       // comparator decision: 1 = integrator back past VCM
    output wire       rst_int,   // integrator reset switch on
    output reg        int_rows,  // row activations gated onto the column (INT of a normal frame)
    output reg        int_ped,   // pedestal branch into SUM (INT of every frame)
    output reg        deint,     // 8x de-integration current into SUM
    output reg        cmp_en,    // comparator clock gate enable (last INT clock through DEINT)
    output wire       pd_a,      // analog power-down
    output reg        assist,    // start-up assist on the bias lines (first T_ASSIST WAKE clocks)
    output reg  [6:0] code,      // raw - zero, held from one END to the next
    output reg        valid,     // one clock, in the END of a normal frame without timeout
    output reg        ready      // awake, zero code taken, in IDLE
);

  localparam int T_WAKE      = 100;  // WAKE length: bias lines settle with the analog on
  localparam int T_ASSIST    = 50;   // start-up assist during the first part of WAKE
  localparam int T_RST       = 4;    // integrator reset of a normal frame
  localparam int T_RST_LONG  = 32;   // integrator reset after a timed-out frame
  localparam int T_INT       = 32;   // integration clocks
  localparam int T_LAT       = 2;    // DEINT clocks whose cmp sample is ignored
  localparam int T_DEINT_MAX = 100;  // DEINT limit: a timeout

  typedef enum logic [2:0] {
    S_PD    = 3'd0,  // must be 0: the reset state
    S_WAKE  = 3'd1,
    S_RST   = 3'd2,
    S_INT   = 3'd3,
    S_DEINT = 3'd4,
    S_END   = 3'd5,
    S_IDLE  = 3'd6
  } state_t;

  wire arst_n = rst_n & ~pd;

  // Release synchroniser: awake rises on the second clock edge after the release.
  reg sync1, awake;
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) {awake, sync1} <= 2'b00;
    else         {awake, sync1} <= {sync1, 1'b1};

  state_t     state, state_d;
  reg  [6:0]  cnt, cnt_d;         // clocks spent in the current state, 0-based
  reg  [6:0]  zero;               // raw count of the zero frame
  reg         zero_ok;            // zero code taken since the last PD
  reg         zero_frame;         // the current frame is the zero frame
  reg         long_rst;           // the next (or current) RST is T_RST_LONG
  reg         pd_a_n, rst_int_n;  // inverted so that the reset state is 0

  // Next state.
  always_comb begin
    state_d = state;
    cnt_d   = cnt + 7'd1;
    case (state)
      S_PD:    begin cnt_d = '0; if (awake) state_d = S_WAKE; end
      S_WAKE:  if (cnt == 7'(T_WAKE - 1)) begin state_d = S_RST; cnt_d = '0; end
      S_RST:   if (cnt == (long_rst ? 7'(T_RST_LONG - 1) : 7'(T_RST - 1))) begin state_d = S_INT; cnt_d = '0; end
      S_INT:   if (cnt == 7'(T_INT - 1)) begin state_d = S_DEINT; cnt_d = '0; end
      S_DEINT: if ((cnt >= 7'(T_LAT) && cmp) || cnt == 7'(T_DEINT_MAX - 1)) begin state_d = S_END; cnt_d = '0; end
      S_END:   begin
                 cnt_d = '0;
                 if (!zero_ok || conv) state_d = S_RST;  // a timed-out zero frame is retaken
                 else                    state_d = S_IDLE;
               end
      S_IDLE:  begin cnt_d = '0; if (conv) state_d = S_RST; end
      default: begin state_d = S_PD; cnt_d = '0; end
    endcase
  end

  wire deint_done = (state == S_DEINT) && (state_d == S_END);
  wire hit        = cmp && (cnt >= 7'(T_LAT));  // a true end of DEINT, not a timeout
  // raw - zero in 8 bits: bit 7 is the borrow. raw <= T_DEINT_MAX <= 127, so the difference is
  // at most 127 and only the clamp at 0 can act.
  wire [7:0] diff = {1'b0, cnt + 7'd1} - {1'b0, zero};
  // The frame that the next state belongs to is the zero frame (zero_ok is current in END).
  wire next_zero_frame = (state != S_RST && state_d == S_RST) ? !zero_ok : zero_frame;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      state      <= S_PD;
      cnt        <= '0;
      zero       <= '0;
      zero_ok    <= 1'b0;
      zero_frame <= 1'b0;
      long_rst   <= 1'b0;
      pd_a_n     <= 1'b0;
      rst_int_n  <= 1'b0;
      int_rows   <= 1'b0;
      int_ped    <= 1'b0;
      deint      <= 1'b0;
      cmp_en     <= 1'b0;
      assist     <= 1'b0;
      code       <= '0;
      valid      <= 1'b0;
      ready      <= 1'b0;
    end else begin
      state <= state_d;
      cnt   <= cnt_d;

      // Frame bookkeeping.
      if (state != S_RST && state_d == S_RST) zero_frame <= !zero_ok;
      if (state == S_RST && state_d == S_INT) long_rst <= 1'b0;
      if (deint_done) begin
        if (!hit) long_rst <= 1'b1;
        if (zero_frame && hit) begin
          zero    <= cnt + 7'd1;
          zero_ok <= 1'b1;
        end
        if (!zero_frame && hit)  // code = raw - zero, clamped at 0 (it never wraps)
          code <= diff[7] ? 7'd0 : diff[6:0];
      end

      // Outputs, registered from the next state.
      pd_a_n    <= (state_d != S_PD);
      rst_int_n <= (state_d == S_INT) || (state_d == S_DEINT) || (state_d == S_END);
      int_ped   <= (state_d == S_INT);
      int_rows  <= (state_d == S_INT) && !next_zero_frame;
      deint     <= (state_d == S_DEINT);
      cmp_en    <= ((state_d == S_INT) && (cnt_d == 7'(T_INT - 1))) || (state_d == S_DEINT);
      assist    <= (state_d == S_WAKE) && (cnt_d < 7'(T_ASSIST));
      valid     <= deint_done && hit && !zero_frame;
      ready     <= (state_d == S_IDLE) && zero_ok;
    end
  end

  assign pd_a    = ~pd_a_n;
  assign rst_int = ~rst_int_n;

endmodule

`default_nettype wire
