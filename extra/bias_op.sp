* dewcim bias: operating-point currents of dewcim_bias, for the comments beside its devices
*
* Not a sign-off bench (no row reads it): the bias bench's circuit (bias, column, integrator in
* reset, the macro's wire estimates) held awake with ASSIST low, then with ASSIST high for the
* start-up loop. Prints each branch's drain current in nA, as the devices' own ids.
*   signoff sim extra/bias_op.toml bias_op --corner tt --samples 0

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


* HELD INPUTS: integrator in reset, no de-integration, every activation and the pedestal low
Vs_rst s_rst 0 {vdig}
Rs_rst s_rst rst 1k
Vs_low s_low 0 0
Rs_deint s_low deint 1k
Rs_ae s_low ae 1k
Rs_ped s_low ped 1k
Rs_wl s_low wl 1k
Rs_d s_low d 1k
Rs_we s_low we 1k

* BLOCKS
xcol sum dump vbn vcasu ae ae ae ae ae ae ae ae ae ae ae ae ae ae ae ae
+ ped wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl d we vdda vssa dewcim_column
xbias iref pd deint assist sum dump vbn vcasu vcm ibo vdda vssa dewcim_bias
xint sum vcm vout rst pd ibo vdda vssa dewcim_integrator

* LOADS: wire estimates as in the macro netlist (runs between blocks; the column's own wiring
* comes with its extraction), the comparator's inputs on VOUT and VCM
CW_SUM sum vssa 22f
CW_DUMP dump vssa 15f
CW_VBN vbn vssa 15f
CW_VCASU vcasu vssa 5f
CW_VCM vcm vssa 30f
CW_VOUT vout vssa 15f
CW_IBO ibo vssa 10f
CW_RST rst vss 20f
CW_DEINT deint vss 15f
CW_PDA pd vss 30f
CCMP_INP vout vssa 10f
CCMP_INN vcm vssa 10f

.csparam vlogic={vdig}
* PD and ASSIST as DC sources: awake, ASSIST low
Vs_pd s_pd 0 0
Rs_pd s_pd pd 1k
Vs_assist s_assist 0 0
Rs_assist s_assist assist 1k

.control
set num_threads=1
op
let i_iref_na = i(viref) * 1e9
let i_ref_unit_na = @n.xbias.xr0.nsg13_lv_nmos[ids] * 1e9
let i_leg_branch_na = @n.xbias.xl0.nsg13_lv_nmos[ids] * 1e9
let i_leg_na = @n.xbias.xspg.nsg13_lv_nmos[ids] * 1e9
let i_mirror_diode_na = @n.xbias.xmpd.nsg13_lv_pmos[ids] * 1e9
let i_mirror_out_na = @n.xbias.xmps.nsg13_lv_pmos[ids] * 1e9
let i_vcasp_na = @n.xbias.xncb.nsg13_lv_nmos[ids] * 1e9
let i_vcasu_na = @n.xbias.xvu1.nsg13_lv_pmos[ids] * 1e9
let i_vcasu_rep_na = @n.xbias.xrep0.nsg13_lv_nmos[ids] * 1e9
let i_ibo_na = @n.xbias.xibo.nsg13_lv_nmos[ids] * 1e9
let i_vcm_na = @n.xbias.xvs1.nsg13_lv_pmos[ids] * 1e9
let i_dump_bias_na = @n.xbias.xdbs.nsg13_lv_nmos[ids] * 1e9
let i_dump_tail_na = @n.xbias.xdbt.nsg13_lv_pmos[ids] * 1e9
let i_dump_out_sink_na = @n.xbias.xdbo.nsg13_lv_nmos[ids] * 1e9
let i_dump_out_source_na = @n.xbias.xdbl.nsg13_lv_pmos[ids] * 1e9
echo "i_iref_na = $&i_iref_na"
echo "i_ref_unit_na = $&i_ref_unit_na"
echo "i_leg_branch_na = $&i_leg_branch_na"
echo "i_leg_na = $&i_leg_na"
echo "i_mirror_diode_na = $&i_mirror_diode_na"
echo "i_mirror_out_na = $&i_mirror_out_na"
echo "i_vcasp_na = $&i_vcasp_na"
echo "i_vcasu_na = $&i_vcasu_na"
echo "i_vcasu_rep_na = $&i_vcasu_rep_na"
echo "i_ibo_na = $&i_ibo_na"
echo "i_vcm_na = $&i_vcm_na"
echo "i_dump_bias_na = $&i_dump_bias_na"
echo "i_dump_tail_na = $&i_dump_tail_na"
echo "i_dump_out_sink_na = $&i_dump_out_sink_na"
echo "i_dump_out_source_na = $&i_dump_out_source_na"
let v_vbn_mv = v(vbn) * 1e3
let v_ls0_mv = v(xbias.ls0) * 1e3
let v_vcasp_mv = v(xbias.vcasp) * 1e3
let v_pg_mv = v(xbias.pg) * 1e3
let v_dt_mv = v(xbias.dt) * 1e3
let v_vbpd_mv = v(xbias.vbpd) * 1e3
let v_dump_mv = v(dump) * 1e3
echo "v_vbn_mv = $&v_vbn_mv"
echo "v_ls0_mv = $&v_ls0_mv"
echo "v_vcasp_mv = $&v_vcasp_mv"
echo "v_pg_mv = $&v_pg_mv"
echo "v_dt_mv = $&v_dt_mv"
echo "v_vbpd_mv = $&v_vbpd_mv"
echo "v_dump_mv = $&v_dump_mv"
* start-up loop, ASSIST high
alter vs_assist = $&vlogic
op
let i_assist_tail_na = @n.xbias.xat.nsg13_lv_pmos[ids] * 1e9
let i_assist_ref_unit_na = @n.xbias.xr0.nsg13_lv_nmos[ids] * 1e9
let i_assist_vcm_na = @n.xbias.xva1.nsg13_lv_pmos[ids] * 1e9
let x_vbn_mv = (v(xbias.x) - v(vbn)) * 1e3
echo "i_assist_tail_na = $&i_assist_tail_na"
echo "i_assist_ref_unit_na = $&i_assist_ref_unit_na"
echo "i_assist_vcm_na = $&i_assist_vcm_na"
echo "x_vbn_mv = $&x_vbn_mv"
let r_zero_kohm = 1e-3 / @n.xbias.xrz.nsg13_lv_nmos[gds]
echo "r_zero_kohm = $&r_zero_kohm"
.endc
.end
