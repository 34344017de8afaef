.subckt dewcim_integrator SUM VCM VOUT RST PD IBO VDDA VSSA

* POWER-DOWN CONTROL
XPDI1 PDB PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XPDI2 PDB PD VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u

* BIAS FROM IBO, 1.26 uA sunk by dewcim_bias (currents here: integrating, tt, in the macro's bias;
* the psrr bench prints them as op_*)
* PMOS reference diode
XMPB IBO IBO VDDA VDDA sg13_lv_pmos w=4u l=2u
* PMOS copies, 1.27 to 1.28 uA: NMOS sink diode and the two cascode gate stacks
XMPB1 VBN2 IBO VDDA VDDA sg13_lv_pmos w=4u l=2u
XMNB VBN2 VBN2 VSSA VSSA sg13_lv_nmos w=2u l=2u
XMPB2 VCN IBO VDDA VDDA sg13_lv_pmos w=4u l=2u
* weak NMOS diode lifts VCN 0.27 V above VBN2 for the cascodes
XMNC VCN VCN VSSA VSSA sg13_lv_nmos w=0.3u l=5u
* copy of XMNB for VCP's stack, 1.35 uA (at a higher Vds than XMNB's)
XMNB3 VCPS VBN2 VSSA VSSA sg13_lv_nmos w=2u l=2u
* short-channel switch: the long sink leaks with its gate at VSSA at ff_hot
XSWC VCP PDB VCPS VSSA sg13_lv_nmos w=1u l=0.13u
* weak PMOS diode puts VCP 0.16 V below the mirror gate
XMPC VCP VCP VDDA VDDA sg13_lv_pmos w=0.5u l=4u
* about 0.5 pF to VDDA: VCP follows a supply step, else the output cascode's current moves VOUT
XCVCP VDDA VCP VDDA VDDA sg13_lv_pmos w=5u l=8u

* INPUT PAIR AND TAIL
* tail, wide for a small Vds,sat at ss_cold: 4.28 uA, 3.4 times the diode for 6 times its width
* (narrow-width effect: the 4 um diode's |Vt| is the lower)
XMT TAIL IBO VDDA VDDA sg13_lv_pmos w=24u l=2u
* long L, weak inversion, 2.14 uA each; SUM on the output side. Bulk on TAIL, so that the gates'
* capacitance to the well does not couple VDDA into SUM
XM1 F1 VCM TAIL TAIL sg13_lv_pmos w=20u l=1u
XM2 F2 SUM TAIL TAIL sg13_lv_pmos w=20u l=1u
* about 0.25 pF holds TAIL against the tail's capacitance to VDDA; larger, TAIL remembers the
* length of the last reset
XCT VSSA TAIL VSSA VSSA sg13_lv_nmos w=2.5u l=8u

* FOLDING SINKS AND CASCODES
* 9.79 uA each: 7.6 times XMNB for 5 times its width (narrow-width effect: the 2 um diode's Vt is
* the higher); 2.14 from the pair, 7.65 down the cascode branch
XMN3 F1 VBN2 VSSA VSSA sg13_lv_nmos w=10u l=2u
XMN4 F2 VBN2 VSSA VSSA sg13_lv_nmos w=10u l=2u
XMN5 MIRD VCN F1 VSSA sg13_lv_nmos w=4u l=0.5u
XMN6 VOUT VCN F2 VSSA sg13_lv_nmos w=4u l=0.5u

* TOP CASCODE MIRROR, LOW-VOLTAGE TYPE, 7.65 uA a side
XMP3 T1 MIRD VDDA VDDA sg13_lv_pmos w=4u l=2u
XMP4 T2 MIRD VDDA VDDA sg13_lv_pmos w=4u l=2u
XMP5 MIRD VCP T1 VDDA sg13_lv_pmos w=4u l=0.5u
XMP6 VOUT VCP T2 VDDA sg13_lv_pmos w=4u l=0.5u

* POWER-DOWN CLAMPS (gates to their off rails)
* MIRD is left free: a clamp there fed the folding stack's leakage
XPC1 IBO PDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XPC3 VCP PDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XPC4 VBN2 PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XPC5 VCN PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u

* FEEDBACK CAPACITOR AND RESET
* 2.2 pF at 1.5 fF/um2; top plate on VOUT keeps SUM's parasitic small
XCF VOUT SUM cap_cmim w=38.3u l=38.3u
* L = 1 um for a low Vt at ss_cold; R_on 0.71 kOhm there (reset bench)
XSW VOUT RST SUM VSSA sg13_lv_nmos w=8u l=1u
* dummy on SUM, half the switch's area, turned on by RSTB as the switch turns off: it takes
* back the half of the switch's channel charge that lands on SUM, and its own charge moves
* with the gate swing and VCM as the switch's does
XSWD SUM RSTB SUM VSSA sg13_lv_nmos w=4u l=1u
* its driver lags RST, so the dummy's channel forms after the switch is open and all of its
* charge comes from SUM, not through the switch from the OTA; L = 0.2 um for its power-down
* leakage. Integrating, its gate current flows into SUM (0.15 nA here, 1.4 nA at ff_hot)
XRDP RSTB RST VDDA VDDA sg13_lv_pmos w=0.6u l=0.2u
XRDN RSTB RST VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
.ends dewcim_integrator
