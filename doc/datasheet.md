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
corner; "flow" means OpenROAD on the routed controller. Each figure names its bench. The rows'
values come from one CI run, named in doc/results.md, which is generated from that run's
spec/values.csv. The pin levels, the plots and the linearity come from the runs named beside
them.

## Pins

| pin | direction | levels | meaning |
|---|---|---|---|
| VDDA, VSSA | supply | 1.08 to 1.32 V | analog blocks |
| VDD, VSS | supply | the same voltage as VDDA | kit cells and controller |
| IREF | input | 0.275 to 0.404 V at 2 uA within 1 % | 2 uA sunk into the macro from a current source on VDDA; opened in power-down |
| CLK | input | low below 0.538 V, high above 0.688 V | 100 MHz |
| RST_N | input | low below 0.539 V, high above 0.688 V | asynchronous logic reset, active low |
| PD | input | low below 0.539 V, high above 0.688 V | asynchronous power-down, active high |
| CONV | input | low below 0.539 V, high above 0.688 V | conversion request |
| A0..A15 | input | low below 0.535 V, high above 0.698 V | activations |
| D | input | low below 0.437 V, high above 0.771 V | weight written by a word-line pulse |
| WE | input | low below 0.424 V, high above 0.664 V | write enable |
| WL0..WL15 | input | driven to VSS or VDD; levels between not characterised | word lines, one pulse per row while WE is high |
| CODE0..CODE6 | output | VSS and VDD (kit sg13g2_buf_1) | code, 0 to 64 |
| VALID | output | VSS and VDD (kit sg13g2_buf_1) | one clock with each new code |
| READY | output | VSS and VDD (kit sg13g2_buf_1) | awake, zero code taken, idle: weights may be written |

The logic inputs' levels hold at all five corners, from the DC transfer of the first gate each
pin drives: the kit's sg13g2_buf_1 (CLK, RST_N, PD and CONV, into the controller) and
sg13g2_lgcp_1 (CLK, the comparator's clock gate), sg13g2_and2_1 (A0..A15, the row drivers),
and the column's own write-driver gates on VDDA (D into an inverter and a NAND with WE, WE into
both NANDs). Each level is the input where that gate's gain is 1 in size, the lowest such low
point and the highest such high point over the corners; the kit cells switch within 40 mV of
half the supply at every corner (39 mV at sf). Schematic runs of benches/pin_levels.sp,
`signoff sim extra/blocks.toml pin_levels --corner CORNER --samples 0 --schematic` at tt,
ss_cold, ff_hot, sf and fs:

| gate (pins) | low level (corner) | switching point, least to greatest | high level (corner) |
|---|---|---|---|
| sg13g2_buf_1 A (CLK, RST_N, PD, CONV) | 0.539 V (ss_cold) | 0.543 to 0.665 V | 0.688 V (ff_hot) |
| sg13g2_lgcp_1 CLK, GATE high (CLK) | 0.538 V (ss_cold) | 0.541 to 0.657 V | 0.678 V (ff_hot) |
| sg13g2_and2_1 A, B high (A0..A15) | 0.535 V (ss_cold) | 0.539 to 0.675 V | 0.698 V (ff_hot) |
| column D inverter (D) | 0.500 V (fs) | 0.546 to 0.668 V | 0.771 V (ff_hot) |
| column BLB NAND, D input (D) | 0.437 V (fs) | 0.508 to 0.573 V | 0.652 V (ff_hot) |
| column BLB NAND, WE input (WE) | 0.424 V (fs) | 0.510 to 0.576 V | 0.664 V (ff_hot) |

IREF is a diode input: the twenty reference devices of the bias block, through the power-down
switch. Its voltage follows the current, so a 1 % change of the 2 uA moves it by 0.86 to 1.02 mV
(a slope of 43 to 51 kOhm). The external source must deliver 2 uA into the pin at the voltages
below, 0.275 V at ff_hot to 0.404 V at ss_cold, which leaves a PMOS source on VDDA at least
0.67 V (1.08 V less 0.404 V at ss_cold). Runs of benches/iref_compliance.sp (the pin swept by a
voltage source, the bias block with the extracted column and the integrator's schematic on its
lines),
`signoff sim extra/blocks.toml iref_compliance --corner CORNER --samples 0`:

| corner | pin at 1.98 uA | at 2 uA | at 2.02 uA |
|---|---|---|---|
| tt | 0.3357 V | 0.3366 V | 0.3375 V |
| ss_cold | 0.4017 V | 0.4025 V | 0.4034 V |
| ff_hot | 0.2754 V | 0.2764 V | 0.2774 V |
| sf | 0.3564 V | 0.3573 V | 0.3582 V |
| fs | 0.3152 V | 0.3160 V | 0.3169 V |

## Timing

A frame is RST 4 clocks, INT 32, DEINT until the comparator trips (at most 100), END 1; frames
run back to back while CONV is high. From PD's release: a 2-clock synchroniser, WAKE 100 clocks
(the integrator in reset, the bias start-up assists on for the first 50), the zero frame, then
READY. A frame that reaches the DEINT limit raises no VALID and is followed by a 32-clock reset.
PD acts at once, with or without a clock; an interrupted frame raises no VALID.

The zero code holds for the die temperature at wake-up, not across temperature. Through DEINT
the OTA's input pair needs Id/Gm across its inputs, so SUM is no virtual ground and the
comparator trips some clocks after the charge on Cf has crossed zero. Every frame carries that
excess and the zero code removes it, but only at the temperature where it was taken: at a fixed
tail current the pair's Gm falls as the temperature rises. After the temperature has moved from
one end of the range to the other, codes are off by more than the transfer row's 2 counts, so
the macro must be woken again (PD high, then low) once the temperature has moved; how far it may
move before a code leaves the row is not characterised. The supply alone may move after
wake-up: the zero_supply_drift row (H4) holds the zero conversion's change across 1.08 to
1.32 V within a quarter count.

| item | timing |
|---|---|
| CONV | sampled on rising CLK edges in IDLE and in END |
| A | read only during INT; hold it from the edge that samples CONV high to the end of INT: 36 clocks, 64 after a timeout |
| VALID | high for one clock from the edge that ends DEINT; CODE changes on that edge and holds until the next VALID |
| READY | high only in IDLE; weights may be written only while it is high |
| conversion time | RST 4 + INT 32 + DEINT + END 1 clocks, DEINT lasting the raw count: 4k + 11 clocks at typical (4 of the pedestal, the rest the integrator's lag while it sinks Id and the comparator's latency), about 1.12 us at k = 16; the 11 is what the tt wake-up figure in doc/results.md (extracted) gives after the synchroniser, WAKE and the zero frame |
| wake-up | about 2.6 us from PD's release to a valid k = 16 code (row below) |

## Specification rows

Every row of the specification and every row of the project's own, with its limit, its value
at each corner (tt 1.2 V 27 C; ss_cold 1.08 V -40 C with wcs passives; ff_hot 1.32 V 85 C with
bcs passives; sf and fs 1.2 V 27 C), the worst and where, and its source and bench, is in
doc/results.md. That file is written by scripts/results_table.tcl from the CI run's
spec/values.csv and names the run; this datasheet does not retype its figures. All rows are met
there but the stretch row (psrr: 33.6 to 34.3 dB against 40, listed in signoff/pending with its
three attempts).

How some rows are taken:
- Transfer, pattern, wake-up and supply come from one transfer run a corner, from power-down
  with all-ones weights held in the cells: its first conversion, requested at the release, is
  the wake-up figure; the last k = 8 conversion is repeated under the supply ripple (40 mV peak
  to peak at the clock rate, 1 ns edges, on VDDA and VDD) and its change is the supply figure.
- The power row is VDDA's power over one whole frame between VALID pulses, IREF's 2 uA included
  (not the bench's reference diode). The logic's own power is in the controller's section below.
- Noise is an estimate from .noise (ngspice's devices are silent in transient), at 85 C. The
  figure is the noise of the charge on Cf at the end of a full-scale integration: the reset's
  kT/Cf and every noise current into SUM, the OTA's own noise referred to SUM among them,
  integrated over the 32-clock window; the OTA's output noise at VOUT at the instant of each
  comparator decision is not in it.
- Mismatch, reset, psrr and every block bench that places the column run on its extraction,
  as signoff supplies the drawn column to every deck that places it.

The supply ripple at other phases and at half the clock rate, and through the zero frame, is
in doc/supply-sweep.md (`make supply-sweep`); the transfer deck with IREF at 1.6 and 2.4 uA is
in doc/iref-sweep.md (`make iref-sweep`). The corner crossings (ss and ff at both ends of supply
and temperature, the passives' far corners, sf and fs cold at 1.08 V) are in doc/crossings.md;
two of them are held in CI by rows at ff_hot with one condition moved (assist_stability_ff_lv,
stability_ff_cold), and the two with the passives against the transistors are run only by
`make crossings` (listed in signoff/pending).

## The model

model/dewcim_macro.sv has the macro's pins and timing, the controller's RTL inside, and the
analog part as equations: charge on Cf from k·Iu + Iped over 32 clocks, the reset switch's
injection, the 8·Iu de-integration, a comparator with its effective threshold and decision
time, the bias lines' settling after PD, a clock-rate supply ripple as an offset, and a seeded
noise draw a frame. benches/model_params.tcl measures every parameter by block simulations at
each corner (the column extracted, the other blocks schematic):

| parameter | unit | block simulation |
|---|---|---|
| iu_na | nA | unit current, DC, (I16 - Iped) / 16 |
| iped_na | nA | pedestal current, DC |
| id_na | nA | de-integration current, DC |
| cf_pf | pF | Cf, AC on the integrator's cap_cmim |
| v_inj_mv | mV | VOUT - VCM after a reset release |
| v_th_mv | mV | comparator trip point on a 0.9 mV-a-clock ramp |
| t_cmp_ns | ns | CLKC to CMP at that trip |
| c_sup | mV/mV | threshold shift under a 40 mV clock-rate ripple, per mV |
| t_set_u_us | us | VBN into its 0.2 % band after PD |
| t_set_d_us | us | PG (Id's line) into its band |
| noise_counts | count | .noise estimate at the corner's temperature |

Each corner's values, as the CI run's model_params bench printed them, are in doc/results.md
with the model's transfer error on the transfer deck's events (row model_transfer). The ramp
decides every 0.9 mV, so v_th_mv is known to about 0.45 mV and c_sup, a difference of two
thresholds over 40 mV, to about 0.02 mV per mV. The model therefore cannot predict the supply
row's 1-count shifts, which depend on where the threshold sits within a count; the supply row
is judged on the transistors. The model bench (row model_agree) runs the model and the whole
macro on transistors on the transfer points alone at tt, k = 16, 15, 8, 1 and 0 back to back
from the PD release on all-ones weights held in the cells.

## Linearity (model)

`make linearity` ran the model at every corner with that corner's parameters over every k
from 0 to 16, 200 random weight and activation patterns a k (seed 1, the model's noise on),
3400 conversions a corner (doc/linearity.md):

| corner | worst INL | worst DNL | worst single error |
|---|---|---|---|
| tt | -0.255 count | -0.050 count | 1 count |
| ss_cold | +0.130 | -0.060 | 1 |
| ff_hot | +0.050 | -0.020 | 1 |
| sf | -0.130 | -0.030 | 1 |
| fs | 0.000 | 0.000 | 0 |

INL is the mean code less 4k, against the ideal line without a fit. The model's unit sum is
linear in k by construction (k·Iu, with Iu from the k = 16 operating point), so these curves show
the gain error, the quantisation and the noise, not any bending of the column's current with k;
the transistors' own k-dependence is covered by the transfer row at k = 0, 1, 8, 15 and 16 and
by the memory pattern, not by a sweep of every k.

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
