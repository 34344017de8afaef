* dewcim column: charge a unit branch exchanges with SUM per frame beyond Iu * 320 ns
*
* Bias + column + integrator. Weight 0 is written to 1 through the column's own write drivers;
* every other activation and the pedestal stay low. Two frames, each a 100 ns reset and a
* 340 ns integration window, the activation AE0 high for the first 320 ns of it:
*   frame 1 (100-440 ns)  AE0 high 100-420 ns   k = 1
*   frame 2 (560-900 ns)  AE0 low               k = 0
* A zero-volt source between the column's SUM port and the integrator's SUM (outside both
* cells) measures the current the column draws out of SUM. The charge of each window is its
* integral; the k = 1 window less the k = 0 window removes the release's injection and the
* leakage, and leaves the branch's charge: Iu * 320 ns and the excess q_branch. Iu comes from
* two operating points of the same branch (AE0 low, AE0 high; RST high, SUM held by the loop).
* The budget for the excess is 0.16 fC per branch per frame.
* q_branch_counts is the excess over one count of charge, 8 * Iu * 10 ns (Id = 8 Iu).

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

* LOGIC INPUTS, through kit buffers
Vs_low s_low 0 0
xb_pd pd s_low vdd vss sg13g2_buf_1
xb_assist assist s_low vdd vss sg13g2_buf_1
xb_deint deint s_low vdd vss sg13g2_buf_1
xb_ped ped s_low vdd vss sg13g2_buf_1
xb_ae ae s_low vdd vss sg13g2_buf_4
xb_wl wl s_low vdd vss sg13g2_buf_4
* write row 0 with D = 1: WE, D and WL0 high from the start (so the operating point holds
* q0 = 1 too), WL0 falls at 15 ns, WE and D at 20 ns
Vs_we s_we 0 pwl(0 {vdig} 20n {vdig} 20.1n 0)
xb_we we s_we vdd vss sg13g2_buf_1
xb_d d s_we vdd vss sg13g2_buf_1
Vs_wl0 s_wl0 0 pwl(0 {vdig} 15n {vdig} 15.1n 0)
xb_wl0 wl0 s_wl0 vdd vss sg13g2_buf_1
* AE0: pulse in frame 1; VAE0DC lifts it for the DC runs alone
Vs_ae0 s_ae0p 0 pwl(0 0 100n 0 100.1n {vdig} 420n {vdig} 420.1n 0)
VAE0DC s_ae0 s_ae0p dc 0
xb_ae0 ae0 s_ae0 vdd vss sg13g2_buf_1
* RST: the kit's 4x buffer, as in the macro
Vs_rst s_rst 0 pwl(0 {vdig} 100n {vdig} 100.1n 0 460n 0 460.1n {vdig} 560n {vdig} 560.1n 0
+ 920n 0 920.1n {vdig})
xb_rst rst s_rst vdd vss sg13g2_buf_4

* SUM AMMETER: i(VSUMA) > 0 is current drawn by the column out of SUM
VSUMA sum sumc 0

* BLOCKS
xcol sumc dump vbn vcasu ae0 ae ae ae ae ae ae ae ae ae ae ae ae ae ae ae
+ ped wl0 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl d we vdda vssa dewcim_column
xbias iref pd deint assist sum dump vbn vcasu vcm ibo vdda vssa dewcim_bias
xint sum vcm vout rst pd ibo vdda vssa dewcim_integrator

* ESTIMATED WIRE LOADS between blocks, as in the macro netlist; the column's own wiring is in
* its extraction. SUM's is on the integrator's side of the ammeter.
CW_SUM sum vssa 22f       $ estimate: 150 um from the column's edge to the OTA input
CW_DUMP dump vssa 15f     $ estimate: 100 um from the column's edge to the buffer
CW_VBN vbn vssa 15f       $ estimate: 100 um from the column's edge to the mirror
CW_VCASU vcasu vssa 5f    $ estimate: 30 um from the column's edge to the bias
CW_VCM vcm vssa 30f       $ estimate: 200 um to the OTA and the comparator
CW_VOUT vout vssa 15f     $ estimate: 100 um to the comparator
CW_IBO ibo vssa 10f       $ estimate: 60 um bias to OTA
CW_RST rst vss 20f        $ estimate: 130 um to the reset switch and the comparator
CW_AE0 ae0 vss 6f         $ estimate: 42 um from the row driver to the column's edge

.csparam vlogic={vdig}

.control
set num_threads=1
* Iu, DC: the branch off and on, RST high, q0 = 1 held by the write drivers
option reltol=1e-6 abstol=1e-15 vntol=1e-9
op
alter vae0dc = $&vlogic
op
alter vae0dc = 0
option reltol=1e-5 abstol=1e-14 vntol=1e-7

* TWO FRAMES
save v(vout) v(sum) v(xcol.q0) vsuma#branch
tran 0.5n 940n
meas tran q_k1 integ i(vsuma) from=99n to=440n
meas tran q_k0 integ i(vsuma) from=559n to=900n
meas tran va0 find v(vout) at=99.5n
meas tran va1 find v(vout) at=440n
meas tran vb0 find v(vout) at=559.5n
meas tran vb1 find v(vout) at=900n
meas tran q0_min min v(xcol.q0) from=30n to=940n
* the operating points are plots op1 (AE0 low) and op2 (AE0 high)
let iu = op2.vsuma#branch - op1.vsuma#branch
let iu_na = iu * 1e9
echo "iu_na = $&iu_na"
let q_branch = (q_k1 - q_k0) - iu * 320e-9
let q_branch_fc = q_branch * 1e15
let q_count = 8 * iu * 10e-9
let q_branch_counts = q_branch / q_count
let q_k0_fc = q_k0 * 1e15
let dvout_k1_mv = ((va1 - va0) - (vb1 - vb0)) * 1e3
let cf_pf = (q_k1 - q_k0) / ((va1 - va0) - (vb1 - vb0)) * 1e12
echo "q_k0_fc = $&q_k0_fc"
echo "dvout_k1_mv = $&dvout_k1_mv"
echo "cf_pf = $&cf_pf"
echo "budget for q_branch: 0.16 fC per branch per frame"
* the weight must have held at 1 through both frames (else the k = 1 frame is not one)
if q0_min > 0.5 * vlogic
  echo "q_branch_fc = $&q_branch_fc"
  echo "q_branch_counts = $&q_branch_counts"
  let q_branch_abs_fc = abs(q_branch_fc)
  echo "q_branch_abs_fc = $&q_branch_abs_fc"
else
  echo "error: weight 0 did not hold at 1; no q_branch"
end
.endc
.end
