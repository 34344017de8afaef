.subckt dewcim_ctrl_io CLK RST_N PD CONV CMP RST_INT INT_ROWS INT_PED DEINT CMP_EN PD_A ASSIST
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 VALID READY VDD VSS

* Input kit cells: the pins see a standard-cell input, the bridges a cell's edge.
xbi_clk  b_clk  CLK   VDD VSS sg13g2_buf_1
xbi_rstn b_rstn RST_N VDD VSS sg13g2_buf_1
xbi_pd   b_pd   PD    VDD VSS sg13g2_buf_1
xbi_conv b_conv CONV  VDD VSS sg13g2_buf_1
xbi_cmp  b_cmp  CMP   VDD VSS sg13g2_buf_1

* Analog to digital at vdig/2 (one threshold, so no unknown state), 10 ps latency.
aadc [b_clk b_rstn b_pd b_conv b_cmp] [d_clk d_rstn d_pd d_conv d_cmp] ctrl_adc
.model ctrl_adc adc_bridge in_low={0.5*vdig} in_high={0.5*vdig} rise_delay=10p fall_delay=10p

* The controller. delay: clock to output of its flops, about a kit flop's at 1.2 V.
actrl [d_clk d_rstn d_pd d_conv d_cmp]
+ [d_rstint_n d_introws d_intped d_deint d_cmpen d_pda_n d_assist
+  d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_ready] ctrl_cosim
* signoff writes the project root over $ROOT; a deck run by hand needs the path written in.
* The instance lists [clk rst_n pd conv cmp] = din[4:0] and [rst_int_n .. ready] = dout[15:0].
.model ctrl_cosim d_cosim simulation="$ROOT/build/dewcim_ctrl_cosim.so" delay=100p

* Digital to analog, 0 / vdig with 50 ps edges. RST_INT and PD_A leave d_cosim inverted and pass
* an inverter: d_cosim holds its outputs at 0 through the operating point, which is then the PD state.
adac [d_rstint_n d_introws d_intped d_deint d_cmpen d_pda_n d_assist
+  d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_ready]
+ [a_rstint_n a_introws a_intped a_deint a_cmpen a_pda_n a_assist
+  a_code6 a_code5 a_code4 a_code3 a_code2 a_code1 a_code0 a_valid a_ready] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdig} out_undef={0.5*vdig} t_rise=50p t_fall=50p

* Output kit cells.
xbo_rstint RST_INT  a_rstint_n VDD VSS sg13g2_inv_4  $ reset switch gate and its wire: x4
xbo_introw INT_ROWS a_introws  VDD VSS sg13g2_buf_4  $ 16 row AND gates: x4
xbo_intped INT_PED  a_intped   VDD VSS sg13g2_buf_1  $ one pedestal branch
xbo_deint  DEINT    a_deint    VDD VSS sg13g2_buf_4  $ 8x current steering pair and its wire: x4
xbo_cmpen  CMP_EN   a_cmpen    VDD VSS sg13g2_buf_1  $ one clock-gate input
xbo_pda    PD_A     a_pda_n    VDD VSS sg13g2_inv_1  $ power-down gates of three blocks
xbo_assist ASSIST   a_assist   VDD VSS sg13g2_buf_1  $ start-up assist gates
xbo_code6  CODE6    a_code6    VDD VSS sg13g2_buf_1
xbo_code5  CODE5    a_code5    VDD VSS sg13g2_buf_1
xbo_code4  CODE4    a_code4    VDD VSS sg13g2_buf_1
xbo_code3  CODE3    a_code3    VDD VSS sg13g2_buf_1
xbo_code2  CODE2    a_code2    VDD VSS sg13g2_buf_1
xbo_code1  CODE1    a_code1    VDD VSS sg13g2_buf_1
xbo_code0  CODE0    a_code0    VDD VSS sg13g2_buf_1
xbo_valid  VALID    a_valid    VDD VSS sg13g2_buf_1
xbo_ready  READY    a_ready    VDD VSS sg13g2_buf_1

.ends dewcim_ctrl_io
