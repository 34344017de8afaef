.subckt dewcim_bias IREF PD DEINT ASSIST SUM DUMP VBN VCASU VCM IBO VDDA VSSA

* CONTROL INVERTERS
XIP1 PDB PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XIN1 PDB PD VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XIP2 DEINTB DEINT VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XIN2 DEINTB DEINT VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XIP3 ASSISTB ASSIST VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XIN3 ASSISTB ASSIST VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u

* REFERENCE DIODE
* IREF is opened in power-down so that the bench's source carries almost nothing
XSREF IREF PDB VBN VSSA sg13_lv_nmos w=2u l=0.13u
* twenty unit devices, each identical to a column unit: Iu = IREF/20 at the unit's own geometry
XR0 VBN VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR1 VBN VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR2 VBN VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR3 VBN VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR4 VBN VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR5 VBN VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR6 VBN VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR7 VBN VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR8 VBN VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR9 VBN VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR10 VBN VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR11 VBN VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR12 VBN VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR13 VBN VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR14 VBN VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR15 VBN VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR16 VBN VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR17 VBN VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR18 VBN VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR19 VBN VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u

* DE-INTEGRATION LEG, EIGHT UNIT BRANCHES
* separate instances, each a copy of a column unit with its cascode, so the 8:1 ratio matches
XL0 LS0 VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XLC0 PGL VCASU LS0 VSSA sg13_lv_nmos w=0.5u l=1u
XL1 LS1 VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XLC1 PGL VCASU LS1 VSSA sg13_lv_nmos w=0.5u l=1u
XL2 LS2 VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XLC2 PGL VCASU LS2 VSSA sg13_lv_nmos w=0.5u l=1u
XL3 LS3 VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XLC3 PGL VCASU LS3 VSSA sg13_lv_nmos w=0.5u l=1u
XL4 LS4 VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XLC4 PGL VCASU LS4 VSSA sg13_lv_nmos w=0.5u l=1u
XL5 LS5 VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XLC5 PGL VCASU LS5 VSSA sg13_lv_nmos w=0.5u l=1u
XL6 LS6 VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XLC6 PGL VCASU LS6 VSSA sg13_lv_nmos w=0.5u l=1u
XL7 LS7 VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XLC7 PGL VCASU LS7 VSSA sg13_lv_nmos w=0.5u l=1u
* long devices leak with their gates at VSSA at ff_hot: short switches open these branches in PD
XSPG PG PDB PGL VSSA sg13_lv_nmos w=2u l=0.13u
* cascode gate: two diodes at 100 nA put the sources' drains about 0.25 V up
XREP1 VCASU VCASU VREP VSSA sg13_lv_nmos w=0.5u l=1u
XREP2 VREP VREP VSSA VSSA sg13_lv_nmos w=1u l=1u

* PMOS MIRROR, 1:1, LOW-VOLTAGE CASCODE
* diode and source in strong inversion, 40 um2 each for 0.3 % matching
XMPD PX1 PG VDDA VDDA sg13_lv_pmos w=4u l=10u
XMPDC PG VCASP PX1 VDDA sg13_lv_pmos w=4u l=1u
XMPS PX2 PG VDDA VDDA sg13_lv_pmos w=4u l=10u
XMPSC ID VCASP PX2 VDDA sg13_lv_pmos w=4u l=1u
* cascode gate below the mirror's gate line (0.58 V against 0.64 V at tt)
XMPCB VCASP VCASP VDDA VDDA sg13_lv_pmos w=0.3u l=12u
XNCB VCASP VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
* copy feeds the unit cascode's diodes from VBN, not from PG, so no zero-current state exists
XMPR VCASU VCASP VDDA VDDA sg13_lv_pmos w=0.3u l=12u

* DE-INTEGRATION STEERING
* NMOS switches: ID sits near VCM, where a PMOS switch would be off at ss_cold
XDS1 SUM DEINT ID VSSA sg13_lv_nmos w=0.5u l=0.13u
XDS2 DUMP DEINTB ID VSSA sg13_lv_nmos w=0.5u l=0.13u

* OTA BIAS SINK, 1.26 uA at tt (a wide device carries more per width than the narrow reference)
XIBO IBOS VBN VSSA VSSA sg13_lv_nmos w=5u l=20u
XSIB IBO PDB IBOS VSSA sg13_lv_nmos w=1u l=0.13u

* VCM DIVIDER, 0.37 VDDA
* 17:10 in one resistor type, 0.4 uA; the cap holds VCM still against kickback
XVS1 VDDA PD VT VDDA sg13_lv_pmos w=1u l=0.13u
XRT VT VCM VSSA rhigh w=0.5u l=680u
XRB VCM VSSA VSSA rhigh w=0.5u l=400u
XCVCM VCM VSSA cap_cmim w=36u l=36u
* start-up: a 30 x lower divider while ASSIST is high
XVA1 VA1 ASSISTB VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XRTA VA1 VCM VSSA rhigh w=0.5u l=22u
XVA2 VB1 ASSIST VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XRBA VCM VB1 VSSA rhigh w=0.5u l=13u

* DUMP BUFFER
* two-stage OTA in unity gain following VCM, sources up to 3 uA
XDBS VBPS VBN VSSA VSSA sg13_lv_nmos w=5u l=20u
XDBW VBPD PDB VBPS VSSA sg13_lv_nmos w=1u l=0.13u
XDBD VBPD VBPD VDDA VDDA sg13_lv_pmos w=2u l=2u
XDBT DT VBPD VDDA VDDA sg13_lv_pmos w=4u l=2u
XDB1 DM1 DUMP DT VDDA sg13_lv_pmos w=4u l=1u
XDB2 DM2 VCM DT VDDA sg13_lv_pmos w=4u l=1u
XDB3 DM1 DM1 VSSA VSSA sg13_lv_nmos w=1u l=2u
XDB4 DM2 DM1 VSSA VSSA sg13_lv_nmos w=1u l=2u
XDBO DUMP DM2 VSSA VSSA sg13_lv_nmos w=2u l=1u
XDBL DUMP VBPD VDDA VDDA sg13_lv_pmos w=6u l=2u
XDCC DM2 DUMP cap_cmim w=6u l=6u

* START-UP ASSISTS
* about 20 uA into VBN and out of PG while ASSIST is high, released before WAKE ends
XAS1 VBN ASSISTB VDDA VDDA sg13_lv_pmos w=1u l=1u
XAS2 PG ASSIST VSSA VSSA sg13_lv_nmos w=0.3u l=1u

* POWER-DOWN CLAMPS
XC1 VBN PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XC2 VCASU PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XC3 PG PDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XC4 VCASP PDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XC5 VBPD PDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XC6 DM2 PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
.ends dewcim_bias
