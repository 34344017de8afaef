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

The results table, doc/results.md, holds every row of both configurations with its limit, its
value at each corner, the worst and where, and its source. It is written by
scripts/results_table.tcl (`make results`) from the spec/values.csv and spec/table.md of the CI
run named at its top, and this README and the datasheet quote it rather than retype its
figures. Sources: "extracted" is the whole macro, or a block bench that places the column, with
the weight column's Magic extraction (capacitance only) and the bias, integrator and comparator
blocks as schematics with estimated wire loads between blocks (signoff prints these as "met on
the schematic", since three of the four blocks are schematics); "schematic" is a bench whose
blocks are all schematics; "model" is the timed real-number model with that corner's
parameters from block simulations; "logic" is the controller's RTL in Icarus; "flow" is
OpenROAD on the routed controller.

One whole-macro run a corner, the transfer deck, gives four rows. It starts in power-down with
all-ones weights held in the cells and CONV high, so its first conversion, requested at the
release, is the wake-up figure (t_valid_us: the first VALID's time from PD's release, or 99 if
that code is more than 2 counts from 64). It goes on back to back to k = 15, writes a pattern
(0x5A3C) and reads it at k = 8 and 1, writes the complement and reads it at k = 0 and 8, then
starts the supply ripple (40 mV peak to peak at the clock rate, 1 ns edges, rising with the
clock, on VDDA and VDD) and repeats the last k = 8 conversion: supply_shift is that code's
change. The transfer and pattern rows take the six clean conversions.

In the CI run that made doc/results.md (`bash .ci/run` on a clean clone of ed91b85, 8 cores,
empty HOME) all three configurations ended SIGNOFF PASS: every row of the specification and of
the project met at every corner it names, but the psrr stretch row (33.6 to 34.3 dB against
40), which gates nothing; the column's own configuration passed DRC, netgen LVS and its memory
row; the two crossings with the passives against the transistors passed their rows
(signoff/dewcim_crossings.toml); and the four planted faults were caught: the reset switch at
minimum length (zero_supply_drift 0.34 to 0.79 count), the de-integration leg copy at
L = 10 um (unit_gain 4.4 to 6.3 counts), the clamp of CODE at 0 left out (2 controller-bench
failures) and the layout slip in the drawing script (netgen LVS mismatch). 279 own tests
passed.

Open items are in signoff/pending: the psrr stretch row's miss (psrr_stretch, with its
three attempts), the start kick that still follows VDDA at the crossings (crossings, three
attempts), the integrator's power-down clamps (pd_integrator_clamps), the CI time (ci_time) and
the kit-rule script that signoff's DRC stands for (kit_rules_script).

CI time, measured on this machine with `bash .ci/run` on clean clones of @COMMIT@ (the log
prints the wall time and the sum of the runs' wall times): @CITIME@

## Model

model/dewcim_macro.sv is a timed real-number model of the macro in SystemVerilog (Icarus,
`iverilog -g2012`): the same pins and timing, the controller's RTL inside, and the analog part
as its equations (VOUT - VCM advanced in closed form between events): charge on Cf from
k·Iu + Iped over 32 clocks, the reset switch's injection, the 8·Iu de-integration, a comparator
with its effective threshold and decision time, each bias line's settling after PD, a
clock-rate supply ripple as an offset at the decisions, and one seeded noise draw a frame.
Each parameter has its name, unit and the block simulation of benches/model_params.tcl that
gives it:

| parameter | unit | block simulation (at the corner, the column extracted) |
|---|---|---|
| iu_na, iped_na, id_na | nA | bias + column + integrator in reset, DC: currents out of SUM at k = 16 and the pedestal alone, Id into SUM |
| v_inj_mv | mV | VOUT - VCM five clocks after a sharp reset release |
| v_th_mv, t_cmp_ns | mV, ns | a 0.9 mV-a-clock ramp of VOUT through VCM with the comparator clocked by the kit's clock gate |
| c_sup | mV/mV | the same ramp under the supply row's ripple, threshold shift per mV peak to peak |
| t_set_u_us, t_set_d_us | us | the bias bench (VBN and PG into their 0.2 % bands after PD) |
| noise_counts, cf_pf | count, pF | the noise bench (.noise estimate at full scale, Cf from its AC run) |

- `model_params` (every corner) prints the parameters and runs the model on the transfer deck's
  own events (benches/model_transfer_tb.sv, typed out by scripts/gen_benches.tcl from the same
  event lists); its row model_transfer holds the model's transfer error to the transfer row's
  2 counts.
- `model` (tt) makes the same parameters, runs the model and the whole macro on transistors on
  the transfer points alone (benches/model_points.sp and benches/model_points_tb.sv, typed out
  from one event list: all-ones weights held in the cells, activations 0xFFFF, 0x7FFF, 0x00FF,
  0x0001 and 0x0000 back to back from the PD release, 5.695 us) and prints agree_counts, the
  largest code difference (row model_agree, 1 count).
- `make model` runs the model's transfer bench at its built-in typical parameters in a second.
- `make linearity` takes each corner's parameters from `signoff sim signoff/dewcim.toml
  model_params` and runs every k from 0 to 16 over 200 random weight and activation patterns each
  (seed 1, the model's noise on); doc/linearity.md and doc/transfer_inl.png hold the result.

## Controller bench and reset test

Both are Icarus benches (`iverilog -g2012`, version 13) with no analog corner, run once:
`taskset -c 6 signoff sim signoff/dewcim.toml ctrl` and `... ctrl_reset`, about 1.6 s and 0.8 s.

| row | figure | what it counts |
|---|---|---|
| ctrl_bench (`make ctrl-bench`, benches/ctrl_tb.sv) | failures = 0 | failed checks, 12 cases around the model dewcim_macro at its defaults (model_params's tt figures) |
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
back-to-back frames with CONV held high, one VALID each and READY low between them (R3); and a
decision still on its way to CMP when PD, RST_N or RST rises, which must not reach CMP inside
the clear, as the transistor latch's clear dominates (cmp_clear). On every
falling edge it also checks RST high exactly in PD, WAKE, RST and IDLE, READY high exactly in
IDLE, VALID one clock wide in END, and CODE moving only with VALID. It checked 30 codes against
4 x popcount(W & A), each within 1 count; the worst differed by 1 (k = 16 reads 63 at the tt
parameters, as in the model's transfer bench). The reset test gives each case its own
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
The zero code holds for the die temperature at wake-up, not across temperature: after the
temperature has moved from one end of the range to the other, codes are off by more than the
transfer row's 2 counts, so the macro must be woken again (PD high, then low) once the
temperature has moved (the datasheet, Timing, gives the cause). A move of the supply alone
after wake-up needs no new zero code.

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
make              # the controller's ngspice library and the column's layout, into build/
make test         # own tests (tcltest), then `signoff run` on both configurations, the pending
                  # list and each run's wall time; this is what .ci/run calls
make demo         # wake-up, the zero frame and a k = 16 and a k = 8 conversion at typical
make model        # the model's transfer bench at its defaults, model_params's tt figures (a second)
make ctrl-bench   # the controller's self-checking bench around the model (Icarus)
make ctrl-reset   # the Icarus reset test of the controller
make flow         # the controller through the stock OpenROAD flow (about 90 s on one core)
make linearity    # the model over every k and 200 patterns a k at every corner: doc/linearity.md
make supply-sweep # supply ripple at each phase and rate, every corner: doc/supply-sweep.md
make iref-sweep   # the transfer deck with IREF at 1.6 and 2.4 uA, every corner: doc/iref-sweep.md
make crossings    # each block's shortest bench at the corner crossings: doc/crossings.md
make results RUN="..."  # doc/results.md from the last `make test` run, RUN naming that run
make plot         # doc/column_layout.png from the drawn column, with KLayout
```

`make demo` runs the whole macro on transistors at typical (the column extracted) from PD's
release through the zero frame and a k = 16 and a k = 8 conversion: 554 s on one core of this
machine, with other simulations on the other cores; it printed READY at 1.525 us, codes 64 and 32,
VALID at 2.765 and 3.645 us. `make plot-wakeup` draws doc/wakeup.png from its waveforms.

`make` builds the controller's library (build/dewcim_ctrl_cosim.so) with `ngspice vlnggen`, and
the column's layout (build/dewcim_column.gds, with the Magic views in build/mag) with Magic.
The sign-off needs the `signoff` command, a tool this project uses and does not contain. Its
last line is the verdict, and only SIGNOFF PASS is signed off: SIGNOFF OPEN means that every
failing item is on signoff/pending, the list of what is not met or not built yet. The model and
the controller's benches need Icarus Verilog (`iverilog`, `vvp`), the flow OpenROAD-flow-scripts
under FLOW_HOME (default /opt/orfs/flow), and the plots gnuplot (Debian's gnuplot-nox), which
CI does not use.

## Files

| path | contents |
|---|---|
| cells/ | the four analog blocks (dewcim_column is typed out by scripts/gen_column.tcl) |
| top/ | the macro netlist and the controller's ngspice wrapper |
| rtl/ | the controller and its d_cosim wrapper |
| benches/ | ngspice decks, Tcl command benches and Icarus benches; the whole-macro decks and the model's transfer bench are typed out by scripts/gen_benches.tcl |
| model/ | the timed real-number model of the macro |
| extra/ | configurations outside CI: the crossings' corners (crossings.toml), the demo (demo.toml) and the bias block's operating-point currents (bias_op.toml with bias_op.sp) |
| scripts/ | generators, the column's layout script, the noise estimator, the supply sweep, crossings and linearity reports, bench times, and the plot scripts (gnuplot, KLayout) |
| sweep/ | the supply sweep's configuration and decks, typed out by scripts/gen_benches.tcl |
| tests/ | tcltest suites; tests/cases holds their input decks, tests/faults the planted faults |
| flow/ | the stock OpenROAD flow's configuration, constraints, driver and figure reader |
| signoff/ | the locked rows, the configurations (the macro, and the drawn column alone) and the pending list |
| doc/ | datasheet, design review record, review state, design failures, crossings, supply sweep, linearity, and the plots |
