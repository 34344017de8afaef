# dewcim

dewcim is a charge-domain compute-in-memory column for the IHP SG13G2 process. It holds 16
binary weights in 6T cells, multiplies them by 16 binary activations, and returns the number of
active products k = popcount(W & A) as a 7-bit code of 4 counts per product (0 to 64). The
read-out is dual slope: each active cell steers a 100 nA unit current out of the summing node of
an integrator for 32 clocks, then an 8x current removes the charge while a counter runs until a
comparator trips. An always-on pedestal cell makes the zero conversion, taken once at wake-up,
count above zero, and it is subtracted from every code. The macro runs from one 1.08 to 1.32 V
supply shared with logic, over -40 to 85 C, at a 100 MHz clock, and has a power-down pin.

Every analog block is hand-written SPICE on the kit's devices; the controller is SystemVerilog,
run inside ngspice through d_cosim and Verilator.

## Block diagram

```
 A[15:0] ─► row drivers (kit cells: A AND INT_ROWS) ─► AE[15:0] ─┐    WL[15:0] D WE
                                                                 ▼         ▼
                          ┌───────────────────────────────────────────────────┐
                          │ dewcim_column: 16 x (6T + cascoded unit branch    │
                          │ steered to SUM or DUMP), steered pedestal,        │
                          │ write drivers                                     │
                          └──┬──────────────┬──────────────────▲──▲───────────┘
                        DUMP │         SUM  │           VBN VCASU│  │
 IREF ─► ┌──────────────┐◄───┘  8·Iu        │   ┌─────────────────┐
   PD ─► │ dewcim_bias  │───────────────────┼──►│dewcim_integrator│─VOUT─┐
 DEINT─► │ mirrors, VCM │───VCM─────────────┼──►│ OTA, Cf, reset  │      ▼
ASSIST─► │ DUMP buffer  │───IBO─────────────┴──►└───────▲─────────┘ ┌──────────────────┐
         └──────────────┘                           RST │ CLR       │dewcim_comparator │◄─ VCM
 CLK RST_N PD CONV ─► ┌─────────────────┐───────────────┘  CLKC ──► │preamp, StrongARM │
                      │ dewcim_ctrl (SV)│◄──────────────── CMP ──── └──────────────────┘
 CODE[6:0] VALID READY◄└─────────────────┘  (d_cosim, kit cells at every analog input)
```

## Results

The weight column is drawn, and signoff/dewcim.toml simulates its extraction in every bench;
bias, integrator and comparator are still schematics. Figures marked "extracted" come from runs
on the extracted column; the others are from the schematic, taken before the column was drawn.
All were simulated with ngspice by `signoff sim`, one bench and corner at a time; the log of
`make test` holds the same runs for every corner. On the schematic, transfer codes at tt were
read from the transfer bench's waveforms (raw counts 8, 72, 68, 40, 12, 40, 8 for the zero frame
and the six conversions).

| row (specification) | limit | figure | corners run | state |
|---|---|---|---|---|
| Transfer, code = 4k at k = 0, 1, 8, 15, 16 | 2 counts | extracted: 0 (tt, codes 64, 60, 32, 4, 32, 0); schematic: 0 (tt), 1 (ss_cold), 2 (ff_hot), 1 (sf), 1 (fs) | tt extracted, all five on the schematic | met; the other corners are not run on the extracted column yet |
| Memory pattern and complement | 0 errors | 0 | all five | met |
| Mismatch, k = 16 gain error sigma | 1.0 count | 0.47 count (50 samples) | tt | met |
| Supply, k = 8 shift under 40 mV ripple | 1 count | 0 (tt), 0 (ss_cold), 1 (ff_hot), 0 (sf), 0 (fs), from the sweep's clock-rate case; every phase and rate in doc/supply-sweep.md, worst 1 | all five | met |
| Noise at 85 C, from .noise | 0.1 count | 0.095 (ff_hot) after the supply-ripple changes; before them 0.083 (tt), 0.081 (ss_cold), 0.094 (ff_hot), 0.079 (sf), 0.089 (fs) | ff_hot rerun | met |
| Power-down current, ff_hot | 200 nA | 127.6 nA with the preamplifier (173 nA in an earlier run) | ff_hot | met |
| Power-down retention | 0 bits | 0 | ff_hot | met |
| Wake-up to a valid k = 16 code | 3 us | 2.64 (ss_cold) after the supply-ripple changes; before them 2.56 (tt), 2.51 (ss_cold), 2.59 (ff_hot), 2.56 (sf), 2.58 (fs) | ss_cold rerun | met |
| Analog power, back-to-back full scale | 100 uW | 48.8 uW | tt | met |
| Integrator PSRR at 1 MHz (stretch) | 40 dB | 28.2 dB (tt) after the supply-ripple changes; before them 29.6 dB (tt), 24.5 dB (ff_hot) | tt rerun | missed (stretch, gates nothing) |
| OTA phase margin in the reset loop | 60 deg | 76.4 (ss_cold) with the OTA's tail decoupled and the comparator's 65 fF; before them 65.5 (tt), 62.2 (ss_cold), 67.4 (ff_hot), 64.5 (sf), 66.4 (fs) | ss_cold rerun | met |
| Reset switch R_on (DR3) | 5 kOhm | 0.71 kOhm at ss_cold | all five | met |
| Branch charge per frame (DR1) | 0.16 fC | extracted: 0.129 fC at ff_hot, 0.035 (ss_cold), 0.057 (tt), 0.048 (sf), 0.064 (fs) | all five | met (signoff/dewcim_column.toml) |
| Comparator at 0.25 count on the integrator's own VOUT (DR5) | decides, 3 ns | decides both ways; 2.58 ns at ss_cold, 1.05 to 1.60 elsewhere | all five | met |
| Bias start-up into 0.2 % bands (DR2) | 1.025 us | extracted column, schematic bias: 0.716 (tt), 0.706 (ss_cold), 0.686 (ff_hot), 0.686 (sf), 0.733 (fs) | all five | met |
| Start-up loop phase margin, ASSIST high (DR2b) | 60 deg | extracted column: 71.7 (tt), 65.6 (ss_cold), 65.5 (ff_hot), 72.2 (sf), 71.3 (fs) | all five | met |
| DUMP buffer phase margin | 60 deg | 73 (ff_hot), 84 (tt), 105 (ss_cold), 88 (sf), 80 (fs) | all five | met |
| Unit-sum gain error at k = 16, DC (H3) | 0.25 count | 0.165 (ff_hot), 0.12 (tt), 0.05 (ss_cold), 0.14 (sf), 0.11 (fs) | all five | met |
| Zero conversion, frame to frame (H4) | 0.1 count | 0.017 at ff_hot, 0.003 or less elsewhere | all five | met |
| Zero conversion across 1.08 to 1.32 V (H4) | 0.25 count | 0.117 (ff_hot), 0.012 (tt), 0.100 (ss_cold), 0.002 (sf), 0.029 (fs) | all five | met |
| Comparator kick on VOUT at a decision (H5) | 0.9 mV | 0.09 (ss_cold), 0.15 (tt), 0.19 (ff_hot), 0.17 (sf), 0.14 (fs) | all five | met |
| Comparator threshold against VCM (H5) | 0.9 mV | 0.11 (ss_cold), 0.18 (tt), 0.06 (ff_hot), 0.13 (sf), 0.03 (fs) | all five | met |

Rows not met or not built yet are listed in signoff/pending with the other open items.

## Controller bench and reset test

Both are Icarus benches (`iverilog -g2012`, version 13) with no analog corner, run once:
`taskset -c 6 signoff sim signoff/dewcim.toml ctrl` and `... ctrl_reset`, about 1.6 s and 0.8 s.

| row | figure | what it counts |
|---|---|---|
| ctrl_bench (`make ctrl-bench`, benches/ctrl_tb.sv) | failures = 0 | failed checks, 11 cases around the model dewcim_macro at its typical defaults |
| ctrl_reset (`make ctrl-reset`, benches/ctrl_reset_tb.sv) | unknown_outputs = 0 | output ports at X or Z, 32 cases x 2 checks x 10 ports |

The controller bench runs the design review's cases on the model, whose controller is the RTL
itself: RST held through 1 ms in IDLE with CONV low (R1); CMP forced tripped from the last INT
clock through the two ignored DEINT samples (DR4); CMP forced early so that raw is the zero code
less 1, or 3, giving CODE 0, and raw at the zero code and one above it giving 0 and 1 (DR6); CMP
forced low through DEINT, a timeout: 100 DEINT clocks, no VALID, CODE held, then a 32-clock RST
and a right code, once with CONV low and once held high (DR3, DR6); PD raised in INT and in
DEINT with the clock running and stopped: the controller in PD within 1 ns, before any clock
edge, no VALID from the interrupted frame, then wake-up and right codes (DR7); weights written
while READY is high used by the next conversion, a CONV pulse inside a frame ignored, and five
back-to-back frames with CONV held high, one VALID each and READY low between them (R3). On every
falling edge it also checks RST high exactly in PD, WAKE, RST and IDLE, READY high exactly in
IDLE, VALID one clock wide in END, and CODE moving only with VALID. It checked 29 codes against
4 x popcount(W & A), each within 1 count; all were exact. The reset test gives each case its own
controller from the simulator's power-up X: the inputs at X, 0, 1, or X with RST_N and PD
inactive, the clock running, X, stopped low or stopped high, and the reset by RST_N or by PD;
every output is checked in reset before any clock edge and again 8 clocks after the release, with
CONV and CMP still at the case's level. The planted fault tests/faults/code_clamp_lost.patch
(the clamp of CODE at 0 left out) gives CODE 127 and 123 for raw at the zero code less 1 and at 3,
and failures = 2.

## Use

| pin | direction | meaning |
|---|---|---|
| VDDA, VSSA | supply | analog blocks |
| VDD, VSS | supply | kit cells and controller (same voltage as VDDA) |
| IREF | input | 2 uA sunk into the macro; opened in power-down |
| CLK | input | 100 MHz |
| RST_N | input | asynchronous logic reset, active low |
| PD | input | asynchronous power-down, active high |
| CONV | input | conversion request |
| A0..A15 | input | activations |
| WL0..WL15, D, WE | input | weight write: WE high, D, one word-line pulse per row |
| CODE0..CODE6 | output | code, 0 to 64 |
| VALID | output | one clock with each new code |
| READY | output | awake and idle: weights may be written |

After PD falls, a 2-clock synchroniser leads into WAKE, 100 clocks with the integrator held in
reset and the bias start-up assists on for the first 50. The zero frame follows, then READY
rises. A frame is RST 4 clocks, INT 32, DEINT until the comparator trips (at most 100), END 1.

| item | timing |
|---|---|
| CONV | Sampled on rising CLK edges in IDLE and in END. If high, RST starts on the next clock, so frames run back to back while CONV stays high. |
| A | Read only while INT_ROWS is high. Hold it stable from the edge that samples CONV high to the end of INT: 36 clocks, or 64 after a timeout. |
| VALID | High for one clock from the edge that ends DEINT. CODE changes on that edge and holds until the next VALID. |
| READY | High only in IDLE, awake, with the zero code taken. Weights may be written only while it is high; it stays low through back-to-back frames. |
| RST | The integrator is held in reset in PD, WAKE, RST and IDLE; it is released only in INT, DEINT and END. |

A frame that reaches the DEINT limit raises no VALID and is followed by a 32-clock reset. PD
acts at once, with or without a clock: an interrupted frame raises no VALID.

## Layout

![weight column](doc/column_layout.png)

scripts/draw_column.tcl draws the column in Magic from the kit's device generators: the weight
cell is drawn once and stepped 16 times, with the pedestal cell above it, a dummy row of unit
source and cascode at each end (every terminal on VSSA), and the write drivers at the bottom.
All 17 unit sources have one orientation. Each row has its own substrate ties and, over its PMOS,
its own well ties. Metal1 runs vertically, Metal2 along the rows and Metal3 through the column.
AE0..AE15, WL0..WL15, PED, D and WE are labelled on Metal2 at the left edge, and SUM, DUMP, VBN,
VCASU, VDDA and VSSA on Metal3 at the top.

| figure | value | run |
|---|---|---|
| size | 37.2 x 121.6 um, 4536 um² | `signoff run signoff/dewcim_column.toml` |
| DRC (the kit's KLayout deck, main and extra rules) | 0 markers | same |
| LVS (netgen) | match, 274 devices; the four dummies dropped | same |
| wiring capacitance | 382 fF in all; SUM 11.6 fF, DUMP 13.2 fF, VBN 99 fF | same, and `signoff extract` |

## Stock flow

`make flow` (flow/run_flow.tcl) takes rtl/dewcim_ctrl.sv through the stock OpenROAD-flow-scripts
($FLOW_HOME, `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish drc`) on ihp-sg13g2,
in $SIGNOFF_DIR or build/flow. Settings in flow/config.mk and flow/constraint.sdc: 100 MHz, ports
2 ns outside the block with sg13g2_buf_4 drivers and 10 fF loads, clock uncertainty 0.2 ns
(setup) and 0.05 ns (hold), 5 % derates early and late on
cells and nets; CORNERS = slow fast (1.08 V 125 C, 1.32 V -40 C Liberty); HOLD_SLACK_MARGIN
0.1 ns; CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100; fill cells without decaps; tracks at 0.48 x
0.42 um on Metal1 to Metal5 and a global-route layer adjustment of 0.3; a 140 x 140 um die with a
100 um core; OR_SEED 1 and one thread. flow/measure.tcl then times the routed block one corner at
a time (that corner's Liberty only, the flow's OpenRCX parasitics, the committed SDC, propagated
clocks), and flow/flow_figures.tcl (tests/flow_figures.test) reads the reports.

| figure | value |
|---|---|
| violations: detailed route + antenna nets + KLayout rule markers | 0 (0 + 0 + 0) |
| KLayout whole-area density markers (not counted above) | 15 |
| worst setup slack (slow 5.159, fast 6.705) | 5.159 ns |
| worst hold slack (slow 0.324, fast 0.135) | 0.135 ns |
| cell area (4310 um² after synthesis; 42 flip-flops) | 4647 um² |
| power at typical, 100 MHz | 368 uW |

Run: `taskset -c 7 signoff sim signoff/dewcim.toml flow`, 90 to 94 s on one core (two runs, the
same figures and the same databases). The power is
vectorless (conv and cmp 0.1 transitions a clock, rst_n and pd held); with no input activity at
all it is still 300 uW, the clock tree and the flip-flops' clock pins. The 15 density markers are
the platform deck's rules on the whole layout's Activ, GatPoly, metal and TopMetal density; the
flow's own metal fill (USE_FILL = 1, tried once) cleared only the two TopMetal ones, so they are
left to the macro's fill.

## Commands

```
make demo    # one whole-macro conversion sequence at typical; prints its codes
make supply-sweep  # supply ripple at each phase and rate, every corner; writes doc/supply-sweep.md
make test    # own tests, then `signoff run` on both configurations, then the pending list
```

`make demo` takes about 15 to 30 minutes, because a run of the whole macro costs 2 to 4 minutes of
one core per simulated microsecond; `make test` runs every bench at every corner and took 39 minutes
on 8 cores (the test log prints each run's wall time and minutes per simulated
microsecond).

`make` builds the controller's library (build/dewcim_ctrl_cosim.so) with `ngspice vlnggen`, and
the column's layout (build/dewcim_column.gds, with the Magic views in build/mag) with Magic.
`make plot` draws doc/column_layout.png from it with KLayout.
The sign-off needs the `signoff` command, a tool this project uses and does not contain. Its
last line is the verdict, and only SIGNOFF PASS is signed off: SIGNOFF OPEN means that every
failing item is on signoff/pending, the list of what is not met or not built yet.

## Files

| path | contents |
|---|---|
| cells/ | the four analog blocks (dewcim_column is typed out by scripts/gen_column.tcl) |
| top/ | the macro netlist and the controller's ngspice wrapper |
| rtl/ | the controller and its d_cosim wrapper |
| benches/ | ngspice decks, Tcl command benches and Icarus benches; the whole-macro decks are typed out by scripts/gen_benches.tcl |
| scripts/ | generators, the column's layout and plot scripts, and the noise estimator |
| sweep/ | the supply sweep's configuration and decks, typed out by scripts/gen_benches.tcl |
| tests/ | tcltest suites; tests/cases holds their input decks, tests/faults the planted faults |
| flow/ | the stock OpenROAD flow's configuration, constraints, driver and figure reader |
| signoff/ | the locked rows, the configurations (the macro, and the drawn column alone) and the pending list |
| doc/ | design review record, review state, design failures |
