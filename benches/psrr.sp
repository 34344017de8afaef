* dewcim psrr: integrator supply rejection at 1 MHz, integrating at full scale
*
* psrr_db = 20 log10(A_dm / |VOUT - VCM|) at 1 MHz: the ripple of VOUT - VCM per volt on VDDA,
*   referred to the OTA's input through A_dm (the lock's definition). VOUT - VCM is what the
*   comparator decides on; it is taken from the complex VOUT and VCM of one AC run.
* psrr_vout_db = 20 log10(A_dm / |VOUT|): the same on VOUT alone. It mostly measures VCM's
*   divider (VCM = 0.37 VDDA is the integrator's reference input by design), so it is printed
*   beside psrr_db and judged by no row.
*   A_dm      VOUT per volt of a differential input, a series source VDM in the OTA's
*             non-inverting (VCM) input: the loop's gain for an input-referred error, about
*             1 + C_SUM/Cf while integrating.
*   supply    VOUT and VCM per volt on VDDA, with everything on VDDA rippling: OTA, bias, column
*             and the IREF source and its reference diode.
* The AC runs and the arithmetic are in psrr_figures.inc, shared with the known-answer decks
* tests/cases/psrr_*.sp (tests/psrr_figures.test). a_dm_db is A_dm; a_cmp_db and a_vout_db are
* |VOUT - VCM| and |VOUT| per volt of VDDA; all in dB.
* The loop is integrating (RST low, 16 weights 1, AE and PED high): this is the state in which
* supply ripple turns into charge on Cf and then into counts; in reset the switch shorts Cf
* and only the OTA's follower rejection shows. The operating point: 1 GOhm across Cf and an
* ideal DC current IDC into SUM cancelling the 17 branches and every other DC current at SUM
* (chiefly the dummy switch's gate current, 1.4 nA at ff_hot, 1 mV a pA through 1 GOhm),
* stepped on VOUT itself until VOUT = VCM + 0.1 V within 1 mV; a trim that misses stops the run
* before any figure.
* op_*: drain currents of the integrator's devices at this operating point (the macro's bias),
* in uA, read by device name from the integrator's schematic; op_dummy_gate_na is the gate
* current of the dummy switch XSWD into SUM, in nA.

* SUPPLIES
VDDA vdda 0 dc {vdd} ac 0
VSSA vssa 0 0

* IREF, 2 uA from a PMOS mirror on VDDA; VREF carries the reference diode's own current
IREFB irg 0 2u
VREF vdda vref 0
XIRD irg irg vref vref sg13_lv_pmos w=2u l=4u
XIR iref_m irg vdda vdda sg13_lv_pmos w=2u l=4u
VIREF iref_m iref 0

* CONTROLS, DC: every cell written to 1 and held by its word line, full-scale integration
VWL wl 0 {vdig}
VD d 0 {vdig}
VWE we 0 {vdig}
VPD pd 0 0
VASSIST assist 0 0
VDEINT deint 0 0
VRST rst 0 {vdig}
VAE ae 0 {vdig}
VPED ped 0 {vdig}

* BLOCKS, connected as in the macro; VBR reads the branches' current
xcol sumc dump vbn vcasu ae ae ae ae ae ae ae ae ae ae ae ae ae ae ae ae ped
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl d we vdda vssa dewcim_column
VBR sum sumc 0
xbias iref pd deint assist sum dump vbn vcasu vcm ibo vdda vssa dewcim_bias
xint sum vcmi vout rst pd ibo vdda vssa dewcim_integrator
* differential input: in series with the OTA's VCM input only
VDM vcmi vcm dc 0 ac 0

* LOADS: estimates of the runs between blocks (the column's own wiring is in its extraction)
* and the comparator's input
CW_SUM sum vssa 22f
CW_VOUT vout vssa 15f
CW_VBN vbn vssa 15f
CW_VCASU vcasu vssa 5f
CW_VCM vcm vssa 30f
CW_IBO ibo vssa 10f
CCMP vout vssa 10f

* DC PATH FOR THE OPERATING POINT
RDC vout sum 1g
IDC 0 sum dc 0

.options sparse
.control
set num_threads=1
* first guess: the branch current, with the loop closed by the reset switch
op
let idcn = i(vbr)
alter idc dc = idcn
* integrating: step IDC on VOUT's distance from VCM + 0.1 V (1 mV a pA through 1 GOhm; the
* other conductances at SUM make each step fall short, never overshoot)
alter vrst dc = 0
repeat 12
  op
  let idcn = @idc[dc] - (0.1 + v(vcm) - v(vout)) / 1e9
  alter idc dc = idcn
end
op
let vout_op = v(vout)
let vcm_op = v(vcm)
let trim_mv = 1000 * (v(vout) - v(vcm) - 0.1)
echo "vout_op_v = $&vout_op"
echo "vcm_op_v = $&vcm_op"
if abs(trim_mv) gt 1
  echo "psrr: VOUT missed VCM + 0.1 V by $&trim_mv mV after the trim, no figures"
  quit
end
* the integrator's currents at this operating point
let op_ibo_ua = 1e6 * @n.xint.xmpb.nsg13_lv_pmos[ids]
let op_vbn2_ua = 1e6 * @n.xint.xmnb.nsg13_lv_nmos[ids]
let op_vcn_ua = 1e6 * @n.xint.xmnc.nsg13_lv_nmos[ids]
let op_vcp_ua = 1e6 * @n.xint.xmpc.nsg13_lv_pmos[ids]
let op_tail_ua = 1e6 * @n.xint.xmt.nsg13_lv_pmos[ids]
let op_pair_ua = 1e6 * @n.xint.xm2.nsg13_lv_pmos[ids]
let op_sink_ua = 1e6 * @n.xint.xmn4.nsg13_lv_nmos[ids]
let op_cascode_ua = 1e6 * @n.xint.xmn6.nsg13_lv_nmos[ids]
let op_mirror_ua = 1e6 * @n.xint.xmp4.nsg13_lv_pmos[ids]
let op_dummy_gate_na = 1e9 * @n.xint.xswd.nsg13_lv_nmos[ige]
echo "op_ibo_ua = $&op_ibo_ua"
echo "op_vbn2_ua = $&op_vbn2_ua"
echo "op_vcn_ua = $&op_vcn_ua"
echo "op_vcp_ua = $&op_vcp_ua"
echo "op_tail_ua = $&op_tail_ua"
echo "op_pair_ua = $&op_pair_ua"
echo "op_sink_ua = $&op_sink_ua"
echo "op_cascode_ua = $&op_cascode_ua"
echo "op_mirror_ua = $&op_mirror_ua"
echo "op_dummy_gate_na = $&op_dummy_gate_na"
.endc
* the AC runs at 1 MHz and the figures
.include psrr_figures.inc
.end
