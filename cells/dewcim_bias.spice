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
* Currents and voltages beside the devices are the operating point at tt, awake, ASSIST low
* (extra/bias_op.sp), unless a comment says otherwise.
* IREF (2.01 uA from the bench's source) is opened in power-down, so that source carries almost
* nothing there
XSREF IREF PDB X VSSA sg13_lv_nmos w=2u l=0.13u
* twenty unit devices, each identical to a column unit: Iu = IREF/20 = 100.4 nA at the unit's
* own geometry. Drains on X, joined to VBN (335 mV) by XSJ into a diode once ASSIST falls.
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
* separate instances, each a copy of a column unit with its cascode, so the 8:1 ratio matches:
* 99.3 nA each, 795 nA in all; 1 % under a reference device, as their drains sit at the
* cascodes' sources (277 mV) and the reference's at VBN (335 mV)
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
* A replica of the cascode near the unit's density (ten copies, 82 nA each, 824 nA through the
* resistors) between two rhigh resistors of one width in 3:7, so the sources' drains sit at
* 0.3 (VDDA - Vgs), 0.21 to 0.35 V over the corners: a diode in place of the lower resistor
* tracked Vt and left them out of saturation at ff_hot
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
* diode and source in strong inversion, 40 um2 each for 0.3 % matching: Id = 795 nA (8 Iu)
* in each
XMPD PX1 PG VDDA VDDA sg13_lv_pmos w=4u l=10u
XMPDC PG VCASP PX1 VDDA sg13_lv_pmos w=4u l=1u
XMPS PX2 PG VDDA VDDA sg13_lv_pmos w=4u l=10u
XMPSC ID VCASP PX2 VDDA sg13_lv_pmos w=4u l=1u
* cascode gate below the mirror's gate line (0.58 V against 0.64 V), from a unit copy on VBN:
* 104 nA, 4 % over a reference device as its drain sits at VCASP instead of VBN
XMPCB VCASP VCASP VDDA VDDA sg13_lv_pmos w=0.3u l=12u
XNCB VCASP VBN VSSA VSSA sg13_lv_nmos w=0.5u l=20u

* DE-INTEGRATION STEERING
* NMOS switches: ID sits near VCM, where a PMOS switch would be off at ss_cold
XDS1 SUM DEINT ID VSSA sg13_lv_nmos w=0.5u l=0.13u
XDS2 DUMP DEINTB ID VSSA sg13_lv_nmos w=0.5u l=0.13u

* OTA BIAS SINK, 1.26 uA: 12.5 Iu from ten times a unit's width, as a wide device carries more
* per width than the narrow reference
XIBO IBOS VBN VSSA VSSA sg13_lv_nmos w=5u l=20u
XSIB IBO PDB IBOS VSSA sg13_lv_nmos w=1u l=0.13u

* VCM DIVIDER, 0.37 VDDA
* 17:10 in one resistor type, 5.4 uA: with the capacitor it holds VCM still against kickback,
* and settles within WAKE
XVS1 VDDA PD VT VDDA sg13_lv_pmos w=2u l=0.13u
XRT VT VCM VSSA rhigh w=0.5u l=42.5u
XRB VCM VSSA VSSA rhigh w=0.5u l=25u
XCVCM VCM VSSA cap_cmim w=36u l=36u
* start-up: a 2 x lower divider while ASSIST is high (10.3 uA more, with ASSIST high)
XVA1 VA1 ASSISTB VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XRTA VA1 VCM VSSA rhigh w=0.5u l=22u
XVA2 VB1 ASSIST VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XRBA VCM VB1 VSSA rhigh w=0.5u l=13u

* DUMP BUFFER
* two-stage OTA in unity gain following VCM: bias 1.26 uA (as the OTA bias sink), tail
* 2.35 uA, output 3.55 uA sourced and 2.66 uA sunk, the difference being what the column's
* branches draw from DUMP (1.7 uA with every branch there, as in WAKE) less Id (0.8 uA). The
* tail and output PMOS carry 1.87 and 2.83 times the diode's current for W ratios of 2 and 3:
* wider PMOS carry about 5 % less per width than the 2 um diode at the same bias.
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
* Miller compensation, 0.29 pF with a triode NMOS of about 40 kOhm in series, keeps the unity
* gain below the output pole on DUMP (dump_stability bench)
XDCC DM2 DCZ cap_cmim w=14u l=14u
XDRZ DCZ PDB DUMP VSSA sg13_lv_nmos w=0.3u l=1.5u

* START-UP LOOP
* While ASSIST is high the reference drains sit on X, apart from VBN, and an OTA follower drives
* VBN after X. X integrates IREF less the reference current, so the loop settles where the twenty
* devices carry IREF exactly, whatever the OTA's offset: the offset only sets X - VBN (+2.4 mV
* at tt with ASSIST high, +5 mV at ss_cold, -3 mV at ff_hot). When ASSIST falls the OTA stops
* and XSJ closes the diode, which moves the drains by that offset alone.
XSJ VBN ASSISTB X VSSA sg13_lv_nmos w=1u l=0.13u
* PMOS pair at VBN's level, tail on only while ASSIST is high (38 uA then)
XAT AT ASSISTB VDDA VDDA sg13_lv_pmos w=4u l=1u
XAP1 AD1 AI AT VDDA sg13_lv_pmos w=8u l=2u
XAP2 AO AO AT VDDA sg13_lv_pmos w=8u l=2u
* mirror at L = 2 um: a longer mirror's pole cost the loop its margin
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
* off stays on AI and AO, away from VBN; XAO at L = 2 um, as a shorter switch with VBN's
* 4.7 pF was a pole inside the loop
XAI X ASSIST AI VSSA sg13_lv_nmos w=1u l=0.13u
XAO AO ASSIST VBN VSSA sg13_lv_nmos w=2u l=0.13u

* LOOP COMPENSATION
* 1.54 pF (XCX and XKX, whose far side PDB is held at VDDA) behind a triode NMOS on X: the zero
* sits below the follower's pole (VBN's 4.7 pF on the OTA). The NMOS's gate is at VDDA, so its
* resistance (27 kOhm at tt, ASSIST high) falls at the high supply, where the OTA's tail is
* stronger and the crossing higher, and rises at the low supply, where the follower's pole is
* lower: at least 62.5 deg over the specification's corners and their crossings
* (assist_stability bench), and the loop settles faster at the high supply. The network is
* opened at X and emptied when ASSIST falls, so it neither holds X's offset against VBN nor loads
* VBN awake; the NMOS's gate stays at VDDA, so the network takes no charge from it then.
XSZ X ASSIST XZ VSSA sg13_lv_nmos w=1u l=0.13u
XRZ XZ VDDA XC VSSA sg13_lv_nmos w=0.5u l=3u
XCX XC VSSA cap_cmim w=28u l=28u
* start kick: PDB's edge lifts the capacitor, and X with it, by about a quarter of VDDA, near
* X's final value, VBN following. The kick follows VDDA and X's final value does not, so
* 0.37 pF of the 1.54 pF sits between the two hot corners where the loop is slowest: less left
* PG late at ss, 85 C, 1.08 V, more overshot VBN at ff, 85 C, 1.32 V with wcs passives.
XKX XC PDB cap_cmim w=15.6u l=15.6u
XCXC XC ASSISTB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u

* START KICKS
* PD release: charge through MIM capacitors moves PG and VCASP down toward their final values;
* the lines' own currents take them the rest. PDBB's edge follows the PMOS clamps' release.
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
* stack nodes that nothing else holds in power-down (DUMP with the column's branch drains, the
* OTA bias sink's drain, the DUMP buffer's tail): at -40 C only femtoamps of leakage set them, and
* the bias bench's power-down operating point fell back on ngspice's transient method
XC7 DUMP PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XC8 IBOS PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XC9 DT PD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
.ends dewcim_bias
