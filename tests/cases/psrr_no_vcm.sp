* psrr known answer, garbled: the stand-in of psrr_known.sp with no node vcm; no figure may print
VDDA vdda 0 dc 1.2 ac 0
EVT vt 0 vdda 0 0.37
RV vt vc 1k
CV vc 0 159.15494p
VDM vcmi vc dc 0 ac 0
EDM vout x vcmi vc 1.05
ESUP x 0 vdda 0 0.38
.include ../../benches/psrr_figures.inc
.end
