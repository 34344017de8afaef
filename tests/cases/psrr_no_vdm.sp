* psrr known answer, garbled: the stand-in of psrr_known.sp with no source VDM; no figure may print
VDDA vdda 0 dc 1.2 ac 0
EVT vt 0 vdda 0 0.37
RV vt vcm 1k
CV vcm 0 159.15494p
EDM vout x vcm vcm 1.05
ESUP x 0 vdda 0 0.38
.include ../../benches/psrr_figures.inc
.end
