* dewcim reset: reset switch on-resistance, 4-clock residue and charge injection at release
*
* Bias + column + integrator, every activation low, the pedestal off, so that no unit current
* flows into SUM and VOUT - SUM moves only by the reset switch and the bench's own current.
* One count = Id * 10 ns / Cf = 800 nA * 10 ns / 2.2 pF = 3.64 mV (nominal, used throughout).
*
* ron_copy_kohm: a separate copy of the switch device, gate at vdig, source at v(sum), drain
*   1 mV above, body at VSSA: 1 mV over its current (a check on ron_kohm).
* ron_kohm: the switch in place, OTA loop closed, RST at vdig, from two operating points with
*   +-0.5 uA drawn out of SUM by a bench source: the current can only return through the switch
*   (Cf is open in DC), so R_on = d(VOUT - SUM) / dI at VOUT = SUM = VCM.
* residue_counts: VOUT driven to about VCM + 0.3 V by a bench current out of SUM, then a 4-clock
*   (40 ns) reset; what is left of VOUT - SUM at the release edge, less its settled value.
* residue_1c_counts: the same from a small excursion (one count added to the release's own
*   injection), scaled to a one-count start.
* qinj_sharp_counts, qinj_slow_counts: the step of VOUT - SUM across a release, from 0.5 ns
*   before the edge to 55 ns after it (the OTA recovers from the kick on SUM in 20-40 ns),
*   with RST from the kit buffer directly (sharp edge) and through a bench RC that slows its
*   fall to about 6 ns (second transient). tf_sharp_ps, tf_slow_ns: RST's fall time from 90 %
*   to 10 % of vdig.
* vsum_mv, vcm_mv: SUM and VCM at the operating point without the probe (op3).
* sum_kick_mv: the lowest SUM after the sharp release, less SUM at that operating point.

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

* LOGIC INPUTS, through kit buffers; every one but RST holds still
Vs_low s_low 0 0
xb_pd pd s_low vdd vss sg13g2_buf_1
xb_assist assist s_low vdd vss sg13g2_buf_1
xb_deint deint s_low vdd vss sg13g2_buf_1
xb_ae ae s_low vdd vss sg13g2_buf_4
xb_ped ped s_low vdd vss sg13g2_buf_1
xb_wl wl s_low vdd vss sg13g2_buf_4
xb_we we s_low vdd vss sg13g2_buf_1
xb_d d s_low vdd vss sg13g2_buf_1

* RESET: high to 50 ns (release A, sharp qinj), excursion, reset 350-390 ns (release B),
* settle 420-600 ns (release C), one-count excursion, reset 760-800 ns (release D)
Vs_rst s_rst 0 pwl(0 {vdig} 50n {vdig} 50.1n 0 350n 0 350.1n {vdig} 390n {vdig} 390.1n 0
+ 420n 0 420.1n {vdig} 600n {vdig} 600.1n 0 760n 0 760.1n {vdig} 800n {vdig} 800.1n 0)
* the kit's 4x buffer, as in the macro; RSLOW and CSLOW are 1 Ohm and 1 fF for the sharp edge
xb_rst rst_b s_rst vdd vss sg13g2_buf_4
RSLOW rst_b rst 1
CSLOW rst vss 1f

* BENCH CURRENTS OUT OF SUM
* excursion: 3.3 uA for 200 ns is 0.66 pC, 0.3 V on 2.2 pF; one count: 100 nA for 80 ns, 8 fC
IEXC sum 0 pwl(0 0 110n 0 110.1n 3.3u 310n 3.3u 310.1n 0 655n 0 655.1n 100n 735n 100n 735.1n 0)
* on-resistance probe, DC only
IRON sum 0 dc 0

* COPY OF THE RESET SWITCH, for a second on-resistance figure: same device, gate from its own
* kit buffer on the same input, source at v(sum) and drain 1 mV above it (bench sources), so
* that it loads neither RST nor SUM
xb_rstc rstc s_rst vdd vss sg13g2_buf_4
ESWS sws 0 sum 0 1
VSWD swd sws 1m
XSWC swd rstc sws vssa sg13_lv_nmos w=8u l=1u

* BLOCKS
xcol sum dump vbn vcasu ae ae ae ae ae ae ae ae ae ae ae ae ae ae ae ae
+ ped wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl d we vdda vssa dewcim_column
xbias iref pd deint assist sum dump vbn vcasu vcm ibo vdda vssa dewcim_bias
xint sum vcm vout rst pd ibo vdda vssa dewcim_integrator

* ESTIMATED WIRE LOADS between blocks, as in the macro netlist (the comparator's inputs are not
* included); the column's own wiring is in its extraction
CW_SUM sum vssa 22f
CW_DUMP dump vssa 15f
CW_VBN vbn vssa 15f
CW_VCASU vcasu vssa 5f
CW_VCM vcm vssa 30f
CW_VOUT vout vssa 15f
CW_IBO ibo vssa 10f
CW_RST rst vss 20f

.csparam vlogic={vdig}

.control
set num_threads=1
let cnt = 3.64e-3
let vhi = 0.9 * vlogic
let vlo = 0.1 * vlogic
* ON-RESISTANCE, DC, tight tolerance: the probe moves VOUT - SUM by about 1 mV; op1 and op2
* with +-0.5 uA, op3 without the probe
option reltol=1e-6 abstol=1e-15 vntol=1e-9
alter iron = 0.5u
op
alter iron = -0.5u
op
alter iron = 0
op
option reltol=1e-4 abstol=1e-12 vntol=1e-6
let ron_kohm = ((op1.v(vout) - op1.v(sum)) - (op2.v(vout) - op2.v(sum))) / 1e-6 / 1e3
let vsum_mv = op3.v(sum) * 1e3
let vcm_mv = op3.v(vcm) * 1e3
* the copy draws its current out of VSWD's positive node, so the branch current is negative
let ron_copy_kohm = -1e-3 / op3.vswd#branch / 1e3
echo "ron_kohm = $&ron_kohm"
echo "ron_copy_kohm = $&ron_copy_kohm"
echo "vsum_mv = $&vsum_mv"
echo "vcm_mv = $&vcm_mv"

* SHARP EDGES
save v(vout) v(sum) v(rst) v(vcm)
tran 0.5n 840n
let vd = v(vout) - v(sum)
meas tran vd_a0 find vd at=49.5n
meas tran vsum_min min v(sum) from=50n to=105n
meas tran vd_a1 find vd at=105n
meas tran vd_exc find vd at=349.5n
meas tran vd_b0 find vd at=389.9n
meas tran vd_c0 find vd at=599.5n
meas tran vd_exc1 find vd at=759.5n
meas tran vd_d0 find vd at=799.9n
meas tran tf_sharp trig v(rst) val=$&vhi fall=1 targ v(rst) val=$&vlo fall=1
let qinj_sharp_counts = (vd_a1 - vd_a0) / cnt
let excursion_mv = (vd_exc - vd_a0) * 1e3
let residue_counts = (vd_b0 - vd_a0) / cnt
* the second excursion is one count on top of release C's own injection (about 3 counts), so
* its residue is scaled to a one-count start: settling from a few counts is linear
let excursion1_counts = (vd_exc1 - vd_a0) / cnt
let residue_1c_counts = (vd_d0 - vd_a0) / (vd_exc1 - vd_a0)
let tf_sharp_ps = tf_sharp * 1e12
echo "excursion_mv = $&excursion_mv"
echo "residue_counts = $&residue_counts"
echo "excursion1_counts = $&excursion1_counts"
echo "residue_1c_counts = $&residue_1c_counts"
echo "qinj_sharp_counts = $&qinj_sharp_counts"
echo "tf_sharp_ps = $&tf_sharp_ps"
let sum_kick_mv = (vsum_min - op3.v(sum)) * 1e3
echo "sum_kick_mv = $&sum_kick_mv"

* SLOWED RELEASE: about 6 ns fall (90-10 %) from a bench RC on RST
alter rslow = 4.5k
alter cslow = 0.5p
tran 0.5n 110n
let vd = v(vout) - v(sum)
meas tran vs_a0 find vd at=45n
meas tran vs_a1 find vd at=105n
meas tran tf_slow trig v(rst) val=$&vhi fall=1 targ v(rst) val=$&vlo fall=1
let qinj_slow_counts = (vs_a1 - vs_a0) / cnt
let tf_slow_ns = tf_slow * 1e9
echo "qinj_slow_counts = $&qinj_slow_counts"
echo "tf_slow_ns = $&tf_slow_ns"
.endc
.end
