* dewcim error split: the parts of the transfer error, in counts
*
* Bias + column + integrator, awake, every weight 1 (held by the write drivers). Three parts:
* gain_counts: 32 (I16 - Iped) / Id - 64, the k = 16 code's gain error from operating points with
*   the integrator in reset: the column's current out of SUM with every activation and the
*   pedestal on, with the pedestal alone, and Id into SUM from the bias block (two ammeters).
*   ped_counts = 32 Iped / Id is the pedestal's share of the zero conversion (4 nominal).
* x0_a_counts, x0_b_counts: two zero frames back to back at the corner's supply (pedestal for
*   32 clocks, then Id), each the time from DEINT's rise to VOUT's crossing of VCM, in clocks:
*   the zero conversion before the comparator's offset and latency. The first follows a long
*   reset, as after WAKE; the second follows a 4-clock reset, as every later frame.
*   inj_frame_counts = x0_b - x0_a: what the zero code misses from frame to frame.
* x0_vdd_counts: the first frame again at the other end of the supply range (1.08 V, or 1.32 V
*   where the corner is at 1.08 or 1.2 V); inj_vdd_counts = x0_vdd - x0_a: what the zero code
*   misses if the supply moves after wake-up. The release's injection is most of both.
* Quantisation: raw and zero counts are whole clocks, so code - 4k = ceil(x0 + 4k + e_k) -
* ceil(x0) - 4k with e_k = gain_counts k / 16. frac_x0 is x0's place in its clock, and
* code_err_kK the error that follows for k = 16, 15, 8, 1 with the comparator's offset and
* latency left out (they move x0's place, not the spread). The transfer error is at most
* |e_k| + 1, and the error from frame to frame and supply adds to e_k.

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

* CONTROLS, through kit buffers on VDD so that they follow the supply; 100 ps edges, 1 kOhm
* frame A: release 20 ns, INT 20-340, DEINT 340-490; reset 490-530 (4 clocks);
* frame B: release 530 ns, INT 530-850, DEINT 850-1000
Vs_rst s_rst0 0 pwl(0 {vdig} 20n {vdig} 20.1n 0 490n 0 490.1n {vdig} 530n {vdig} 530.1n 0)
Rs_rst s_rst0 s_rst 1k
xb_rst rst s_rst vdd vss sg13g2_buf_4
Vs_ped s_ped0 0 pwl(0 0 20n 0 20.1n {vdig} 340n {vdig} 340.1n 0 530n 0 530.1n {vdig} 850n {vdig}
+ 850.1n 0)
VPEDX s_ped1 s_ped0 dc 0
Rs_ped s_ped1 s_ped 1k
xb_ped ped s_ped vdd vss sg13g2_buf_1
Vs_deint s_deint0 0 pwl(0 0 340n 0 340.1n {vdig} 490n {vdig} 490.1n 0 850n 0 850.1n {vdig})
VDEINTX s_deint1 s_deint0 dc 0
Rs_deint s_deint1 s_deint 1k
xb_deint deint s_deint vdd vss sg13g2_buf_4
* activations: DC only (the operating points), low in the transients
Vs_ae s_ae0 0 dc 0
Rs_ae s_ae0 s_ae 1k
xb_ae ae s_ae vdd vss sg13g2_buf_4
Vs_low s_low0 0 0
Rs_low s_low0 s_low 1k
xb_pd pd s_low vdd vss sg13g2_buf_1
xb_assist assist s_low vdd vss sg13g2_buf_1
* weights all 1, set by .ic below; the write drivers idle with every word line low (sixteen cells
* held through their word lines at once outpull the bit-line drivers in DC, and the operating
* point found every cell at 0 at ff, -40 C, 1.32 V)
.ic v(xcol.q0)={vdd} v(xcol.q1)={vdd} v(xcol.q2)={vdd} v(xcol.q3)={vdd} v(xcol.q4)={vdd}
+ v(xcol.q5)={vdd} v(xcol.q6)={vdd} v(xcol.q7)={vdd} v(xcol.q8)={vdd} v(xcol.q9)={vdd}
+ v(xcol.q10)={vdd} v(xcol.q11)={vdd} v(xcol.q12)={vdd} v(xcol.q13)={vdd} v(xcol.q14)={vdd}
+ v(xcol.q15)={vdd}
Vs_wr s_wr0 0 dc 0
Rs_wr s_wr0 s_wr 1k
xb_wr wr s_wr vdd vss sg13g2_buf_4
xb_we we s_wr vdd vss sg13g2_buf_1
xb_d d s_wr vdd vss sg13g2_buf_1

* SUM AMMETERS: the column's current out of SUM, the bias block's into SUM
VSUMA sum sumc 0
VSUMB sumb sum 0

* BLOCKS
xcol sumc dump vbn vcasu ae ae ae ae ae ae ae ae ae ae ae ae ae ae ae ae
+ ped wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr wr d we vdda vssa dewcim_column
xbias iref pd deint assist sumb dump vbn vcasu vcm ibo vdda vssa dewcim_bias
xint sum vcm vout rst pd ibo vdda vssa dewcim_integrator

* LOADS: wire estimates as in the macro netlist, the comparator's inputs on VOUT and VCM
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
CCMP_INP vout vssa 10f
CCMP_INN vcm vssa 10f

.csparam vlogic={vdig}
.csparam vanalog={vdd}

.control
set num_threads=1
* GAIN, DC: base, units and pedestal, pedestal alone, Id (RST high throughout)
* each an operating point with the cells held at 1 by .ic, then 5 ns on their own; the figures
* are the last point of each run
option reltol=1e-6 abstol=1e-15 vntol=1e-9
tran 0.1n 5n
let ia = vsuma#branch
let ib = vsumb#branch
let e = length(time) - 1
let ia1 = ia[e]
let ib1 = ib[e]
alter vs_ae = $&vlogic
alter vpedx = $&vlogic
tran 0.1n 5n
let ia = vsuma#branch
let e = length(time) - 1
let ia2 = ia[e]
let qlow = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let qn = v(xcol.q$n)
  if qn[e] < 0.5 * vanalog
    let qlow = qlow + 1
  end
end
if qlow > 0
  echo "error: $&qlow weights did not hold at 1"
  quit 1
end
alter vs_ae = 0
tran 0.1n 5n
let ia = vsuma#branch
let e = length(time) - 1
let ia3 = ia[e]
alter vpedx = 0
alter vdeintx = $&vlogic
tran 0.1n 5n
let ib = vsumb#branch
let e = length(time) - 1
let ib4 = ib[e]
alter vdeintx = 0
* the four runs are plots tran1 to tran4
let i16p = tran2.ia2 - tran1.ia1
let iped = tran3.ia3 - tran1.ia1
let id = tran4.ib4 - tran1.ib1
let gain_counts = 32 * (i16p - iped) / id - 64
let ped_counts = 32 * iped / id
let id_na = id * 1e9
echo "id_na = $&id_na"
echo "gain_counts = $&gain_counts"
let gain_abs_counts = abs(gain_counts)
echo "gain_abs_counts = $&gain_abs_counts"
echo "ped_counts = $&ped_counts"
set gainc = $&gain_counts
option reltol=1e-4 abstol=1e-13 vntol=1e-6

* TWO ZERO FRAMES AT THE CORNER'S SUPPLY
save v(vout) v(vcm) v(deint)
tran 0.5n 1000n
* counts from the middle of DEINT's source edges (340.05 and 850.05 ns)
meas tran tx_a when v(vout)=v(vcm) fall=1 td=345n
meas tran tx_b when v(vout)=v(vcm) fall=1 td=855n
let x0_a_counts = (tx_a - 340.05e-9) / 10e-9
let x0_b_counts = (tx_b - 850.05e-9) / 10e-9
let inj_frame_counts = x0_b_counts - x0_a_counts
let ok_ab = (tx_a gt 345e-9) * (tx_a lt 490e-9) * (tx_b gt 855e-9) * (tx_b lt 1000e-9)
* kept as variables: the next transient's plot does not see this one's vectors
set x0a = $&x0_a_counts
set x0b = $&x0_b_counts
set okab = $&ok_ab

* ONE ZERO FRAME AT THE OTHER END OF THE SUPPLY RANGE
let vdd2 = 1.32
if vanalog gt 1.25
  let vdd2 = 1.08
end
alter vdda = $&vdd2
alter vdd = $&vdd2
alter vref = $&vdd2
set vdd2v = $&vdd2
tran 0.5n 500n
meas tran tx_v when v(vout)=v(vcm) fall=1 td=345n
let x0_vdd_counts = (tx_v - 340.05e-9) / 10e-9
let x0_a = $x0a
let x0_b = $x0b
let inj_frame = x0_b - x0_a
let gain = $gainc
let inj_vdd_counts = x0_vdd_counts - x0_a

* a crossing that never came leaves its measure failed: no figure then
let found = $okab * (tx_v gt 345e-9) * (tx_v lt 490e-9)
if found
  echo "x0_a_counts = $&x0_a"
  echo "x0_b_counts = $&x0_b"
  echo "inj_frame_counts = $&inj_frame"
  echo "vdd2_v = $vdd2v"
  echo "x0_vdd_counts = $&x0_vdd_counts"
  echo "inj_vdd_counts = $&inj_vdd_counts"
  let inj_frame_abs_counts = abs(inj_frame)
  let inj_vdd_abs_counts = abs(inj_vdd_counts)
  echo "inj_frame_abs_counts = $&inj_frame_abs_counts"
  echo "inj_vdd_abs_counts = $&inj_vdd_abs_counts"
  * QUANTISATION
  let frac_x0 = x0_a - floor(x0_a)
  echo "frac_x0 = $&frac_x0"
  foreach k 16 15 8 1
    let ek = gain * $k / 16
    let err = ceil(x0_a + 4 * $k + ek) - ceil(x0_a) - 4 * $k
    echo "code_err_k$k = $&err"
  end
else
  echo "error: VOUT did not cross VCM within a DEINT window; no zero conversion figures"
end
.endc
.end
