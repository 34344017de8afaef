// d_cosim wrapper of dewcim_ctrl: one input vector and one output vector.

`timescale 1ns / 1ps
`default_nettype none

module dewcim_ctrl_cosim (
    input  wire [4:0]  din,
    output wire [15:0] dout
);

  wire rst_int, pd_a;

  dewcim_ctrl u_ctrl (
      .clk      (din[4]),
      .rst_n    (din[3]),
      .pd       (din[2]),
      .conv     (din[1]),
      .cmp      (din[0]),
      .rst_int  (rst_int),
      .int_rows (dout[14]),
      .int_ped  (dout[13]),
      .deint    (dout[12]),
      .cmp_en   (dout[11]),
      .pd_a     (pd_a),
      .assist   (dout[9]),
      .code     (dout[8:2]),
      .valid    (dout[1]),
      .ready    (dout[0])
  );

  assign dout[15] = ~rst_int;
  assign dout[10] = ~pd_a;

endmodule

`default_nettype wire
