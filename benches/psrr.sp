* dewcim psrr: integrator supply rejection at 1 MHz, integrating at full scale
*
* psrr_db = 20 log10(A_dm / A_supply) at 1 MHz, both transfers to VOUT in the same closed loop:
*   A_dm      VOUT per volt of a differential input, a series source VDM in the OTA's
*             non-inverting (VCM) input: the loop's gain for an input-referred error,
*             about 1 + C_SUM/Cf while integrating.
*   A_supply  VOUT per volt on VDDA, with everything on VDDA rippling: OTA, bias, column and
*             the IREF source and its reference diode.
* So psrr_db is the supply ripple referred to the OTA's input. psrr_cmp_db refers instead the
* ripple of VOUT - VCM, what the comparator sees (VCM follows VDDA through its divider).
* The loop is integrating (RST low, 16 weights 1, AE and PED high): this is the state in which
* supply ripple turns into charge on Cf and then into counts; in reset the switch shorts Cf
* and only the OTA's follower rejection shows. The operating point: 1 GOhm across Cf and an
* ideal DC current IDC into SUM cancelling the 17 branches, VOUT trimmed to VCM + 0.1 V.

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
* branch current with the loop closed by the reset switch; again with IDC carrying it
op
let idcn = i(vbr)
alter idc dc = idcn
op
* integrating: IDC cancels the branches, less what puts VOUT at VCM + 0.1 V
let idcn = i(vbr) - (0.1 + v(vcm) - v(sum)) / 1e9
alter vrst dc = 0
repeat 4
  alter idc dc = idcn
  op
  let idcn = i(vbr) - (0.1 + v(vcm) - v(sum)) / 1e9
end
alter idc dc = idcn
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"
* differential gain
alter vdm acmag = 1
ac lin 1 1e6 1e6
let a_dm = mag(v(vout))
set dmplot = $curplot
* supply gain
alter vdm acmag = 0
alter vdda acmag = 1
ac lin 1 1e6 1e6
let a_sup = mag(v(vout))
let a_cmp = mag(v(vout) - v(vcm))
let psrr = 20 * log10({$dmplot}.a_dm / a_sup)
let psrr_cmp = 20 * log10({$dmplot}.a_dm / a_cmp)
let a_dm_db = 20 * log10({$dmplot}.a_dm)
let a_sup_db = 20 * log10(a_sup)
echo "a_dm_db = $&a_dm_db"
echo "a_supply_db = $&a_sup_db"
echo "psrr_cmp_db = $&psrr_cmp"
echo "psrr_db = $&psrr"
.endc
.end
