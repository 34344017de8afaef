* psrr known answer: linear sources with set transfers at 1 MHz (tests/psrr_figures.test)
*
* VCM = 0.37 VDDA through a 1 MHz pole: 0.185 - 0.185j per volt at 1 MHz
* VOUT = 1.05 (VCMI - VCM) + 0.38 VDDA, VCMI = VCM + VDM
* So A_dm = 1.05, VOUT = 0.38 and VOUT - VCM = 0.195 + 0.185j per volt of VDDA.
VDDA vdda 0 dc 1.2 ac 0
EVT vt 0 vdda 0 0.37
RV vt vcm 1k
CV vcm 0 159.15494p
VDM vcmi vcm dc 0 ac 0
EDM vout x vcmi vcm 1.05
ESUP x 0 vdda 0 0.38
.include ../../benches/psrr_figures.inc
.end
