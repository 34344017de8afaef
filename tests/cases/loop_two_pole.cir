* loop_two_pole -- an ideal two-pole loop broken at its amplifier's input, for the injection
* analysis of benches/stability.tcl. T(s) = 1000 / (1 + s R1 C1) * Zp / (R2 + Zp), with
* Zp = RIN || C2: poles at 1 kHz and about 2 MHz, unity gain near 0.79 MHz, margin near 69 deg.
RIN f 0 1meg
E1 n1 0 f 0 -1000
R1 n1 n2 1k
C1 n2 0 159.155n
E2 n3 0 n2 0 1
R2 n3 r 1k
C2 r 0 79.577p
VINJ f r dc 0 ac 1
IINJ 0 r dc 0 ac 0
