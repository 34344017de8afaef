dewcim operating-point currents: the figures that the netlists' comments state

* Bias, column, integrator and comparator as in the macro, awake and idle: PD and ASSIST low,
* RST (and so CLR) high, DEINT, every activation and the pedestal low, CLKC low (precharge).
* One operating point; each device's drain current is printed as i_<block>_<device>_ua.
* Device currents are read by name, so run it on the schematics (signoff sim --schematic).

* SUPPLIES
VDDA vdda 0 {vdd}
VSSA vssa 0 0

* IREF, 2 uA from a PMOS mirror on VDDA; its reference diode has a supply of its own
IREFB irg 0 2u
VREF vref 0 {vdd}
XIRD irg irg vref vref sg13_lv_pmos w=2u l=4u
XIR iref_m irg vdda vdda sg13_lv_pmos w=2u l=4u
VIREF iref_m iref 0

* CONTROLS, held
VRST rst 0 {vdig}
VLOW low 0 0

* BLOCKS
xcol sum dump vbn vcasu low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low vdda vssa
+ dewcim_column
xbias iref low low low sum dump vbn vcasu vcm ibo vdda vssa dewcim_bias
xint sum vcm vout rst low ibo vdda vssa dewcim_integrator
xcmp vout vcm low rst cmp low ibo vdda vssa dewcim_comparator

.control
set num_threads=1
op
* column: a cell's unit source and the pedestal's
let i_column_xsrc_0_ua = abs(@n.xcol.xsrc_0.nsg13_lv_nmos[ids]) * 1e6
let i_column_xpsrc_ua = abs(@n.xcol.xpsrc.nsg13_lv_nmos[ids]) * 1e6
* bias: the IREF pin, one reference device, the OTA bias sink
let i_bias_iref_ua = i(viref) * 1e6
let i_bias_xr0_ua = abs(@n.xbias.xr0.nsg13_lv_nmos[ids]) * 1e6
let i_bias_xibo_ua = abs(@n.xbias.xibo.nsg13_lv_nmos[ids]) * 1e6
* integrator: its IBO diode, whose gate the comparator's tail shares
let i_int_xmpb_ua = abs(@n.xint.xmpb.nsg13_lv_pmos[ids]) * 1e6
* comparator: the preamplifier's tail, its pair and loads
let i_cmp_xpt_ua = abs(@n.xcmp.xpt.nsg13_lv_pmos[ids]) * 1e6
let i_cmp_xp1_ua = abs(@n.xcmp.xp1.nsg13_lv_pmos[ids]) * 1e6
let i_cmp_xp2_ua = abs(@n.xcmp.xp2.nsg13_lv_pmos[ids]) * 1e6
let i_cmp_xpl1_ua = abs(@n.xcmp.xpl1.nsg13_lv_nmos[ids]) * 1e6
* voltages that set the copy ratios: the unit sources' drains against VBN, XPT against XMPB
let v_vbn_v = v(vbn)
let v_column_xs0_v = v(xcol.xs0)
let v_column_ps0_v = v(xcol.ps0)
let v_cmp_ps_v = v(xcmp.ps)
let v_cmp_pt_v = v(xcmp.pt)
let v_ibo_v = v(ibo)
let v_int_vds_xmpb_v = v(vdda) - v(ibo)
let v_cmp_vds_xpt_v = v(xcmp.ps) - v(xcmp.pt)
echo "i_column_xsrc_0_ua = $&i_column_xsrc_0_ua"
echo "i_column_xpsrc_ua = $&i_column_xpsrc_ua"
echo "i_bias_iref_ua = $&i_bias_iref_ua"
echo "i_bias_xr0_ua = $&i_bias_xr0_ua"
echo "i_bias_xibo_ua = $&i_bias_xibo_ua"
echo "i_int_xmpb_ua = $&i_int_xmpb_ua"
echo "i_cmp_xpt_ua = $&i_cmp_xpt_ua"
echo "i_cmp_xp1_ua = $&i_cmp_xp1_ua"
echo "i_cmp_xp2_ua = $&i_cmp_xp2_ua"
echo "i_cmp_xpl1_ua = $&i_cmp_xpl1_ua"
echo "v_vbn_v = $&v_vbn_v"
echo "v_column_xs0_v = $&v_column_xs0_v"
echo "v_column_ps0_v = $&v_column_ps0_v"
echo "v_cmp_ps_v = $&v_cmp_ps_v"
echo "v_cmp_pt_v = $&v_cmp_pt_v"
echo "v_ibo_v = $&v_ibo_v"
echo "v_int_vds_xmpb_v = $&v_int_vds_xmpb_v"
echo "v_cmp_vds_xpt_v = $&v_cmp_vds_xpt_v"
.endc
.end
