// dewcim model linearity bench: every k from 0 to 16 over random weight and activation patterns
//
// Runs the model (model/dewcim_macro.sv) with +params=FILE (one corner's parameters from
// benches/model_params.tcl), +seed=N (patterns and the model's noise) and +patterns=P (patterns
// for each k). For each k and pattern it draws k rows where weight and activation are both 1,
// fills the other rows with random weights and activations that never meet, writes the weights
// while READY is high, requests one conversion and prints "conv K CODE" from its VALID. A
// conversion that gives no VALID within 200 clocks prints an error line.

`timescale 1ns / 1ps

module model_linearity_tb;

  reg         clk = 1'b0;
  reg         rst_n = 1'b0, pd = 1'b1, conv = 1'b0, d = 1'b0, we = 1'b0;
  reg  [15:0] a = '0, wl = '0;
  wire [6:0]  code;
  wire        valid, ready;

  dewcim_macro dut (
      .clk(clk), .rst_n(rst_n), .pd(pd), .conv(conv), .a(a), .wl(wl), .d(d), .we(we),
      .code(code), .valid(valid), .ready(ready)
  );

  always #5 clk = ~clk;  // 100 MHz, rising at 5 ns + 10 ns n

  integer seed = 1;
  integer patterns = 20;

  // weights through the write drivers: WE high, D per row, one word-line pulse per row
  task automatic write_word(input [15:0] word);
    we = 1'b1;
    #2;
    for (int i = 0; i < 16; i++) begin
      d = word[i];
      #1 wl[i] = 1'b1;
      #3 wl[i] = 1'b0;
      #2;
    end
    we = 1'b0;
    #4;
  endtask

  // one conversion: A set away from the edges, CONV high across one rising edge; the code of
  // the next VALID
  task automatic convert(input [15:0] act, output integer c);
    integer n;
    @(negedge clk) a = act;
    @(negedge clk) conv = 1'b1;
    @(negedge clk) conv = 1'b0;
    c = -1;
    for (n = 0; n < 200 && c < 0; n++) begin
      @(posedge clk) #2;
      if (valid) c = code;
    end
  endtask

  // a word of random bits
  function automatic [15:0] random16();
    random16 = $random(seed);
  endfunction

  integer k, p, i, c, left, pick;
  reg [15:0] both, w_word, a_word, other;
  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("patterns=%d", patterns));
    #2 rst_n = 1'b1;
    #18 pd = 1'b0;
    wait (ready === 1'b1);
    for (k = 0; k <= 16; k++)
      for (p = 0; p < patterns; p++) begin
        // k distinct rows with weight and activation 1
        both = '0;
        left = k;
        while (left > 0) begin
          pick = {$random(seed)} % 16;
          if (!both[pick]) begin both[pick] = 1'b1; left--; end
        end
        // elsewhere, weights and activations at random, never both 1
        other = random16() & ~both;
        w_word = both | other;
        a_word = both | (random16() & ~both & ~other);
        @(negedge clk);
        if (ready !== 1'b1) begin
          $display("error: READY low before the write of k = %0d pattern %0d", k, p);
          $finish;
        end
        write_word(w_word);
        convert(a_word, c);
        if (c < 0) $display("error: no VALID for k = %0d pattern %0d", k, p);
        else $display("conv %0d %0d", k, c);
        wait (ready === 1'b1);
      end
    $display("done");
    $finish;
  end

endmodule
