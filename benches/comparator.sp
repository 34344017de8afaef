dewcim_comparator decision bench: 0.25-count overdrive both ways, kickback, clocked and power-down current

* The clock reaches CLKC as in the macro: a kit buffer into the kit clock gate sg13g2_lgcp_1.
* INP is the integrator output (1 kOhm, 0.5 pF); INN is the filtered VCM line (1 kOhm, 2 pF).
* Timing, 100 MHz: CLK rises at 5 ns + 10 ns k. Inputs and controls move 0.5 ns after a falling edge.
*   0 -  40 ns  CLR high (4 clocks), INP = INN + 50 mV
*  40 -  80 ns  INP = INN + 50 mV (4 decisions, above)
*  80 - 130 ns  INP = INN - 0.9 mV (5 decisions: must trip, CMP = 1), t_decide on the first
* 130 - 170 ns  CLR high (4 clocks), INP = INN + 50 mV
* 170 - 200 ns  INP = INN + 50 mV (3 decisions, above)
* 200 - 250 ns  INP = INN + 0.9 mV (5 decisions: must not trip, CMP = 0)
* 250 - 270 ns  INP = INN - 50 mV (2 decisions, tripped)
* 270 - 300 ns  INP = INN + 0.9 mV (3 decisions: must release, CMP = 0)
* 300 ns        clock gate closed; 302 ns PD high; power-down current from 0.7 to 0.9 us

.param vcm = {0.37*vdd}
.param ta = 80.5n tb = 130.5n tc = 170.5n td = 200.5n te = 250.5n tf = 270.5n
.param tr = 50p

VDDA vdda 0 {vdd}
VDD vdd_d 0 {vdig}

* clock: pulse source, kit buffer, kit clock gate (GATE high until 300 ns)
VCLK clks 0 PULSE(0 {vdig} 5n 50p 50p 4.95n 10n)
xbclk clk clks vdd_d 0 sg13g2_buf_1
VGATE gates 0 PWL(0 {vdig} 300.5n {vdig} 300.55n 0)
xbgate gate gates vdd_d 0 sg13g2_buf_1
xcg clkc clk gate vdd_d 0 sg13g2_lgcp_1

* CLR and PD through kit buffers, as from the controller
VCLR clrs 0 PWL(0 {vdig} 40.5n {vdig} 40.55n 0 {tb} 0 {tb+tr} {vdig} {tc} {vdig} {tc+tr} 0)
xbclr clr clrs vdd_d 0 sg13g2_buf_1
VPD pds 0 PWL(0 0 302n 0 302.05n {vdig})
xbpd pd pds vdd_d 0 sg13g2_buf_1

* inputs
VINN inns 0 {vcm}
RINN inns inn 1k
CINN inn 0 2p
VINP inps 0 PWL(0 {vcm+50m}
+ {ta} {vcm+50m} {ta+tr} {vcm-0.9m}
+ {tb} {vcm-0.9m} {tb+tr} {vcm+50m}
+ {td} {vcm+50m} {td+tr} {vcm+0.9m}
+ {te} {vcm+0.9m} {te+tr} {vcm-50m}
+ {tf} {vcm-50m} {tf+tr} {vcm+0.9m})
RINP inps inp 1k
CINP inp 0 0.5p

xdut inp inn clkc clr cmp pd vdda 0 dewcim_comparator
* CMP load: one kit cell input
xload cmpl cmp vdd_d 0 sg13g2_buf_1

.tran 20p 0.9u
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(clkc) v(cmp) v(inn) v(inns) i(VDDA) v(vdd_d)
run
* thresholds and the INN disturbance from the run's own supplies and source
let th = 0.5*v(vdd_d)[0]
let kick = v(inn) - v(inns)
* 0.25-count trip: CMP high from 3.5 ns after the first evaluation to the end of the segment
meas tran cmp_lo_min min v(cmp) from=88.5n to=130n
* hold: CMP low over the +0.9 mV segment; release: back low at +0.9 mV right after a trip
meas tran cmp_hi_max max v(cmp) from=200.5n to=250n
meas tran cmp_rel_max max v(cmp) from=278.5n to=300n
meas tran t_dec trig v(clkc) val=$&th td=84n rise=1 targ v(cmp) val=$&th td=84n rise=1
meas tran kick_max max kick from=40n to=300n
meas tran kick_min min kick from=40n to=300n
* clocked current over 20 periods (decisions both ways, a clear); power-down current after 0.4 us
meas tran i_clk avg i(VDDA) from=40n to=240n
meas tran i_pd avg i(VDDA) from=0.7u to=0.9u
let trip_low = cmp_lo_min gt th
let hold_high = cmp_hi_max lt th
let release_high = cmp_rel_max lt th
let t_decide_ns = t_dec*1e9
let kick_mv = 1e3*max(abs(kick_max), abs(kick_min))
let i_avg_ua = -1e6*i_clk
let i_pd_na = -1e9*i_pd
echo "trip_low = $&trip_low"
echo "hold_high = $&hold_high"
echo "release_high = $&release_high"
echo "t_decide_ns = $&t_decide_ns"
echo "kick_mv = $&kick_mv"
echo "i_avg_ua = $&i_avg_ua"
echo "i_pd_na = $&i_pd_na"
.endc
.end
