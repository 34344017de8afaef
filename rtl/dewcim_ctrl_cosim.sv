// dewcim_ctrl_cosim: dewcim_ctrl behind one input vector and one output vector, for the d_cosim
// code model of ngspice (built by `ngspice vlnggen`). The generated shim takes the ports in its
// own order and each vector from its most significant bit, so the d_cosim instance lists
//   inputs  [clk rst_n pd conv cmp]                                  = din[4] .. din[0]
//   outputs [rst_int_n int_rows int_ped deint cmp_en pd_a_n assist
//            code6 code5 code4 code3 code2 code1 code0 valid ready]  = dout[15] .. dout[0]
// rst_int and pd_a, the two lines that are high in PD, leave inverted: d_cosim holds every output
// at 0 through the operating point, so the I/O subcircuit (an inverter on those two lines) starts
// in the PD state, as the controller does.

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
