# dewcim datasheet

dewcim is one charge-domain compute-in-memory column for IHP SG13G2. It stores 16 binary
weights W in 6T cells, takes 16 binary activations A, and returns the number of active products
k = popcount(W & A) as a 7-bit code of 4 counts per product, 0 to 64, by dual-slope read-out:
each active cell steers a 100 nA unit current into an integrator's feedback capacitor Cf
(2.2 pF, cap_cmim) for 32 clocks, an 8x current then removes the charge while a counter runs
until a comparator trips. A pedestal cell makes the zero conversion, taken once at wake-up,
count above zero; it is subtracted from every code. One supply of 1.08 to 1.32 V for the analog
blocks and the logic (separate pins), -40 to 85 C, 100 MHz, a power-down pin.

Sources of the figures below. "Extracted" means the weight column is its Magic extraction
(capacitance only) and the bias, integrator and comparator blocks are schematics with estimated
wire loads between blocks; "schematic" means every block is a schematic; "model" means the
timed real-number model (model/dewcim_macro.sv) with parameters from block simulations at that
corner; "flow" means OpenROAD on the routed controller. Each figure names its bench; all rows
come from one CI run, `signoff run signoff/dewcim.toml` in `bash .ci/run` on a clean clone
(RUN_NAME), whose spec/table.md and spec/values.csv hold every value.

## Pins

| pin | direction | meaning |
|---|---|---|
| VDDA, VSSA | supply | analog blocks, 1.08 to 1.32 V |
| VDD, VSS | supply | kit cells and controller, the same voltage as VDDA |
| IREF | input | 2 uA sunk into the macro from a current source on VDDA; opened in power-down |
| CLK | input | 100 MHz |
| RST_N | input | asynchronous logic reset, active low |
| PD | input | asynchronous power-down, active high |
| CONV | input | conversion request |
| A0..A15 | input | activations |
| WL0..WL15, D, WE | input | weight write: WE high, D per row, one word-line pulse per row |
| CODE0..CODE6 | output | code, 0 to 64 |
| VALID | output | one clock with each new code |
| READY | output | awake, zero code taken, idle: weights may be written |

## Timing

A frame is RST 4 clocks, INT 32, DEINT until the comparator trips (at most 100), END 1; frames
run back to back while CONV is high. From PD's release: a 2-clock synchroniser, WAKE 100 clocks
(the integrator in reset, the bias start-up assists on for the first 50), the zero frame, then
READY. A frame that reaches the DEINT limit raises no VALID and is followed by a 32-clock reset.
PD acts at once, with or without a clock; an interrupted frame raises no VALID.

| item | timing |
|---|---|
| CONV | sampled on rising CLK edges in IDLE and in END |
| A | read only during INT; hold it from the edge that samples CONV high to the end of INT: 36 clocks, 64 after a timeout |
| VALID | high for one clock from the edge that ends DEINT; CODE changes on that edge and holds until the next VALID |
| READY | high only in IDLE; weights may be written only while it is high |
| conversion time | 4 + 32 + (raw count, 4k + about 8) + 1 clocks: about 1.09 us at k = 16 |
| wake-up | about 2.6 us from PD's release to a valid k = 16 code (row below) |

ROWS_TABLE

## The model

model/dewcim_macro.sv has the macro's pins and timing, the controller's RTL inside, and the
analog part as equations: charge on Cf from k·Iu + Iped over 32 clocks, the reset switch's
injection, the 8·Iu de-integration, a comparator with its effective threshold and decision
time, the bias lines' settling after PD, a clock-rate supply ripple as an offset, and a seeded
noise draw a frame. benches/model_params.tcl measures every parameter by block simulations at
each corner (the column extracted, the other blocks schematic):

PARAMS_TABLE

## Linearity (model)

LINEARITY

![transfer and INL](transfer_inl.png)

## Controller

The controller (rtl/dewcim_ctrl.sv) goes through the kit's stock OpenROAD flow on
sg13g2_stdcell by `make flow` (flow/): 100 MHz, slow and fast corners with a 5 % derate.

| figure | value | source |
|---|---|---|
| routing violations (detailed route, antenna nets, KLayout rule markers) | 0 | flow bench (flow row) |
| worst setup slack, slow and fast corners, 5 % derate | 5.159 ns (slow; fast 6.705) | flow bench |
| worst hold slack | 0.135 ns (fast; slow 0.324) | flow bench |
| cell area after routing | 4647 um² (42 flip-flops) | flow bench |
| power at typical, 100 MHz | 368 uW, vectorless (conv and cmp 0.1 transitions a clock); 300 uW of it with no input activity at all (clock tree and clock pins) | flow bench, OpenROAD |

The logic's power is six times the analog part's: a system budget for the macro must add it to
the power row, which counts VDDA alone (the specification's row). Gating the controller's clock
in IDLE would remove most of it and is not built. The platform deck's whole-layout density rules
give 15 markers that are not counted as violations: they are left to the fill of the chip the
controller goes into.

## Plots

![wake-up](wakeup.png)

Wake-up at typical from `make demo` (the whole macro on transistors, extracted column):
PD's release, VBN and the de-integration line PG settling, the zero frame on VOUT - VCM, READY,
then a k = 16 and a k = 8 conversion.

![noise](noise_spectrum.png)

The integrator's noise referred to SUM as a current, integrating at full scale at 85 C, from the
noise bench's .noise run (schematic). The noise row is an estimate from this spectrum: ngspice
has no periodic noise analysis and its devices are silent in transient.

![layout](column_layout.png)

The weight column as drawn by scripts/draw_column.tcl (Magic, the kit's device generators),
37.2 x 121.6 um; DRC (the kit's KLayout deck) and netgen LVS pass in
`signoff run signoff/dewcim_column.toml`.
