* dewcim bias: start-up of every bias line from power-down to the end of WAKE
*
* Bias + column + integrator from the power-down state. The PD pin is released at 20 ns; the
* controller's synchroniser turns that into the analog release and ASSIST on the third clock
* edge (45 ns), ASSIST lasts 50 clocks and WAKE 100, so the zero frame starts at 1045 ns,
* 1.025 us after the release. The run goes on through the zero frame's 4-clock reset.
* Each line's final value is an operating point with PD and ASSIST low; its band is its move
* for a 0.2 % change of current: for VBN, PG and IBO that is their move for IREF up 0.2 %,
* from a second operating point. The cascode gates VCASU and VCASP and the references VCM
* and DUMP carry no current of their own, so they get a fixed 1 mV (0.27 count on VCM).
* t_settle_NAME_us is the last time the line lies outside its band, from the release; a line
* still outside at the end of the run reads 99. t_settle_us is the worst of them.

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

* PD AND ASSIST, controller timing, 100 ps edges through 1 kOhm
* VPDX lifts PD's source to 0 V for the final operating point
Vs_pd s_pd0 0 pwl(0 {vdig} 45n {vdig} 45.1n 0)
VPDX s_pd s_pd0 dc 0
Rs_pd s_pd pd 1k
Vs_assist s_assist 0 pwl(0 0 45n 0 45.1n {vdig} 545n {vdig} 545.1n 0)
Rs_assist s_assist assist 1k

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
* every cell holds a 1, set on both sides of its latch: with Q alone held, the power-down
* operating point had to find QB through the latch's loop at -40 C and fell back on ngspice's
* transient method (ss_cold)
.ic v(xcol.q0)={vdd} v(xcol.q1)={vdd} v(xcol.q2)={vdd} v(xcol.q3)={vdd} v(xcol.q4)={vdd}
+ v(xcol.q5)={vdd} v(xcol.q6)={vdd} v(xcol.q7)={vdd} v(xcol.q8)={vdd} v(xcol.q9)={vdd}
+ v(xcol.q10)={vdd} v(xcol.q11)={vdd} v(xcol.q12)={vdd} v(xcol.q13)={vdd} v(xcol.q14)={vdd}
+ v(xcol.q15)={vdd}
.ic v(xcol.qb0)=0 v(xcol.qb1)=0 v(xcol.qb2)=0 v(xcol.qb3)=0 v(xcol.qb4)=0 v(xcol.qb5)=0
+ v(xcol.qb6)=0 v(xcol.qb7)=0 v(xcol.qb8)=0 v(xcol.qb9)=0 v(xcol.qb10)=0 v(xcol.qb11)=0
+ v(xcol.qb12)=0 v(xcol.qb13)=0 v(xcol.qb14)=0 v(xcol.qb15)=0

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

.control
set num_threads=1
* FINAL VALUES AND BANDS: operating points awake (op1) and with IREF 0.2 % up (op2)
option reltol=1e-6 abstol=1e-15 vntol=1e-9
let vneg = -vlogic
alter vpdx = $&vneg
op
alter irefb = 2.004u
op
alter irefb = 2u
alter vpdx = 0
option reltol=1e-5 abstol=1e-14 vntol=1e-7

* START-UP
save v(vbn) v(xbias.pg) v(vcasu) v(xbias.vcasp) v(ibo) v(vcm) v(dump)
tran 0.5n 1065n
let n_last = length(time) - 1
let t_settle_us = 0
let band_vbn = abs(op2.v(vbn) - op1.v(vbn))
let final_vbn = op1.v(vbn)
let out_vbn = time * (abs(v(vbn) - final_vbn) gt band_vbn)
let ts_vbn = (vecmax(out_vbn) - 20e-9) * 1e6
if abs(v(vbn)[n_last] - final_vbn) gt band_vbn
  let ts_vbn = 99
end
if ts_vbn gt t_settle_us
  let t_settle_us = ts_vbn
end
let final_vbn_mv = final_vbn * 1e3
let band_vbn_mv = band_vbn * 1e3
echo "final_vbn_mv = $&final_vbn_mv"
echo "band_vbn_mv = $&band_vbn_mv"
echo "t_settle_vbn_us = $&ts_vbn"
let band_pg = abs(op2.v(xbias.pg) - op1.v(xbias.pg))
let final_pg = op1.v(xbias.pg)
let out_pg = time * (abs(v(xbias.pg) - final_pg) gt band_pg)
let ts_pg = (vecmax(out_pg) - 20e-9) * 1e6
if abs(v(xbias.pg)[n_last] - final_pg) gt band_pg
  let ts_pg = 99
end
if ts_pg gt t_settle_us
  let t_settle_us = ts_pg
end
let final_pg_mv = final_pg * 1e3
let band_pg_mv = band_pg * 1e3
echo "final_pg_mv = $&final_pg_mv"
echo "band_pg_mv = $&band_pg_mv"
echo "t_settle_pg_us = $&ts_pg"
let band_ibo = abs(op2.v(ibo) - op1.v(ibo))
let final_ibo = op1.v(ibo)
let out_ibo = time * (abs(v(ibo) - final_ibo) gt band_ibo)
let ts_ibo = (vecmax(out_ibo) - 20e-9) * 1e6
if abs(v(ibo)[n_last] - final_ibo) gt band_ibo
  let ts_ibo = 99
end
if ts_ibo gt t_settle_us
  let t_settle_us = ts_ibo
end
let final_ibo_mv = final_ibo * 1e3
let band_ibo_mv = band_ibo * 1e3
echo "final_ibo_mv = $&final_ibo_mv"
echo "band_ibo_mv = $&band_ibo_mv"
echo "t_settle_ibo_us = $&ts_ibo"
let band_vcasu = 1e-3
let final_vcasu = op1.v(vcasu)
let out_vcasu = time * (abs(v(vcasu) - final_vcasu) gt band_vcasu)
let ts_vcasu = (vecmax(out_vcasu) - 20e-9) * 1e6
if abs(v(vcasu)[n_last] - final_vcasu) gt band_vcasu
  let ts_vcasu = 99
end
if ts_vcasu gt t_settle_us
  let t_settle_us = ts_vcasu
end
let final_vcasu_mv = final_vcasu * 1e3
let band_vcasu_mv = band_vcasu * 1e3
echo "final_vcasu_mv = $&final_vcasu_mv"
echo "band_vcasu_mv = $&band_vcasu_mv"
echo "t_settle_vcasu_us = $&ts_vcasu"
let band_vcasp = 1e-3
let final_vcasp = op1.v(xbias.vcasp)
let out_vcasp = time * (abs(v(xbias.vcasp) - final_vcasp) gt band_vcasp)
let ts_vcasp = (vecmax(out_vcasp) - 20e-9) * 1e6
if abs(v(xbias.vcasp)[n_last] - final_vcasp) gt band_vcasp
  let ts_vcasp = 99
end
if ts_vcasp gt t_settle_us
  let t_settle_us = ts_vcasp
end
let final_vcasp_mv = final_vcasp * 1e3
let band_vcasp_mv = band_vcasp * 1e3
echo "final_vcasp_mv = $&final_vcasp_mv"
echo "band_vcasp_mv = $&band_vcasp_mv"
echo "t_settle_vcasp_us = $&ts_vcasp"
let band_vcm = 1e-3
let final_vcm = op1.v(vcm)
let out_vcm = time * (abs(v(vcm) - final_vcm) gt band_vcm)
let ts_vcm = (vecmax(out_vcm) - 20e-9) * 1e6
if abs(v(vcm)[n_last] - final_vcm) gt band_vcm
  let ts_vcm = 99
end
if ts_vcm gt t_settle_us
  let t_settle_us = ts_vcm
end
let final_vcm_mv = final_vcm * 1e3
let band_vcm_mv = band_vcm * 1e3
echo "final_vcm_mv = $&final_vcm_mv"
echo "band_vcm_mv = $&band_vcm_mv"
echo "t_settle_vcm_us = $&ts_vcm"
let band_dump = 1e-3
let final_dump = op1.v(dump)
let out_dump = time * (abs(v(dump) - final_dump) gt band_dump)
let ts_dump = (vecmax(out_dump) - 20e-9) * 1e6
if abs(v(dump)[n_last] - final_dump) gt band_dump
  let ts_dump = 99
end
if ts_dump gt t_settle_us
  let t_settle_us = ts_dump
end
let final_dump_mv = final_dump * 1e3
let band_dump_mv = band_dump * 1e3
echo "final_dump_mv = $&final_dump_mv"
echo "band_dump_mv = $&band_dump_mv"
echo "t_settle_dump_us = $&ts_dump"
echo "t_settle_us = $&t_settle_us"
.endc
.end
