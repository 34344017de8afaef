* dewcim_comparator: PMOS-input StrongARM latch with an SR latch on its outputs.
* CLKC high = evaluate, low = precharge. CMP = 1: INP below INN (tripped); CMP = 0: above.
* CLR or PD high forces CMP = 0 at once; PD also holds the latch in precharge (no static current).
* IBO is the integrator's PMOS bias gate, at VDDA in power-down.
.subckt dewcim_comparator INP INN CLKC CLR CMP PD IBO VDDA VSSA

* CONTROL LOGIC
* PDB = not PD; minimum inverter, switches once per power-down
XPD1 PDB PD VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XPD2 PDB PD VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
* CKB = not (CLKC and PDB): low = evaluate. Drives the tail gate and four reset gates; 1 um NMOS
* stack gives a CKB fall of about 0.1 ns.
* PDB NMOS next to the output so a running clock in power-down moves no charge from VDDA.
XCK1 CKB CLKC VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XCK2 CKB PDB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XCK3 CKB PDB CKM VSSA sg13_lv_nmos w=1u l=0.13u
XCK4 CKM CLKC VSSA VSSA sg13_lv_nmos w=1u l=0.13u
* RCB = not (CLR or PD), RC = not RCB: clear of the SR latch
XRC1 RCM CLR VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XRC2 RCB PD RCM VDDA sg13_lv_pmos w=0.6u l=0.13u
XRC3 RCB CLR VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XRC4 RCB PD VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XRC5 RC RCB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XRC6 RC RCB VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u

* PREAMPLIFIER
* Continuous time, open loop, gain about 1.4: the latch kicks only OA and OB, so INP and INN
* see static gate capacitance alone (65 fF each).
* short switch opens the tail in power-down
XPS PS PD VDDA VDDA sg13_lv_pmos w=3u l=0.13u
* tail, a copy of the integrator's bias diode at four times its width: 4.4 uA at tt, 3.5 times
* the diode's 1.26 uA, as XPS drops 3 mV and its Vds is 0.38 V against the diode's 0.45 V
XPT PT IBO PS VDDA sg13_lv_pmos w=16u l=2u
* input pair: L = 1 um for a low Vt at VCM, weak inversion; 16 um2 for 0.8 mV pair sigma.
* Bulk on PT: with the well at VDDA, the gate-to-well capacitance put VDDA's ripple on VOUT.
XP1 PA INP PT PT sg13_lv_pmos w=16u l=1u
XP2 PB INN PT PT sg13_lv_pmos w=16u l=1u
* about 0.5 pF holds PT against the tail's capacitance to VDDA
XPCT VSSA PT VSSA VSSA sg13_lv_nmos w=5u l=8u
* cascodes, gate at VSSA, L = 0.5 um: the latch's kick on OA, OB (up to 0.2 V at ff_hot) stays
* off the pair's drains and so off INP through Cgd
XPC1 OA VSSA PA VDDA sg13_lv_pmos w=2u l=0.5u
XPC2 OB VSSA PB VDDA sg13_lv_pmos w=2u l=0.5u
* diode loads: OA, OB at 0.39 V at ss_cold (0.24 V at ff_hot) for the latch's PMOS inputs;
* 9 um2 for their mismatch.
* OA rises when INP falls, so OA drives the latch's INN side.
XPL1 OA OA VSSA VSSA sg13_lv_nmos w=3u l=3u
XPL2 OB OB VSSA VSSA sg13_lv_nmos w=3u l=3u

* STRONGARM LATCH (PMOS input)
* tail switch, current-limiting (W/L = 4): strong enough for a decision within 3 ns at ss_cold
XMT TAIL CKB TS VDDA sg13_lv_pmos w=2.4u l=0.6u
* tail cut-off: DONE (OP or ON past its inverter's threshold) opens the tail, so TAIL, D and X stop
* short of VDDA: saves the input channels' charge and the kick of the last 0.1 V
XMT0 TS DONE VDDA VDDA sg13_lv_pmos w=2u l=0.13u
* input pair: L = 0.5 um for a Vt below the short-channel one; 2 um2, whose 2.2 mV pair sigma
* the preamplifier's gain divides
XM1 D1 OB TAIL VDDA sg13_lv_pmos w=4u l=0.5u
XM2 D2 OA TAIL VDDA sg13_lv_pmos w=4u l=0.5u
* cascodes, gate at VSSA: hold D1, D2 near |Vtp| while X integrates, so the X swing does not
* reach OA and OB through Cgd
XC1 X1 VSSA D1 VDDA sg13_lv_pmos w=1u l=0.13u
XC2 X2 VSSA D2 VDDA sg13_lv_pmos w=1u l=0.13u
* cross-coupled PMOS: regenerate once X rises past |Vtp|; L = 0.26 um halves their Vt mismatch;
* their mismatch is divided by the integration gain of the pair on X
XM3 OP ON X1 VDDA sg13_lv_pmos w=1u l=0.26u
XM4 ON OP X2 VDDA sg13_lv_pmos w=1u l=0.26u
* cross-coupled NMOS: pull the losing output to VSSA
XM5 OP ON VSSA VSSA sg13_lv_nmos w=0.5u l=0.26u
XM6 ON OP VSSA VSSA sg13_lv_nmos w=0.5u l=0.26u
* reset switches, minimum: X and outputs to VSSA in precharge, well within the 5 ns low phase
XM7 X1 CKB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XM8 X2 CKB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XM9 OP CKB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XM10 ON CKB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u

* OUTPUT INVERTERS, minimum size: OP and ON see identical loads whatever the SR latch holds
XI1 OPB OP VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XI2 OPB OP VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u
XI3 ONB ON VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XI4 ONB ON VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u

* DONE = OP or ON = not (OPB and ONB): cuts the tail once a decision is made; minimum NAND
XN1 DONE OPB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XN2 DONE ONB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XN3 DONE OPB DN VSSA sg13_lv_nmos w=0.3u l=0.13u
XN4 DN ONB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u

* SR LATCH, minimum size (NAND type; OPB low sets, ONB low or RC resets; the clear dominates)
* Q = not ((OPB or RC) and QB)
XS1 Q QB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XS2 QS OPB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XS3 Q RC QS VDDA sg13_lv_pmos w=0.3u l=0.13u
XS4 Q QB QN VSSA sg13_lv_nmos w=0.3u l=0.13u
XS5 QN OPB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XS6 QN RC VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
* QB = not (ONB and Q and RCB)
XS7 QB ONB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XS8 QB Q VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XS9 QB RCB VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XS10 QB ONB QB1 VSSA sg13_lv_nmos w=0.45u l=0.13u
XS11 QB1 Q QB2 VSSA sg13_lv_nmos w=0.45u l=0.13u
XS12 QB2 RCB VSSA VSSA sg13_lv_nmos w=0.45u l=0.13u

* OUTPUT: CMP = not QB, 2:1 inverter, drives one kit cell input
XO1 CMP QB VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XO2 CMP QB VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
.ends dewcim_comparator
