dewcim ctrl_smoke: the controller in d_cosim through its kit-cell I/O, with a stand-in comparator

* Logic test of top/dewcim_ctrl_io at 100 MHz: PD release, WAKE, zero frame (raw 4), a full-scale
* frame (raw 68), a frame whose CMP is still tripped when DEINT starts (raw 3, code clamped at 0),
* IDLE with READY, then PD in the middle of a DEINT. CMP is a PWL standing in for the comparator:
* it trips 3 ns after the clock edge before the edge that must sample it, and clears during RST.
* Clock: rising edges at 5 ns + n x 10 ns; PD is released at 52 ns, so release edge n (n = 1, 2,
* ...) is at 45 ns + n x 10 ns. Zero frame DEINT from edge 139, frame 1 from edge 180, frame 2 from
* edge 285; frame 3 starts at edge 293 (CONV sampled in IDLE) and PD rises at 3.40 us in its DEINT.
* Run it with `signoff sim CONFIG ctrl_smoke --corner tt` after `make`: signoff writes the root
* into the $ROOT of the included subcircuit. It prints failures = 0 when every figure is as expected.

.include ../../top/dewcim_ctrl_io.spice

.param vdig=1.2
.param tr=75p
.csparam vh={vdig/2}

vvdd vdd 0 {vdig}
vvss vss 0 0

* Sources through kit cells, as a logic block would drive the pins.
vclk  s_clk  0 pulse(0 {vdig} 5n {tr} {tr} {5n-tr} 10n)
vrstn s_rstn 0 pwl(0 0 20n 0 {20n+tr} {vdig})
vpd   s_pd   0 pwl(0 {vdig} 52n {vdig} {52n+tr} 0 3400n 0 {3400n+tr} {vdig})
vconv s_conv 0 pwl(0 0 30n 0 {30n+tr} {vdig} 2905n {vdig} {2905n+tr} 0 2972n 0 {2972n+tr} {vdig})
vcmp  s_cmp  0 pwl(0 0
+ 1468n 0 {1468n+tr} {vdig} 1488n {vdig} {1488n+tr} 0
+ 2518n 0 {2518n+tr} {vdig} 2538n {vdig} {2538n+tr} 0
+ 2888n 0 {2888n+tr} {vdig} 2940n {vdig} {2940n+tr} 0)

xdclk  clk  s_clk  vdd vss sg13g2_buf_4
xdrstn rstn s_rstn vdd vss sg13g2_buf_1
xdpd   pd   s_pd   vdd vss sg13g2_buf_1
xdconv conv s_conv vdd vss sg13g2_buf_1
xdcmp  cmp  s_cmp  vdd vss sg13g2_buf_1

xdut clk rstn pd conv cmp rst_int int_rows int_ped deint cmp_en pd_a assist
+ code0 code1 code2 code3 code4 code5 code6 valid ready vdd vss dewcim_ctrl_io

* Loads: gate and wire estimates of what each line drives in the macro.
crst  rst_int  0 100f
crow  int_rows 0 200f
cped  int_ped  0 20f
cdei  deint    0 100f
cen   cmp_en   0 10f
cpda  pd_a     0 50f
cass  assist   0 20f
cc0   code0    0 10f
cc1   code1    0 10f
cc2   code2    0 10f
cc3   code3    0 10f
cc4   code4    0 10f
cc5   code5    0 10f
cc6   code6    0 10f
cval  valid    0 10f
crdy  ready    0 10f

.control
set num_threads=1
save clk cmp pd rst_int int_rows int_ped deint cmp_en pd_a assist valid ready
+ code0 code1 code2 code3 code4 code5 code6
tran 500p 3500n
* The zero frame's DEINT width and the first frame's, in clocks: the raw counts.
meas tran w_zero trig v(deint) val=$&vh rise=1 targ v(deint) val=$&vh fall=1
meas tran w_first trig v(deint) val=$&vh rise=2 targ v(deint) val=$&vh fall=2
meas tran w_second trig v(deint) val=$&vh rise=3 targ v(deint) val=$&vh fall=3
* VALID pulses: their area in clock-volts counts them (each must be one clock wide).
meas tran valid_area integ v(valid) from=0 to=3500n
meas tran t_valid1 when v(valid)=$&vh rise=1
meas tran t_valid2 when v(valid)=$&vh rise=2
meas tran t_pda when v(pd_a)=$&vh fall=1
meas tran t_ready when v(ready)=$&vh rise=1
meas tran t_assist when v(assist)=$&vh fall=1
let t_c1 = t_valid1 + 5n
let t_c2 = t_valid2 + 5n
meas tran c1_0 find v(code0) at=$&t_c1
meas tran c1_1 find v(code1) at=$&t_c1
meas tran c1_2 find v(code2) at=$&t_c1
meas tran c1_3 find v(code3) at=$&t_c1
meas tran c1_4 find v(code4) at=$&t_c1
meas tran c1_5 find v(code5) at=$&t_c1
meas tran c1_6 find v(code6) at=$&t_c1
meas tran c2_0 find v(code0) at=$&t_c2
meas tran c2_1 find v(code1) at=$&t_c2
meas tran c2_2 find v(code2) at=$&t_c2
meas tran c2_3 find v(code3) at=$&t_c2
meas tran c2_4 find v(code4) at=$&t_c2
meas tran c2_5 find v(code5) at=$&t_c2
meas tran c2_6 find v(code6) at=$&t_c2
* PD in the middle of the last DEINT: the analog must be off within a few hundred ps.
meas tran t_pd_in when v(pd)=$&vh rise=1
meas tran t_pd_pda when v(pd_a)=$&vh rise=1
meas tran t_pd_dei when v(deint)=$&vh fall=4
meas tran pd_rst find v(rst_int) at=3450n
meas tran pd_rdy find v(ready) at=3450n
* Codes read from the pins; counts rounded to whole clocks (the widths are thresholds apart).
let first_code = floor((c1_0 + 2*c1_1 + 4*c1_2 + 8*c1_3 + 16*c1_4 + 32*c1_5 + 64*c1_6) / (2 * vh) + 0.5)
let second_code = floor((c2_0 + 2*c2_1 + 4*c2_2 + 8*c2_3 + 16*c2_4 + 32*c2_5 + 64*c2_6) / (2 * vh) + 0.5)
let zero_raw = floor(w_zero / 10n + 0.5)
let first_raw = floor(w_first / 10n + 0.5)
let second_raw = floor(w_second / 10n + 0.5)
let valid_count = floor(valid_area / (2 * vh * 10n) + 0.5)
* The release clock edge on which VALID rises (edge n at 45 ns + n x 10 ns), and the time.
let valid_edge = floor((t_valid1 - 45n) / 10n)
let t_valid_us = (t_valid1 - 52n) / 1u
let assist_clocks = floor((t_assist - t_pda) / 10n + 0.5)
let ready_after_valid2_ns = (t_ready - t_valid2) / 1n
let pd_to_pda_ps = (t_pd_pda - t_pd_in) / 1p
let pd_to_deint_ps = (t_pd_dei - t_pd_in) / 1p
let pd_state_ok = (pd_rst gt vh) * (pd_rdy lt vh)
* Expected: zero 4, raws 68 and 3, codes 64 and 0 (clamped), 2 VALIDs, VALID on edge 248,
* 50 assist clocks, READY one clock after the last VALID, the PD state within 1 ns of PD.
let failures = (zero_raw ne 4) + (first_raw ne 68) + (first_code ne 64) + (second_raw ne 3)
let failures = failures + (second_code ne 0) + (valid_count ne 2) + (valid_edge ne 248)
let failures = failures + (assist_clocks ne 50) + (abs(ready_after_valid2_ns - 10) gt 0.5)
let failures = failures + (pd_to_pda_ps gt 1000) + (pd_to_deint_ps gt 1000) + (pd_state_ok ne 1)
echo "zero_raw = $&zero_raw"
echo "first_raw = $&first_raw"
echo "first_code = $&first_code"
echo "second_raw = $&second_raw"
echo "second_code = $&second_code"
echo "valid_count = $&valid_count"
echo "valid_edge = $&valid_edge"
echo "t_valid_us = $&t_valid_us"
echo "assist_clocks = $&assist_clocks"
echo "ready_after_valid2_ns = $&ready_after_valid2_ns"
echo "pd_to_pda_ps = $&pd_to_pda_ps"
echo "pd_to_deint_ps = $&pd_to_deint_ps"
echo "pd_state_ok = $&pd_state_ok"
echo "failures = $&failures"
.endc

.end
