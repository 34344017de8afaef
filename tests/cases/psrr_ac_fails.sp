* psrr known answer, garbled: the stand-in of psrr_known.sp with two sources across one node, so
* neither AC run finds an operating point; no figure may print. As in the bench, a plot with
* vout and vcm is current when the figures' AC runs start (values the bench's trim could leave).
VDDA vdda 0 dc 1.2 ac 0
VBAD vdda 0 dc 1.0
EVT vt 0 vdda 0 0.37
RV vt vcm 1k
CV vcm 0 159.15494p
VDM vcmi vcm dc 0 ac 0
EDM vout x vcmi vcm 1.05
ESUP x 0 vdda 0 0.38
.control
setplot new
let vout = 0.54
let vcm = 0.44
.endc
.include ../../benches/psrr_figures.inc
.end
