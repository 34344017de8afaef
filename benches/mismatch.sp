* dewcim mismatch: k = 16 unit-current sum against the de-integration current, DC
*
* One mismatch sample a run. Three DC states of bias + column:
*   base   all activations low, DEINT low        leakage into SUM
*   units  all 16 activations high, weights 1    sum16 = 16 unit currents out of SUM
*   deint  DEINT high                            Id into SUM
* The pedestal stays off: it cancels in the zero subtraction.
* SUM is held at VCM by a voltage source (a bench element standing in for the integrator's
* virtual ground) with a zero-volt ammeter in series; DUMP is held by the bias block's buffer.
* code(k = 16) = 32 * sum16 / Id, nominal 64; gain_err = 32 * sum16 / Id - 64 in counts.

* SUPPLIES
VDDA vdda 0 {vdd}
VDD vdd 0 {vdig}
VSSA vssa 0 0
VSS vss 0 0

* IREF, 2 uA from a PMOS mirror on VDDA; its reference diode has a supply of its own
IREFB irg 0 2u
VREF vref 0 {vdd}
XIRD irg irg vref vref sg13_lv_pmos w=2u l=4u
XIR iref_m irg vdda vdda sg13_lv_pmos w=2u l=4u
VIREF iref_m iref 0

* LOGIC INPUTS, DC levels through kit buffers (altered between operating points)
Vs_pd s_pd 0 dc 0
xb_pd pd s_pd vdd vss sg13g2_buf_1
Vs_assist s_assist 0 dc 0
xb_assist assist s_assist vdd vss sg13g2_buf_1
Vs_deint s_deint 0 dc 0
xb_deint deint s_deint vdd vss sg13g2_buf_1
Vs_ae s_ae 0 dc 0
xb_ae ae s_ae vdd vss sg13g2_buf_4
Vs_ped s_ped 0 dc 0
xb_ped ped s_ped vdd vss sg13g2_buf_1
* weights all 1, set by .ic below; the write drivers idle with every word line low. Holding
* the cells through their word lines (every one high at once) let the operating point find all
* sixteen at 0 in some mismatch samples: sixteen cells outpull the bit-line drivers in DC.
.ic v(xcol.q0)={vdd} v(xcol.q1)={vdd} v(xcol.q2)={vdd} v(xcol.q3)={vdd} v(xcol.q4)={vdd}
+ v(xcol.q5)={vdd} v(xcol.q6)={vdd} v(xcol.q7)={vdd} v(xcol.q8)={vdd} v(xcol.q9)={vdd}
+ v(xcol.q10)={vdd} v(xcol.q11)={vdd} v(xcol.q12)={vdd} v(xcol.q13)={vdd} v(xcol.q14)={vdd}
+ v(xcol.q15)={vdd}
Vs_wr s_wr 0 dc 0
xb_wr wr s_wr vdd vss sg13g2_buf_4
xb_we we s_wr vdd vss sg13g2_buf_1
xb_d d s_wr vdd vss sg13g2_buf_1

* SUM HELD AT VCM, with an ammeter: i(VSUMA) > 0 is current drawn out of SUM
ESUM sumh 0 vcm 0 1
VSUMA sumh sum 0

* BLOCKS
xcol sum dump vbn vcasu ae ae ae ae ae ae ae ae ae ae ae ae ae ae ae ae
+ ped wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr d we vdda vssa dewcim_column
xbias iref pd deint assist sum dump vbn vcasu vcm ibo vdda vssa dewcim_bias
* the integrator's bias input: a diode load in its place, so IBO sits where it does in use
XIBOL ibo ibo vdda vdda sg13_lv_pmos w=4u l=2u

.csparam vlogic={vdig}
.csparam vana={vdd}

.control
set num_threads=1
* Each state is an operating point with the cells held at 1 by .ic, then 5 ns on their own;
* the figures are the last point of each run (plots tran1, tran2, tran3).
* base
tran 0.1n 5n
* units: 16 activations high
alter vs_ae = $&vlogic
tran 0.1n 5n
* deint: activations low, DEINT high
alter vs_ae = 0
alter vs_deint = $&vlogic
tran 0.1n 5n
let e1 = length(tran1.time) - 1
let e2 = length(tran2.time) - 1
let e3 = length(tran3.time) - 1
* the weights must have held at 1 (a cell at 0 would leave its unit in DUMP)
let qlow = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let qn = tran2.v(xcol.q$n)
  if qn[e2] < 0.5 * vana
    let qlow = qlow + 1
  end
end
let i1 = tran1.vsuma#branch
let i2 = tran2.vsuma#branch
let i3 = tran3.vsuma#branch
let sum16 = i2[e2] - i1[e1]
let id = i1[e1] - i3[e3]
let sum16_na = sum16 * 1e9
let id_na = id * 1e9
let vcm1 = tran1.v(vcm)
let dump1 = tran1.v(dump)
let vcm_mv = vcm1[e1] * 1e3
let dump_off_mv = (dump1[e1] - vcm1[e1]) * 1e3
echo "sum16_na = $&sum16_na"
echo "id_na = $&id_na"
echo "vcm_mv = $&vcm_mv"
echo "dump_off_mv = $&dump_off_mv"
if qlow = 0
  let gain_err = 32 * sum16 / id - 64
  echo "gain_err = $&gain_err"
else
  echo "error: $&qlow weights did not hold at 1; no gain_err"
end
.endc
.end
