# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix now in the
design. Figures come from schematic runs at the corner named.

## Unit current at half its value (bias, tt)
The reference diode was one W = 10 um, L = 20 um device for twenty W = 0.5 um units. Narrow
devices carry less current per width, so Iu came out at 59 nA from 1.7 uA. The reference is now
twenty devices of the unit's own geometry, which gives 102 nA from 2 uA.

## Stacked leg devices 1.6 % weak (bias, tt)
An 8x leg built from 2-series, 2-parallel groups of unit devices (for four times the unit's area)
carried 1.6 % less than the same number of single units, because the lower device of each pair
runs at a small Vds. The leg is now eight branches identical to a column unit. Matching comes
from the units' own size instead: W/L = 1/40 puts them near strong inversion (gm/I about 11/V),
about 1.4 % sigma each.

## Gain error from SUM moving with k (column and integrator, tt)
A single-stage OTA carrying k Iu through Cf needs an input difference of k Iu / gm, so SUM sat
35 to 40 mV below VCM during a full-scale INT. The unit sources, with their drains on SUM, lose
1.5 % per 100 mV of Vds, which gave a 0.9-count gain error at k = 16. Each unit and each leg
branch now has its own cascode, and the error fell to 0.4 count.

## Zero-current state in the cascode bias (bias, ss_cold)
The cascode gate line VCASU was fed from a copy of the de-integration PMOS line, which is itself
set by the cascoded leg: with no current anywhere the loop holds, and the ss_cold operating point
found that state (VOUT did not move). VCASU is now fed from the VCASP branch, which VBN alone sets.

## OTA output floor above VCM (integrator, tt)
With the folding cascode gate at 0.69 V the NMOS stack needed VOUT above about 0.5 V, while the
reset loop holds VOUT at VCM (0.44 V). The loop ran out of gain and SUM sat 65 mV off. The
cascode gate diode was lengthened to give about 0.52 V, which leaves the folding nodes at 0.18 V.

## Comparator hysteresis from its SR latch (comparator, tt)
The latch's gates loaded the StrongARM outputs unequally, by the state held, and moved the
threshold about 3 mV toward the previous decision. Identical minimum inverters now buffer both
outputs into a NAND SR latch.

## Comparator kickback through unequal source impedances (comparator, tt)
The forming input channels kicked both gates by the same charge, but the 0.5 pF INP side moved
four times more than the 2 pF INN side, and the threshold went past -12 mV. The tail now limits
its current, and a small MIM capacitor from the inverted clock to each input takes the charge
back. MOS dummies tried first did not track corners (tenfold spread); MIM caps do.

## Miller kick from the latch nodes (comparator, tt)
The X nodes rising at about 0.6 V/ns drove current through the input pair's Cgd into the input
sources, about 1.5 mV differential. PMOS cascodes with their gates at VSSA now sit between the
pair and X.

## Comparator slow at ss_cold (comparator, ss_cold)
A weak tail decided in 4.1 ns at ss_cold, and a stronger one drew 9.6 uA at tt. The tail is four
times stronger and is cut once a decision is made: 2.8 ns and 7.7 uA.

## d_cosim outputs start at 0 (controller)
d_cosim holds every output at 0 through the operating point, which would start the analog blocks
powered up and out of reset. RST_INT and PD_A leave the wrapper inverted and pass a kit inverter,
and every controller flop resets to 0, so the operating point is the power-down state.

## Power-down current over the limit (all blocks, ff_hot)
The first whole-macro power-down run drew 212 nA from VDDA at ff_hot, against 200 nA. Long-channel
NMOS devices have a threshold near 0.2 V, so with their gates at VSSA they still leak several nA
per micron at 85 C, and the PMOS clamps that held the gate lines at VDDA fed them: the OTA's
folding stack (36 nA), its cascode gate sink (17 nA), the IBO sink, the DUMP buffer's bias sink
and the 8x leg (10 nA each). Short-channel switches now open those branches in power-down, and
the MIRD clamp is gone. The run gave 173 nA afterwards.

## Bias lines still moving at the zero frame (bias, ff_hot; open)
The start-up assists drive about 20 uA into VBN and out of the PMOS line for the first 50 WAKE
clocks. VBN overshoots and then relaxes through the reference diode alone, so at ff_hot it is
still 22 mV above its final value when the zero frame starts (the PMOS line 50 mV, VCASU 40 mV).
The codes hold (63 at k = 16) because the units and the 8x leg share VBN, but the zero frame is
taken on moving currents, which DR2 forbids. A weaker assist halved the drift and did not remove
it. The assist has to end near the final value (a replica, or a shorter and stronger pulse with
a clamp), which is still to be done.

## Supply ripple shifts the k = 8 code by 2 counts (whole macro, ss_cold and sf; open)
The supply bench's 40 mV square ripple at the clock rate, started after the zero frame, moved the
k = 8 code by 2 counts at ss_cold and sf (1 at tt and fs, 0 at ff_hot), against 1. The
integrator's PSRR is only 30 dB at 1 MHz (25 dB at ff_hot), and at the clock rate the ripple
reaches VOUT and the bias lines in step with each comparator decision, so it acts as an offset
that the clean zero code does not hold. No fix is in yet; the row is on the pending list.

## Code bits read as zero (benches)
The first whole-macro runs printed codes with random low bits missing: the control block summed
each code into a vector named code0, code1 and so on, which replaced the node voltages of the
same names, so the next reads of those lines failed. The sums are now named conv0, conv1, and the
bits are read as each line's largest value in a window while VALID is high.

## Runs of the whole macro take 2 to 4 minutes per simulated microsecond
About 1200 PSP transistors switch at 100 MHz, and each clock edge forces short time steps.
A 0.7 us piece ran more than twice as long at reltol = 1e-4 as at the default, so the sign-off
runs use gear integration at the default tolerance; the transfer codes at tt are exact with it. The transfer bench was
cut to six conversions and the wake-up bench ends at 3.1 us. With eight runs at once the
transfer bench at ss_cold passed its 30-minute limit in the first whole CI run, and the pattern
row, which has no pending entry, failed for want of a figure; the whole-macro benches now have
60 to 90 minutes.

## Bench traps met
- vlnggen names its library after the first argument ending in ".v"; with .sv sources it wrote
  build/.so. The Makefile renames it.
- In an ngspice control block `>` redirects output and `let x = a > b` does not compare; the
  benches use `gt`, `lt` and `le`.
- After .noise the current plot holds only the integrated totals; the noise bench selects
  noise1 before writing the spectra, and writes device vectors by name, because the kit
  resistors' sub-source names contain spaces.
- sinc^2(pi f T) ripples with period 1/T, far finer than a decade grid; the estimator resamples
  between points up to 100/T and uses the mean of sin^2 above.
