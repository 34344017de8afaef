.subckt dewcim_bias IREF PD DEINT ASSIST SUM DUMP VBN VCASU VCM IBO VDDA VSSA

* CONTROL INVERTERS
XIP1 PDB PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XIN1 PDB PD VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XIP2 DEINTB DEINT VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XIN2 DEINTB DEINT VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XIP3 ASSISTB ASSIST VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XIN3 ASSISTB ASSIST VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XIP4 PDBB PDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XIN4 PDBB PDB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u

* REFERENCE
* IREF is opened in power-down so that the bench's source carries almost nothing
XSREF IREF PDB X VSSA sg13_lv_nmos w=2u l=0.13u
* twenty unit devices, each identical to a column unit: Iu = IREF/20 at the unit's own geometry.
* Drains on X, joined to VBN by XSJ into a diode once ASSIST falls.
XR0 X VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR1 X VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR2 X VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR3 X VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR4 X VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR5 X VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR6 X VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR7 X VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR8 X VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR9 X VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR10 X VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR11 X VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR12 X VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR13 X VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR14 X VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR15 X VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR16 X VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR17 X VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR18 X VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u
XR19 X VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u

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

* UNIT CASCODE GATE
* A replica of the cascode at the unit's density (ten copies at 1 uA) between two rhigh
* resistors of one width in 3:7, so the sources' drains sit at 0.3 (VDDA - Vgs), 0.21 to
* 0.35 V over the corners: a diode in place of the lower resistor tracked Vt and left 0.13 V
* at ff_hot, where the sources leave saturation and the 8x leg, whose cascodes see a higher
* drain, ran 2.3 % strong.
XVU1 VUT PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XRUT VUT VCASU VSSA rhigh w=0.5u l=245u
XREP0 VCASU VCASU VREP VSSA sg13_lv_nmos w=0.5u l=1u
XREP1 VCASU VCASU VREP VSSA sg13_lv_nmos w=0.5u l=1u
XREP2 VCASU VCASU VREP VSSA sg13_lv_nmos w=0.5u l=1u
XREP3 VCASU VCASU VREP VSSA sg13_lv_nmos w=0.5u l=1u
XREP4 VCASU VCASU VREP VSSA sg13_lv_nmos w=0.5u l=1u
XREP5 VCASU VCASU VREP VSSA sg13_lv_nmos w=0.5u l=1u
XREP6 VCASU VCASU VREP VSSA sg13_lv_nmos w=0.5u l=1u
XREP7 VCASU VCASU VREP VSSA sg13_lv_nmos w=0.5u l=1u
XREP8 VCASU VCASU VREP VSSA sg13_lv_nmos w=0.5u l=1u
XREP9 VCASU VCASU VREP VSSA sg13_lv_nmos w=0.5u l=1u
XRUB VREP VSSA VSSA rhigh w=0.5u l=105u

* PMOS MIRROR, 1:1, LOW-VOLTAGE CASCODE
* diode and source in strong inversion, 40 um2 each for 0.3 % matching
XMPD PX1 PG VDDA VDDA sg13_lv_pmos w=4u l=10u
XMPDC PG VCASP PX1 VDDA sg13_lv_pmos w=4u l=1u
XMPS PX2 PG VDDA VDDA sg13_lv_pmos w=4u l=10u
XMPSC ID VCASP PX2 VDDA sg13_lv_pmos w=4u l=1u
* cascode gate below the mirror's gate line (0.58 V against 0.64 V at tt)
XMPCB VCASP VCASP VDDA VDDA sg13_lv_pmos w=0.3u l=12u
XNCB VCASP VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u

* DE-INTEGRATION STEERING
* NMOS switches: ID sits near VCM, where a PMOS switch would be off at ss_cold
XDS1 SUM DEINT ID VSSA sg13_lv_nmos w=0.5u l=0.13u
XDS2 DUMP DEINTB ID VSSA sg13_lv_nmos w=0.5u l=0.13u

* OTA BIAS SINK, 1.26 uA at tt (a wide device carries more per width than the narrow reference)
XIBO IBOS VBN VSSA VSSA sg13_lv_nmos w=5u l=20u
XSIB IBO PDB IBOS VSSA sg13_lv_nmos w=1u l=0.13u

* VCM DIVIDER, 0.37 VDDA
* 17:10 in one resistor type, 6.4 uA: 62 to 170 ns with the cap, which holds VCM still against
* kickback (at 0.4 uA VCM took 1 to 2.7 us and was still 7 mV off at the zero frame)
XVS1 VDDA PD VT VDDA sg13_lv_pmos w=2u l=0.13u
XRT VT VCM VSSA rhigh w=0.5u l=42.5u
XRB VCM VSSA VSSA rhigh w=0.5u l=25u
XCVCM VCM VSSA cap_cmim w=36u l=36u
* start-up: a 2 x lower divider while ASSIST is high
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
* Miller compensation, 0.29 pF with a triode NMOS of about 40 kOhm in series: the first
* 54 fF alone put the unity gain at 36 to 54 MHz, past the output pole on DUMP, 13 to 21 deg
* of margin; now 9 to 14 MHz and 73 deg at ff_hot (dump_stability bench)
XDCC DM2 DCZ cap_cmim w=14u l=14u
XDRZ DCZ PDB DUMP VSSA sg13_lv_nmos w=0.3u l=1.5u

* START-UP LOOP
* While ASSIST is high the reference drains sit on X, apart from VBN, and an OTA follower drives
* VBN after X. X integrates IREF less the reference current, so the loop settles where the twenty
* devices carry IREF exactly, whatever the OTA's offset: the offset only sets X - VBN (+5 mV at
* ss_cold, -3 mV at ff_hot). When ASSIST falls the OTA stops and XSJ closes the diode, which
* moves the drains by that offset alone.
XSJ VBN ASSISTB X VSSA sg13_lv_nmos w=1u l=0.13u
* PMOS pair at VBN's level, tail on only while ASSIST is high
XAT AT ASSISTB VDDA VDDA sg13_lv_pmos w=4u l=1u
XAP1 AD1 AI AT VDDA sg13_lv_pmos w=8u l=2u
XAP2 AO AO AT VDDA sg13_lv_pmos w=8u l=2u
* mirror at L = 2 um: at 8 um its pole cost the loop 12 deg at ss_cold, and at ff_hot its gate
* sat 0.17 V above its output (16 mV of offset)
XAN1 AD1 AD1 AS VSSA sg13_lv_nmos w=16u l=2u
XAN2 AO AD1 AS VSSA sg13_lv_nmos w=16u l=2u
XAS AS ASSIST VSSA VSSA sg13_lv_nmos w=2u l=0.13u
* held low when off: floating, they left awake operating points without a solution
XADC AD1 ASSISTB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XATC AT ASSISTB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XASC AS ASSISTB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XAOC AO ASSISTB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XAIC AI ASSISTB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
* the OTA meets X and VBN through switches, so the charge its gates release as the tail turns
* off stays on AI and AO (gates on VBN moved it by -4 to -12 mV at the join); XAO at 2 um, as
* its 8 kOhm at 1 um with VBN's 4.7 pF was a pole inside the loop
XAI X ASSIST AI VSSA sg13_lv_nmos w=1u l=0.13u
XAO AO ASSIST VBN VSSA sg13_lv_nmos w=2u l=0.13u

* LOOP COMPENSATION
* 1.37 pF behind 36 kOhm on X: the zero sits below the follower's pole (VBN's 4.7 pF on the
* OTA), 65 deg at ff_hot and ss_cold (assist_stability bench). The network is opened at X
* and emptied when ASSIST falls, so it neither holds X's offset against VBN nor loads VBN awake;
* with the resistor on X instead, the stability bench's operating point at ff_hot met a singular
* matrix in gmin stepping.
XSZ X ASSIST XZ VSSA sg13_lv_nmos w=1u l=0.13u
XRZ XZ XC VSSA rhigh w=0.5u l=12u
XCX XC VSSA cap_cmim w=24.7u l=24.7u
* start kick: PDB's edge lifts the capacitor, and X with it, near its final value, VBN following.
* 0.46 pF of the 1.37 pF, so that PG reaches its final value from above at ss_cold and fs: with
* 0.38 pF PG settled 0.14 us later at ss_cold, with 0.54 pF VBN overshot and PG 0.11 us later.
XKX XC PDB cap_cmim w=17.5u l=17.5u
XCXC XC ASSISTB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u

* START KICKS
* PD release: charge through MIM capacitors moves PG and VCASP down toward their final values;
* the lines' own currents take them the rest. At ff_hot VCASP passes its final value by about
* 65 mV and comes back well before the zero frame (bias bench). PDBB's edge follows the PMOS
* clamps' release.
XKP PG PDBB cap_cmim w=8u l=8u
XKC VCASP PDBB cap_cmim w=4.5u l=4.5u

* POWER-DOWN CLAMPS
XC1 VBN PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XC2 VCASU PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
* PG's clamp in two: one leaked 0.9 nA into PG at ff_hot, 0.1 % of Id
XC3 PG PDB C3 VDDA sg13_lv_pmos w=0.3u l=0.13u
XC3B C3 PDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XC4 VCASP PDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XC5 VBPD PDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XC6 DM2 PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
.ends dewcim_bias
