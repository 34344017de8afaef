* toy integrating loop for the shared integrating operating point (command_bench.tcl):
* an ideal amplifier of gain 1e4 from VCM - SUM to VOUT, a reset switch between VOUT and SUM
* driven by RST, 1.6 uA of branch current out of SUM through VBR and 0.22 nA of other current
* into SUM. The test adds RDC and the control lines; VOUT must end 0.1 V above VCM.
VCM vcm 0 0.44
VRST rst 0 1.2
S1 vout sum rst 0 swmod
.model swmod sw vt=0.6 vh=0.01 ron=1k roff=1e15
E1 vout 0 vcm sum 1e4
VBR sum sumc 0
IBR sumc 0 1.6u
ILK 0 sum 0.22n
IDC 0 sum dc 0
