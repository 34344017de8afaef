dewcim input levels: the DC transfer of every gate that a logic pin drives

* One input ramp VIN, 0 to the supply, on the input that each pin reaches; the gate's other
* inputs are held at their enabling level. For each gate:
*   vil_NAME_v, vih_NAME_v  the inputs where the output's slope is 1 in size (unity gain),
*                           the lower and the upper
*   vm_NAME_v               the input where the output crosses half the supply
* Gates, as the macro places them:
*   buf      sg13g2_buf_1, A: CLK, RST_N, PD and CONV (the controller's input cells)
*   lgcp     sg13g2_lgcp_1, CLK with GATE high: CLK (the comparator's clock gate)
*   and2     sg13g2_and2_1, A with B high: A0..A15 (the row drivers)
*   d_inv    the column's D inverter (XWDI, XWDN), output DB
*   d_nand   the column's BLB driver, NAND(WE, D), WE high
*   we_nand  the same gate's WE input, D high
* The kit cells run from VDD ({vdig}), the column from VDDA ({vdd}). The column's nodes are
* read by name, so run it on the schematics (signoff sim --schematic).

* SUPPLIES
VDDA vdda 0 {vdd}
VDD vdd 0 {vdig}
VSSA vssa 0 0
VSS vss 0 0
VIN vin 0 0
VHD hd 0 {vdig}

* KIT CELLS
xbuf out_buf vin vdd vss sg13g2_buf_1
xlgcp out_lgcp vin hd vdd vss sg13g2_lgcp_1
xand out_and2 vin hd vdd vss sg13g2_and2_1

* COLUMN WRITE DRIVERS: word lines low, so the cells stay off the bit lines; units off
VLOW low 0 0
VHA ha 0 {vdd}
VSUM sum 0 0.4
xcold sum sum low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low vin ha vdda vssa
+ dewcim_column
xcolw sum sum low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low ha vin vdda vssa
+ dewcim_column

.csparam vlogic={vdig}
.csparam vana={vdd}

.control
set num_threads=1
let step = vana / 2000
let top = vana
dc vin 0 $&top $&step
let half_d = 0.5 * vlogic
let half_a = 0.5 * vana
* slopes: rising for the buffers, falling (so negated) for the inverting gates
let g_buf = deriv(v(out_buf))
let g_lgcp = deriv(v(out_lgcp))
let g_and2 = deriv(v(out_and2))
let g_d_inv = -deriv(v(xcold.db))
let g_d_nand = -deriv(v(xcold.blb))
let g_we_nand = -deriv(v(xcolw.blb))
meas dc vil_buf_v when g_buf=1 rise=1
meas dc vih_buf_v when g_buf=1 fall=last
meas dc vm_buf_v when v(out_buf)=half_d rise=1
meas dc vil_lgcp_v when g_lgcp=1 rise=1
meas dc vih_lgcp_v when g_lgcp=1 fall=last
meas dc vm_lgcp_v when v(out_lgcp)=half_d rise=1
meas dc vil_and2_v when g_and2=1 rise=1
meas dc vih_and2_v when g_and2=1 fall=last
meas dc vm_and2_v when v(out_and2)=half_d rise=1
meas dc vil_d_inv_v when g_d_inv=1 rise=1
meas dc vih_d_inv_v when g_d_inv=1 fall=last
meas dc vm_d_inv_v when v(xcold.db)=half_a fall=1
meas dc vil_d_nand_v when g_d_nand=1 rise=1
meas dc vih_d_nand_v when g_d_nand=1 fall=last
meas dc vm_d_nand_v when v(xcold.blb)=half_a fall=1
meas dc vil_we_nand_v when g_we_nand=1 rise=1
meas dc vih_we_nand_v when g_we_nand=1 fall=last
meas dc vm_we_nand_v when v(xcolw.blb)=half_a fall=1
* the buffer's output must reach its rails near both ends of the ramp (the sweep's last point
* can fall short of the supply by rounding, so 2 % in)
let lo_at = 0.02 * top
let hi_at = 0.98 * top
meas dc lo_buf find v(out_buf) at=$&lo_at
meas dc hi_buf find v(out_buf) at=$&hi_at
if lo_buf gt 0.1 * vlogic
  echo "error: the buffer's output is not low at the ramp's start"
  quit 1
end
if hi_buf lt 0.9 * vlogic
  echo "error: the buffer's output is not high at the ramp's end"
  quit 1
end
.endc
.end
