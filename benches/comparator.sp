dewcim_comparator decision bench: threshold, hysteresis and kick on the integrator's own output

* INP is the integrator's VOUT (bias block, column and integrator as in the macro, with its wire
* loads) and INN the bias block's VCM line. After a 5-clock reset, VOUT is moved by steering
* currents into SUM: one unit alone gives a slow ramp of about 0.45 mV (0.12 count) a clock
* upward; seven units and the 8x leg together a net Iu, the same slope downward. Each ramp
* starts a few mV from VCM: over tt, ss_cold and ff_hot the ramp down trips after 10 to 15
* decisions and runs on 6 to 11 past its first trip, the ramp up releases after 19 to 21 and runs
* on 8 to 10. Where a ramp meets the threshold within its 0.45 mV step sets the first trip's
* overdrive, and so its decision time: a ramp that starts elsewhere lands elsewhere in the step.
*   clock  0 -  5    reset, CLR high
*   clock  5 - 15    lift (1 unit): the reset leaves VOUT within a few mV of VCM, so the ramp
*                    down starts 3 to 8 mV higher
*   clock 15 - 40    ramp down through VCM (7 units and the leg): threshold, hold, trip
*   clock 40 - 48    static below VCM (nothing steered into SUM): kick of tripped decisions
*   clock 48 - 77    ramp up through VCM (1 unit), no clear: release
*   clock 77 - 85    static above VCM: kick of released decisions
* CLK rises at 5 ns + 10 ns n; the controls change 0.5 ns after a rising edge, as from the
* controller. The clock reaches CLKC through a kit buffer and the kit clock gate from clock 19
* on, once the ramp down has settled, to clock 85; PD rises 3 ns after that last edge.

.param tr = 0.1n

* SUPPLIES; the comparator's own VDDA source measures its current
VDDA vdda 0 {vdd}
VDDC vddc 0 {vdd}
VDD vdd 0 {vdig}
VSSA vssa 0 0
VSS vss 0 0

* IREF, 2 uA from a PMOS mirror on VDDA; its reference diode has a supply of its own
IREFB irg 0 2u
VREF vref 0 {vdd}
XIRD irg irg vref vref sg13_lv_pmos w=2u l=4u
XIR iref_m irg vdda vdda sg13_lv_pmos w=2u l=4u
VIREF iref_m iref 0

* CLOCK, kit buffer and clock gate: CLKC runs from clock 19 to clock 85
Vs_clk s_clk 0 pulse(0 {vdig} 5n 100p 100p 4.9n 10n)
xb_clk clk s_clk vdd vss sg13g2_buf_1
Vs_gate s_gate 0 pwl(0 0 185.5n 0 {185.5n+tr} {vdig} 855.5n {vdig} {855.5n+tr} 0)
xb_gate gate s_gate vdd vss sg13g2_buf_1
xcg clkc clk gate vdd vss sg13g2_lgcp_1

* CONTROLS, kit buffers; RST (= CLR) through the kit's 4x buffer as in the macro
Vs_low s_low 0 0
Vs_rst s_rst 0 pwl(0 {vdig} 55.5n {vdig} {55.5n+tr} 0)
xb_rst rst s_rst vdd vss sg13g2_buf_4
Vs_pd s_pd 0 pwl(0 0 858n 0 {858n+tr} {vdig})
xb_pd pd s_pd vdd vss sg13g2_buf_1
xb_assist assist s_low vdd vss sg13g2_buf_1
xb_ped ped s_low vdd vss sg13g2_buf_1
Vs_deint s_deint 0 pwl(0 0 155.5n 0 {155.5n+tr} {vdig} 405.5n {vdig} {405.5n+tr} 0)
xb_deint deint s_deint vdd vss sg13g2_buf_1
* units 1 to 6 with the leg on the way down; unit 0 on the lift and both ramps
Vs_down s_down 0 pwl(0 0 155.5n 0 {155.5n+tr} {vdig} 405.5n {vdig} {405.5n+tr} 0)
Vs_up s_up 0 pwl(0 0 55.5n 0 {55.5n+tr} {vdig} 405.5n {vdig} {405.5n+tr} 0
+ 485.5n 0 {485.5n+tr} {vdig} 775.5n {vdig} {775.5n+tr} 0)
xb_ae0 ae0 s_up vdd vss sg13g2_buf_1
xb_ae1 ae1 s_down vdd vss sg13g2_buf_1
xb_ae2 ae2 s_down vdd vss sg13g2_buf_1
xb_ae3 ae3 s_down vdd vss sg13g2_buf_1
xb_ae4 ae4 s_down vdd vss sg13g2_buf_1
xb_ae5 ae5 s_down vdd vss sg13g2_buf_1
xb_ae6 ae6 s_down vdd vss sg13g2_buf_1
xb_ae ae s_low vdd vss sg13g2_buf_4
* weights: cells 0 to 6 hold 1, the rest 0; the write drivers idle
xb_wl wl s_low vdd vss sg13g2_buf_4
xb_we we s_low vdd vss sg13g2_buf_1
xb_d d s_low vdd vss sg13g2_buf_1
.ic v(xcol.q0)={vdd} v(xcol.q1)={vdd} v(xcol.q2)={vdd} v(xcol.q3)={vdd} v(xcol.q4)={vdd}
+ v(xcol.q5)={vdd} v(xcol.q6)={vdd} v(xcol.q7)=0 v(xcol.q8)=0 v(xcol.q9)=0 v(xcol.q10)=0
+ v(xcol.q11)=0 v(xcol.q12)=0 v(xcol.q13)=0 v(xcol.q14)=0 v(xcol.q15)=0

* BLOCKS, as in the macro
xcol sum dump vbn vcasu ae0 ae1 ae2 ae3 ae4 ae5 ae6 ae ae ae ae ae ae ae ae ae
+ ped wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl d we vdda vssa dewcim_column
xbias iref pd deint assist sum dump vbn vcasu vcm ibo vdda vssa dewcim_bias
xint sum vcm vout rst pd ibo vdda vssa dewcim_integrator
xdut vout vcm clkc rst cmp pd ibo vddc vssa dewcim_comparator
* CMP load: one kit cell input
xload cmpl cmp vdd vss sg13g2_buf_1

* ESTIMATED WIRE LOADS, as in the macro netlist
CW_SUM sum vssa 22f
CW_DUMP dump vssa 15f
CW_VBN vbn vssa 15f
CW_VCASU vcasu vssa 5f
CW_VCM vcm vssa 30f
CW_VOUT vout vssa 15f
CW_IBO ibo vssa 10f
CW_RST rst vss 20f
CW_DEINT deint vss 15f
CW_PED ped vss 14f
CW_PDA pd vss 30f
CW_CLKC clkc vss 10f
CW_CMP cmp vss 10f

.csparam vlogic={vdig}

.control
set num_threads=1
save v(clkc) v(cmp) v(vout) v(vcm) i(VDDC)
tran 0.1n 1040n
let th = 0.5*vlogic
let x = v(vout) - v(vcm)
let vo = v(vout)

* DECISIONS
* The decision of clock n evaluates from its rising CLKC edge; x is read at that edge and CMP
* 4.5 ns after it. Vectors are indexed by clock.
let nfirst = 19
let nlast = 85
let td = vector(nlast + 1)
let xd = vector(nlast + 1)
let cd = vector(nlast + 1)
let r = 1
while r le nlast - nfirst + 1
  meas tran tedge when v(clkc)=$&th rise=$&r
  let n = nfirst + r - 1
  let tread = tedge + 4.5e-9
  meas tran xe find x at=$&tedge
  meas tran ce find v(cmp) at=$&tread
  let td[n] = tedge
  let xd[n] = xe
  let cd[n] = ce gt th
  let r = r + 1
end
let xd_mv = xd * 1e3
print td xd_mv cd > decisions.txt
* the first CLKC edge must be clock 19's and the last clock 85's
let t_first_ns = td[nfirst] * 1e9
let t_last_ns = td[nlast] * 1e9
if abs(t_first_ns - 195.2) gt 1
  echo "error: first CLKC edge at $&t_first_ns ns, expected near 195 ns"
  quit 1
end
if abs(t_last_ns - 855.2) gt 1
  echo "error: last CLKC edge at $&t_last_ns ns, expected near 855 ns"
  quit 1
end

* RAMP DOWN, clocks 19 to 40, after a clear: threshold, hold and trip
* hold: no trip at 0.25 count above VCM; trip: tripped at every decision 0.25 count below
let hold_high = 1
let trip_low = 1
let ntrip = -1
let n = 19
while n le 40
  if xd[n] gt 0.9e-3
    if cd[n] gt 0.5
      let hold_high = 0
    end
  end
  if xd[n] lt -0.9e-3
    if cd[n] lt 0.5
      let trip_low = 0
    end
  end
  if ntrip lt 0
    if cd[n] gt 0.5
      let ntrip = n
    end
  end
  let n = n + 1
end
let start_mv = xd[19] * 1e3
let end_mv = xd[40] * 1e3
if start_mv lt 2
  echo "error: ramp down starts at $&start_mv mV, not above VCM"
  quit 1
end
if end_mv gt -2
  echo "error: ramp down ends at $&end_mv mV, not below VCM"
  quit 1
end
if ntrip lt 20
  echo "error: no trip on the ramp down, or a trip at its start"
  quit 1
end
let m = ntrip - 1
let thr_trip_mv = 0.5e3 * (xd[ntrip] + xd[m])
let step_mv = 1e3 * (xd[m] - xd[ntrip])

* RAMP UP, clocks 48 to 77, no clear: release
let release_high = 1
let nrel = -1
let n = 48
while n le 77
  if xd[n] gt 0.9e-3
    if cd[n] gt 0.5
      let release_high = 0
    end
  end
  if nrel lt 0
    if cd[n] lt 0.5
      let nrel = n
    end
  end
  let n = n + 1
end
let upstart_mv = xd[48] * 1e3
let upend_mv = xd[77] * 1e3
if upstart_mv gt -2
  echo "error: ramp up starts at $&upstart_mv mV, not below VCM"
  quit 1
end
if upend_mv lt 2
  echo "error: ramp up ends at $&upend_mv mV, not above VCM"
  quit 1
end
if nrel lt 49
  echo "error: no release on the ramp up, or a release at its start"
  quit 1
end
let m = nrel - 1
let thr_release_mv = 0.5e3 * (xd[nrel] + xd[m])
let hysteresis_mv = thr_release_mv - thr_trip_mv
let threshold_mv = 0.5 * (thr_trip_mv + thr_release_mv)
let threshold_abs_mv = abs(threshold_mv)

* KICK, clocks 43 to 47 (tripped) and 80 to 84 (released)
* Largest move of VOUT, and of VOUT - VCM, within each decision's clock from its value at the
* rising edge; nothing is steered into SUM there, so only the circuit moves them.
let kick_vout_mv = 0
let kick_x_mv = 0
let n = 43
while n le 84
  if n eq 48
    let n = 80
  end
  let t1 = td[n]
  let t2 = td[n] + 9.9e-9
  meas tran vo0 find vo at=$&t1
  meas tran vomax max vo from=$&t1 to=$&t2
  meas tran vomin min vo from=$&t1 to=$&t2
  meas tran xmax max x from=$&t1 to=$&t2
  meas tran xmin min x from=$&t1 to=$&t2
  let kv = 1e3 * max(vomax - vo0, vo0 - vomin)
  let kx = 1e3 * max(xmax - xd[n], xd[n] - xmin)
  if kv gt kick_vout_mv
    let kick_vout_mv = kv
  end
  if kx gt kick_x_mv
    let kick_x_mv = kx
  end
  let n = n + 1
end
if cd[47] lt 0.5
  echo "error: decisions below VCM not tripped"
  quit 1
end
if cd[84] gt 0.5
  echo "error: decisions above VCM tripped"
  quit 1
end
let kick_mv = max(kick_vout_mv, kick_x_mv)

* TIME AND CURRENT
* decision time on the first trip: CLKC edge to CMP high
let tt0 = td[ntrip] - 1e-9
meas tran t_dec trig v(clkc) val=$&th td=$&tt0 rise=1 targ v(cmp) val=$&th td=$&tt0 rise=1
let t_decide_ns = t_dec * 1e9
meas tran i_clk avg i(VDDC) from=195n to=405n
meas tran i_pd avg i(VDDC) from=940n to=1040n
let i_avg_ua = -1e6 * i_clk
let i_pd_na = -1e9 * i_pd

echo "start_mv = $&start_mv"
echo "step_mv = $&step_mv"
echo "thr_trip_mv = $&thr_trip_mv"
echo "thr_release_mv = $&thr_release_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "threshold_mv = $&threshold_mv"
echo "threshold_abs_mv = $&threshold_abs_mv"
echo "kick_vout_mv = $&kick_vout_mv"
echo "kick_x_mv = $&kick_x_mv"
echo "kick_mv = $&kick_mv"
echo "trip_low = $&trip_low"
echo "hold_high = $&hold_high"
echo "release_high = $&release_high"
echo "t_decide_ns = $&t_decide_ns"
echo "i_avg_ua = $&i_avg_ua"
echo "i_pd_na = $&i_pd_na"
.endc
.end
