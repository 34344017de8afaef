* dewcim_macro: column, bias, integrator, comparator, controller and kit cells
.include $ROOT/top/dewcim_ctrl_io.spice

.subckt dewcim_macro VDDA VSSA VDD VSS IREF CLK RST_N PD CONV
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 D WE
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 VALID READY

* CONTROLLER
xctrl CLK RST_N PD CONV CMP RST_INT INT_ROWS INT_PED DEINT CMP_EN PD_A ASSIST
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 VALID READY VDD VSS dewcim_ctrl_io

* ROW DRIVERS, A AND INT_ROWS
xrow0  AE0  A0  INT_ROWS VDD VSS sg13g2_and2_1
xrow1  AE1  A1  INT_ROWS VDD VSS sg13g2_and2_1
xrow2  AE2  A2  INT_ROWS VDD VSS sg13g2_and2_1
xrow3  AE3  A3  INT_ROWS VDD VSS sg13g2_and2_1
xrow4  AE4  A4  INT_ROWS VDD VSS sg13g2_and2_1
xrow5  AE5  A5  INT_ROWS VDD VSS sg13g2_and2_1
xrow6  AE6  A6  INT_ROWS VDD VSS sg13g2_and2_1
xrow7  AE7  A7  INT_ROWS VDD VSS sg13g2_and2_1
xrow8  AE8  A8  INT_ROWS VDD VSS sg13g2_and2_1
xrow9  AE9  A9  INT_ROWS VDD VSS sg13g2_and2_1
xrow10 AE10 A10 INT_ROWS VDD VSS sg13g2_and2_1
xrow11 AE11 A11 INT_ROWS VDD VSS sg13g2_and2_1
xrow12 AE12 A12 INT_ROWS VDD VSS sg13g2_and2_1
xrow13 AE13 A13 INT_ROWS VDD VSS sg13g2_and2_1
xrow14 AE14 A14 INT_ROWS VDD VSS sg13g2_and2_1
xrow15 AE15 A15 INT_ROWS VDD VSS sg13g2_and2_1

* RESET DRIVER AND COMPARATOR CLOCK GATE
xrst RST RST_INT VDD VSS sg13g2_buf_4
xcg CLKC CLK CMP_EN VDD VSS sg13g2_lgcp_1

* ANALOG BLOCKS
xcol SUM DUMP VBN VCASU AE0 AE1 AE2 AE3 AE4 AE5 AE6 AE7 AE8 AE9 AE10 AE11 AE12 AE13 AE14 AE15
+ INT_PED WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 D WE VDDA VSSA
+ dewcim_column
xbias IREF PD_A DEINT ASSIST SUM DUMP VBN VCASU VCM IBO VDDA VSSA dewcim_bias
xint SUM VCM VOUT RST PD_A IBO VDDA VSSA dewcim_integrator
xcmp VOUT VCM CLKC RST CMP PD_A IBO VDDA VSSA dewcim_comparator

* ESTIMATED WIRE LOADS
* Estimates of the runs between blocks, not extraction: Metal2 at about 0.15 fF/um with fringe.
* The column is drawn, and its own wiring comes with its extraction, so its runs start at its
* edge.
CW_SUM SUM VSSA 22f       $ estimate: 150 um from the column's edge to the OTA input
CW_DUMP DUMP VSSA 15f     $ estimate: 100 um from the column's edge to the buffer
CW_VBN VBN VSSA 15f       $ estimate: 100 um from the column's edge to the mirror
CW_VCASU VCASU VSSA 5f    $ estimate: 30 um from the column's edge to the bias
CW_VCM VCM VSSA 30f       $ estimate: 200 um to the OTA and the comparator
CW_VOUT VOUT VSSA 15f     $ estimate: 100 um to the comparator
CW_IBO IBO VSSA 10f       $ estimate: 60 um bias to OTA
CW_RST RST VSS 20f        $ estimate: 130 um to the reset switch and the comparator
CW_DEINT DEINT VSS 15f    $ estimate: 100 um to the steering pair
CW_PED INT_PED VSS 14f    $ estimate: 95 um from the controller to the column's edge
CW_PDA PD_A VSS 30f       $ estimate: 200 um to three blocks
CW_CLKC CLKC VSS 10f      $ estimate: 60 um to the comparator
CW_CMP CMP VSS 10f        $ estimate: 60 um back to the controller
CW_AE0 AE0 VSS 6f         $ estimate: 42 um per activation line, driver to the column's edge
CW_AE1 AE1 VSS 6f
CW_AE2 AE2 VSS 6f
CW_AE3 AE3 VSS 6f
CW_AE4 AE4 VSS 6f
CW_AE5 AE5 VSS 6f
CW_AE6 AE6 VSS 6f
CW_AE7 AE7 VSS 6f
CW_AE8 AE8 VSS 6f
CW_AE9 AE9 VSS 6f
CW_AE10 AE10 VSS 6f
CW_AE11 AE11 VSS 6f
CW_AE12 AE12 VSS 6f
CW_AE13 AE13 VSS 6f
CW_AE14 AE14 VSS 6f
CW_AE15 AE15 VSS 6f
.ends dewcim_macro
