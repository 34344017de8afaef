* Stand-in blocks for a known-answer test of the model_params bench's current measurement:
* ideal sources with the real blocks' ports, not circuits of the design. With AE high the
* column sinks 16 x 100 nA from SUM, with PED high 110 nA more; the bias block pushes 800 nA
* into SUM with DEINT high; the integrator holds SUM at VCM (0.4 V). The 16 storage nodes sit at
* VDDA, as written weights would.
.subckt dewcim_column SUM DUMP VBN VCASU AE0 AE1 AE2 AE3 AE4 AE5 AE6 AE7 AE8 AE9 AE10 AE11 AE12
+ AE13 AE14 AE15 PED WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 D WE
+ VDDA VSSA
BU SUM VSSA I = 1.6u * (v(AE0) > 0.6) + 110n * (v(PED) > 0.6)
RQ0 q0 VDDA 1k
RQ1 q1 VDDA 1k
RQ2 q2 VDDA 1k
RQ3 q3 VDDA 1k
RQ4 q4 VDDA 1k
RQ5 q5 VDDA 1k
RQ6 q6 VDDA 1k
RQ7 q7 VDDA 1k
RQ8 q8 VDDA 1k
RQ9 q9 VDDA 1k
RQ10 q10 VDDA 1k
RQ11 q11 VDDA 1k
RQ12 q12 VDDA 1k
RQ13 q13 VDDA 1k
RQ14 q14 VDDA 1k
RQ15 q15 VDDA 1k
RD DUMP VSSA 1meg
RB VBN VSSA 1meg
RC VCASU VSSA 1meg
.ends dewcim_column

.subckt dewcim_bias IREF PD DEINT ASSIST SUM DUMP VBN VCASU VCM IBO VDDA VSSA
BID VDDA SUM I = 800n * (v(DEINT) > 0.6)
VVCM VCM VSSA 0.4
RIREF IREF VSSA 100k
RIBO IBO VSSA 1meg
.ends dewcim_bias

.subckt dewcim_integrator SUM VCM VOUT RST PD IBO VDDA VSSA
ESUM SUM VSSA VCM VSSA 1
RVO VOUT VSSA 1meg
.ends dewcim_integrator
