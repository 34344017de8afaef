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

## Bias lines still moving at the zero frame (bias, ff_hot; replaced)
The start-up assists drive about 20 uA into VBN and out of the PMOS line for the first 50 WAKE
clocks. VBN overshoots and then relaxes through the reference diode alone, so at ff_hot it is
still 22 mV above its final value when the zero frame starts (the PMOS line 50 mV, VCASU 40 mV).
The codes hold (63 at k = 16) because the units and the 8x leg share VBN, but the zero frame is
taken on moving currents, which DR2 forbids. A weaker assist halved the drift and did not remove
it. The assist has to end near the final value (a replica, or a shorter and stronger pulse with
a clamp). These assists were replaced; the entry below follows the work.

## Supply ripple shifts the k = 8 code by 2 counts (whole macro, ss_cold and sf; closed, see H2 below)
The supply bench's 40 mV square ripple at the clock rate, started after the zero frame, moved the
k = 8 code by 2 counts at ss_cold and sf (1 at tt and fs, 0 at ff_hot), against 1. The
integrator's PSRR is only 30 dB at 1 MHz (25 dB at ff_hot), and at the clock rate the ripple
reaches VOUT and the bias lines in step with each comparator decision, so it acts as an offset
that the clean zero code does not hold. The path and its fix are in the entry on the input
pairs' wells below; the row is met at every corner.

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

## Cheaper whole-macro runs that moved the codes (benches, tt, ss_cold, ff_hot)
To fit CI on two cores we timed the transfer deck with cheaper settings, each against the codes
it gave. Feeding the logic inputs through 1 kOhm instead of kit buffers and trapezoidal
integration with steps up to 2 ns kept every code at tt, ss_cold and ff_hot (64, 60, 32, 4, 32,
0 at tt) and brought a run from 3.3 to 5.2 minutes per simulated microsecond down to about 2 on
a loaded machine. A charge tolerance of 1e-13 C (chgtol, ten times the default) halved that
again, but the codes moved by up to 2 counts at every corner (65, 61, 30, 4, 34, 0 at tt), so
the default stays. A run's time is almost all device evaluation (89 % in a profile of the demo
deck), 40 to 50 time points a clock period, most of them at the clock's edges.

## Bench traps met
- vlnggen names its library after the first argument ending in ".v"; with .sv sources it wrote
  build/.so. The Makefile renames it.
- In an ngspice control block `>` redirects output and `let x = a > b` does not compare; the
  benches use `gt`, `lt` and `le`.
- After .noise the current plot holds only the integrated totals; the noise bench selects
  noise1 before writing the spectra, and writes device vectors by name, because the kit
  resistors' sub-source names contain spaces.
- Tcl's regular expressions read `\b` as a backspace, not as a word boundary, so the command
  benches' search of their ngspice logs for `Error:` lines never matched, and a deck whose
  control block failed still passed. The search now uses `\y`; tests/bench_scripts.test runs a
  deck with an error line and expects the bench to fail.
- sinc^2(pi f T) ripples with period 1/T, far finer than a decade grid; the estimator resamples
  between points up to 100/T and uses the mean of sin^2 above.

## Metal1 under its minimum area at the column's stacks (column layout, DRC)
The first GDS of the column broke M1.d (0.09 um²) at 66 places in `signoff run
signoff/dewcim_column.toml --only drc,lvs`. Each via stack on a bit-line, SUM or DUMP terminal of
a narrow device (W = 0.15 or 0.2 um) had a Metal1 pad of 0.26 by 0.33 um, 0.086 um². The stacks
sit 0.1 um below the source/drain line to clear the gate contact, so the pad could not grow
upwards. It is now 0.3 um wide (0.099 um²), and the deck finds nothing.

## N-well notches in the write-driver row (column layout, DRC)
The same run gave two NW.b markers (notch under 0.62 um) between the driver PMOS. The row's n-well
began at 4.8 um, above the wells that the kit's generator draws round the 1 um PMOS (from
4.43 um). It now begins at 4.3 um.

## Branch charge over its limit on the extracted column (column, ff_hot)
The first extraction gave 0.167 fC at ff_hot against 0.16, and 0.112 fC at tt (`signoff sim
signoff/dewcim_column.toml column`). At the reset release SUM is kicked from 0.49 V to 0.07 V just
as the branch is steered onto it, and the cell's X node follows it. Runs of that deck with single
coupling capacitors taken out of the extracted netlist showed that X's 0.15 fF to SUM alone was
worth 0.033 fC, because SUM's Metal3 line ran over X's wire under the SUM switch. The two switches
changed places, so that SUM's line lies on the far side of its switch from X: X now couples
0.04 fF to SUM, and the row holds at every corner (0.129 fC at ff_hot, 0.057 fC at tt). The margin
rests on SUM's capacitance: the schematic with only the 22 fF estimate between blocks gives
0.174 fC at ff_hot.

## Gain error at ff_hot from the unit cascode gate (bias, ff_hot)
The transfer row sat on its limit at ff_hot (codes 62, 58, 31 for k = 16, 15, 8). The mismatch
bench run without mismatch showed a DC gain error of -1.79 counts at k = 16 there. The cascode
gate came from two NMOS diodes at 100 nA, which tracked Vt and put the unit sources' drains at
0.13 V at ff_hot (0.31 V at ss_cold). The sources left saturation, and the 8x leg, whose
cascodes see PG rather than VCM, sat 8 mV higher and ran 2.3 % strong. The PG assist's long
NMOS leaked a further 4.8 nA out of PG (0.6 % of Id). The cascode gate is now a replica of the
cascode at the unit's density between two rhigh resistors in 3:7, so the drains sit at
0.3 (VDDA - Vgs), 0.20 to 0.35 V over the corners. The assist has a short switch below it and
PG's clamp is two in series. The gain error is now -0.15 count at ff_hot (mismatch bench) and
-0.165 count in the error-split bench, -0.12 at tt and -0.05 at ss_cold.

## Reset injection moved with the supply (integrator, every corner)
The reset release left 4.39 counts on Cf at ff_hot and 3.33 counts at the same corner with a
1.08 V supply (reset bench, sharp edge). The zero frame removes it only while it repeats, so a
supply move after wake-up shifted every code by up to a count. A dummy switch of half the
switch's area on SUM, driven by an inverter of RST, now takes back the SUM-side charge. The
injection is 0.08 to 0.10 count at ss_cold, tt and ff_hot at both 1.08 and 1.32 V (scratch runs
of the reset bench). The zero conversion moves by 0.117 count across the supply range at
ff_hot and 0.100 at ss_cold (error-split bench). The kick on SUM at the release is still -200
to -370 mV, as the dummy turns on after the switch is off.

## DUMP buffer with 13 to 21 degrees of phase margin (bias, every corner)
The new loop-gain bench showed the buffer's unity gain at 36 to 54 MHz with a 54 fF Miller
capacitor, past the output pole on DUMP: 13 deg at ff_hot, 21 deg at ss_cold. A 0.29 pF
capacitor with a triode NMOS of about 40 kOhm in series now gives 73 deg at ff_hot, 84 deg at
tt and 105 deg at ss_cold (dump_stability bench). An rppd resistor in its place made the fs
operating point report a singular matrix on the node between the two.

## Bias lines still moving at the zero frame (bias, tt, sf, fs, ff_hot; closed)
The new bias bench takes each line's final value from an awake operating point and its band
from its move for IREF up 0.2 % (VBN 0.14 to 0.20 mV). The old assists drove VBN to 815 mV and
PG to 88 mV at ff_hot, and no line settled by the zero frame. VBN's own time constant
is 153 ns at ss_cold and 224 ns at ff_hot (66 unit gates, 20 of them in the reference), so the
assist must end within about 2 mV at ff_hot. Attempts, each a bias-bench run at ff_hot and
ss_cold:
- The reference alone on a node of its own (VR) during ASSIST, kicked up by a MIM capacitor at
  the release, with a 5-transistor OTA driving VBN after it and VR joining VBN when ASSIST
  falls. PG and VCASP get a charge kick at the release, VCM a 6.4 uA divider. With the OTA's
  gates on VBN and VR, their channel charge moved the joined line by -5 to -12 mV at the join.
- The OTA reaching VR and VBN through switches: the join is clean, and every line is inside its
  band by 1.006 us at ss_cold (limit 1.025 us). At tt, sf, fs and ff_hot the OTA's systematic
  offset is too large: +2.8 mV at tt, and from -1.2 mV (ss_cold) to +16 mV (ff_hot) with a
  4 um/1 um tail; a weaker tail gave -2.7 and -4.7 mV and was too slow at ss_cold. With the
  committed cells VBN is inside its band by 1.021 us at tt, 1.018 us at sf and 1.030 us at fs
  and still outside at ff_hot, and PG and IBO are still outside at the end of the run at those
  four corners (scratch runs before the last change left VBN 0.28 mV low at ff_hot and PG and
  IBO off by about twice their bands).
- The third attempt makes the join cancel the offset. During ASSIST the twenty reference
  devices keep their gates on VBN and put their drains on a node X of their own, which takes
  IREF; the same OTA follows X onto VBN. X integrates IREF less the reference current, so the
  loop settles where the reference carries IREF, whatever the OTA's offset, which now only sets
  X - VBN (+5.2 mV at ss_cold, -2.8 mV at ff_hot). When ASSIST falls the OTA stops and a switch
  joins X to VBN, which moves the drains by that offset alone. The loop has two integrating
  nodes, X and VBN (4.7 pF behind the OTA), so a resistor and capacitor on X (36 kOhm, 1.37 pF)
  put a zero below the follower's pole; a new row holds its margin (assist_stability, 60 deg).
  The OTA's mirror went from L = 8 to 2 um (its pole cost 12 deg at ss_cold) and its output
  switch from 1 to 2 um (8 kOhm with VBN's 4.7 pF was a pole inside the loop). A wider input
  pair (32 um) raised the OTA's gm but lowered the margin at ss_cold to 39 deg. The capacitor also kicks X at the release; the kick is set so that PG
  reaches its value from above at ss_cold and fs, since PG's own time constant (110 to 130 ns
  at ss_cold) is what is left: with 0.34 pF of kick the last line settled at 0.88 us at
  ss_cold, with 0.54 pF VBN overshot and the last line settled at 0.81 us. With the resistor on X
  the stability bench's operating point met a singular matrix in gmin stepping at ff_hot; the
  network is now switched at X and hangs on nothing while awake. The sizing figures above come
  from scratch runs of the bias and assist_stability decks.
  Runs (signoff sim, bias and integrator schematic, column extracted, wire estimates of the
  macro netlist): the last line is inside its band at 0.716 us at tt, 0.706 at ss_cold, 0.686
  at ff_hot, 0.686 at sf and 0.733 at fs, PG last at tt, ss_cold and fs; the loop's margin is
  71.7, 65.6, 65.5, 72.2 and 71.3 deg. The row is met. On the whole macro the wakeup bench
  gave a valid k = 16 code at 2.545 us at ff_hot and 2.496 us at ss_cold, with VBN at the zero
  frame within 0.03 mV of its value at the first conversion; powerdown at ff_hot drew 164.9 nA.
  Six fixed-seed mismatch samples of the bias bench (outside the row, which runs the nominal
  sample) gave 0.72 to 0.81 us at tt, 0.68 to 0.72 us at ff_hot and 0.66 to 0.94 us at ss_cold;
  the slowest line there is VCM, which sits up to 9 mV off its final value while its assist
  divider is on and settles with its own 166 ns after ASSIST falls. Resistors of four times
  the area in both VCM dividers brought that sample from 0.94 to 0.84 us only, so the rest is
  still to be found; nothing of it is changed yet. Not run: an extracted bias block.

## Floating start-up OTA nodes (bias, tt)
With ASSIST low the start-up OTA's tail, mirror and the nodes behind its switches floated, and
the awake operating point of the error-split bench failed at tt (timestep too small). They are
now held at VSSA while ASSIST is low.

## Integrating operating point 0.2 V low (noise bench, tt, ff_hot, sf, fs)
The noise bench sets its operating point by an ideal current IDC into SUM and 1 GOhm across Cf,
and IDC was taken from the branch current. With the committed cells VOUT came out at 0.16 to
0.42 V instead of VCM + 0.1 V, and the bench stopped, with or without the new start-up: besides
the branches and the resistor, 0.22 nA flows into SUM at tt and 85 C (the open reset switch
carries 33 fA of it), and at 1 GOhm each pA is 1 mV. IDC is now bisected on VOUT within 50 nA
of the first guess (command_bench.tcl, shared with the stability bench's integrating loop).

## Bench traps met (error-split bench)
- A vector made by let or meas belongs to the plot that was current; after the next transient
  it is not found by name, so the bench keeps such values in control variables (set) first.

## Comparator kick on the integrator's output (comparator, tt and ss_cold; H5)
The StrongARM's input pair sat on VOUT and VCM directly. At each evaluation its channels formed
and drew their charge from the input gates, and on the macro's own VOUT (the OTA's output, tied
to SUM through Cf) that moved VOUT by 39 mV within the evaluation and back at precharge, against
3.5 mV on the 2.9 pF VCM line. The latch decided on the kicked value: on a slow ramp of VOUT it
tripped with VOUT still 9 mV above VCM. The old bench had driven the inputs from 1 kOhm sources
with 0.5 and 2 pF, so its 0.25-count rows passed. Figures from the new comparator bench (bias,
column and integrator driving INP, VCM driving INN) with the old comparator at tt.
A continuous-time preamplifier now stands between the inputs and the latch: a PMOS pair on IBO,
PMOS cascodes with their gates at VSSA, NMOS diode loads. Three attempts led to its sizes:
- Cascodes of L = 0.13 um under the latch's 8 um input pair: the latch kicked the preamplifier's
  outputs by 0.39 V at ff_hot, which cut the cascodes off, and VOUT still moved 1.56 mV.
- A 2 um latch pair and cascodes of L = 0.5 um: 0.04 mV at ss_cold and 0.12 mV at ff_hot, but a
  decision time of 2.97 ns at ss_cold, because the preamplifier's outputs sit at 0.44 V there.
- A 4 um latch pair for its offset, a tail switch of twice the strength for the decision time,
  and larger loads: the figures in the README.

## Supply ripple reaches VOUT through the input pairs' wells (integrator and comparator, ss_cold; H2)
The path was found with a block bench of two k = 8 frames (bias, column, integrator, comparator
and kit buffers, no controller), a clean frame and one under the supply bench's ripple, and a
hold bench that releases the reset and steers nothing, so VOUT should stand still. At ss_cold,
with the preamplifier in place and a 40 mV ripple on VDDA alone, VOUT and SUM moved 20 mV peak to
peak and VCM 2 mV; with the ripple on VDD alone VOUT moved 0.05 mV. The unit and leg currents
kept their ratio within 0.09 % and VCM its level within 0.16 mV. So the ripple acted on the
comparator's decisions through VOUT - VCM, whose instantaneous value follows VDDA's edges: the
first frame bench moved the trip by 3.7 clocks. The coupling was the gate-to-well capacitance of
the PMOS pairs whose gates sit on SUM (the OTA's, 20 um2) and on VOUT (the preamplifier's), with
the wells at VDDA. Attempts in the hold bench, VOUT peak to peak under the VDDA ripple:
- a 1 pF capacitor on the OTA's tail node alone: 17.7 mV;
- the OTA pair's bulk on its tail and 0.5 pF there: 6.9 mV;
- the preamplifier's pair on its own tail as well: 2.1 mV;
- 1 pF on the OTA's tail and 0.5 pF on the preamplifier's: 1.5 mV;
- and 0.5 pF from the OTA's output cascode gate VCP to VDDA, which under-followed the supply by
  5 mV: 0.9 mV on VOUT, 0.6 mV on VOUT - VCM at the decisions.
The last is the design now.

## Frames after a short reset unlike the zero frame (integrator, ff_hot)
The 1 pF capacitor that held the OTA's tail against supply ripple, with the input pair's bulk on
the tail, made TAIL remember the length of the last reset: 771.9 mV before a release after a
long reset, 774.6 mV after a 4-clock one. The zero frame follows the long reset of WAKE and
back-to-back frames a 4-clock one, so they differed by 0.121 count at ff_hot (error-split
bench, zero_frame_drift row, 0.1 allowed). Without the capacitor the drift was 0.023 count but
the supply shift at ss_cold went back to 2 counts; a quarter of it (about 0.25 pF) gave 0.057
count and a 1-count shift at ss_cold and sf (supply bench), and is in.

## Comparator bench's ramps relied on the old reset injection (comparator bench, every corner)
The bench's ramp down started from the 15 mV that the reset release used to leave on VOUT. With
the dummy switch VOUT starts within 0.2 to 3.6 mV of VCM, the ramp up ended below VCM and every
comparator row went unmeasured. A 30-clock lift by one unit then came first: the ramp down
started 11 to 18 mV above VCM at every corner (10 clocks now, see the fix branch's notes).

The supply sweep (doc/supply-sweep.md, 35 whole-macro runs of the schematic) then gave a k = 8
shift of 0 in every case at ss_cold, tt and fs, 0 at sf except 1 at half the clock rate in
phase with the clock, and 1 in every case at ff_hot, against the row's 1 count. That the
ff_hot code moves from 32 to 31 at every phase, the zero frame rippled or not, points to a part
of the shift that does not follow the phase; its size below one count is not known, because the
whole-macro decks give whole codes. Block benches at ff_hot under ripple are still to be run.
The reset release's share: in the frame bench at ss_cold with the ripple on VDD alone, which
moves RST's swing, VOUT - VCM at the decisions moved 0.18 mV (0.05 count); it was not
separated at other phases or corners.

## Sparse solver 13 times slower at ss_cold (whole macro, ss_cold; CI time)
The transfer bench at ss_cold took 36 minutes in a whole CI run, twice as long as at the other
corners. A 2.5 us piece of its deck took 497 s at ss_cold and 240 s at tt with the same number of
time points (17722 and 17417) and Newton iterations; ngspice's statistics put the difference in
the matrix factorisation, 226 s against 18 s. At -40 C the devices' off conductances fall under
the default pivot threshold (pivtol 1e-13), and the solver's pivot search and fill-in grow. With
pivtol = 1e-20 the same piece took 272 s, factorisation 24.5 s, with the same iterations and
time points. It is set for every run in signoff/dewcim.toml. KLU instead of the sparse solver
failed the operating point (timestep too small); trtol = 10 changed nothing; pivrel = 1e-5 was
slower and was stopped.

## Comparator threshold depends on the time step (model_params bench, tt)
The model_params ramp, with the comparator deciding on the integrator's own VOUT, read the
threshold as 0.18 mV at a 0.1 ns step, 3.8 mV with the step capped at 1 ns and 11 mV with trap
and a 2 ns cap. The whole-macro benches run at the 2 ns cap: there the comparator's effective
threshold is further from the circuit's, but the offset is the same in the zero frame and in
every conversion and the zero subtraction removes it (the transfer codes were compared at both
settings at tt, ss_cold and ff_hot and were equal). The model's parameter run keeps 0.1 ns. The
model is compared with the whole macro at the 2 ns cap, so agreement within 1 count rests on the
zero subtraction as the macro's codes do.

## The model bench's macro ran without its controller (model bench, tt)
The model bench's first transistor run copied the macro's netlists with the project's root
written over $ROOT, but the macro's include of the controller's netlist still named the
original file, whose d_cosim line kept $ROOT. ngspice printed that d_cosim failed to load its
library and went on with the controller's outputs held; the deck's READY check at the first
write stopped the run after 15 minutes. The copy now includes the run folder's own controller
netlist, the bench checks both copies, and the command benches fail on any "failed to load"
line.

## Stability bench stopped at a crossing (stability bench, ff, -40 C, 1.32 V, bcs; closed)
In the crossings run, the stability bench's integrating-loop operating point, found by
bisecting a DC current IDC into SUM with gmin stepping, printed a singular-matrix warning at one
trial point (a unit's cascode node, xcol.x9), and the bench fails on any such warning, so the row
got no figure at that crossing; the same logs read 70.0 deg (reset loop) and 69.6 deg
(integrating loop). Cause: a trial IDC up to 50 nA off the branches' current had only RDC, then
1 GOhm across Cf, to flow through, so on the way to the trial's solution SUM could be pushed far
above the range where the unit switches conduct; their drains, the cascode nodes, then carried no
current and had no other DC path. Fix (benches/stability.tcl): RDC is 10 MOhm, so a trial 50 nA
off moves SUM by 0.5 V at most; its pole with Cf (7 kHz) is far below the loop's unity gain
(18 to 31 MHz over the 13 corners). The shared bisection (benches/command_bench.tcl) takes RDC's value from the deck
for its first guess instead of assuming 1 GOhm. A scratch copy of that crossing's deck with
10 MOhm gave 69.63 deg against 69.60 deg with 1 GOhm, without the warning. The bench's error
handling is unchanged. Runs: `signoff sim extra/crossings.toml stability --corner ff_cold_hv
--samples 0` gave pm_deg 70.02 and pm_int_deg 69.63 (schematic integrator); the 13 corners'
runs are listed in the section below.

## Repairs from a reading of the benches and the model (reset, noise, model, comparator bench)
Each of these was found by reading, and each fix was checked by the runs named.

- **Model: a decision landed inside the clear.** A decision scheduled at a CLKC edge
  (`cmp <= #(t_cmp_ns)`) was not cancelled when RST or PD rose within t_cmp of the edge, so CMP
  read 1 inside the clear, which the transistor SR latch (cleared by CLR = RST and by PD, the
  clear dominating) never does. Fix: a pending decision is dropped when RST or PD rises. The
  controller bench's case cmp_clear raises PD, RST_N and RST 0.5 ns after a clocked trip; on
  the previous model it failed 13 checks, on the fixed one none (`make ctrl-bench`).
- **Model: defaults were not the tt figures.** iu_na, id_na, v_inj_mv, v_th_mv and the others
  were early figures (v_inj_mv 9.0 against 0.86 mV). They are now what
  `signoff sim signoff/dewcim.toml model_params --corner tt --samples 0` printed; `make model`
  gives 63, 60, 32, 4, 32, 0 as model_params does at tt.
- **Noise groups by name patterns.** The dummy switch XSWD and its driver XRDP and XRDN fell in
  "ota", and 290 of the 425 noisy devices in "other", among them eight of the ten unit-cascode
  replicas and its two resistors (the pattern named XREP1 and XREP2 alone). cap_cmim's series resistor also
  makes noise. Fix: each device is named under its block and role, a name that no role holds
  fails, and a test checks the netlists one to one. At ss_cold and 85 C the reset group is
  0.00304 count, not 0.00002: XRDP, the dummy's driver, is nearly all of it. rms_counts is
  0.08204 as before.
- **Reset bench read SUM from the probed operating point.** vsum_mv, vcm_mv and the reference of
  sum_kick_mv came from the operating point with +0.5 uA drawn out of SUM, which moves SUM by
  10.5 mV at tt: vsum_mv read 433.10 mV for 443.61 mV, sum_kick_mv -247.41 mV for -257.92 mV,
  ron_copy_kohm 0.679 for 0.695 kOhm. A third operating point without the probe now gives them.
- **Comparator bench cost 3 minutes a corner.** A 30-clock lift, a 45-clock ramp down and a
  40-clock ramp up put 98 decisions and 1.6 us into each run. Decisions cost most of the time.
  The ramps now start 3 to 8 mV from VCM (10-clock lift), with 22 decisions down and 30 clocks
  up, and the reset is 5 clocks: 1.04 us and 67 decisions, 113 to 124 s a run against 176 to
  182 s at tt, ss_cold and ff_hot. The first trip's decision time depends on where the ramp
  meets the threshold within its 0.45 mV step: a trial with a fast lift (seven units for one
  clock) landed the first trip at ss_cold closer to the threshold and read 3.04 ns, over the
  comparator_time row's 3 ns, where the old bench read 2.56 ns and the committed one 2.58 ns.
  In that trial the last decision above VCM came at +0.35 mV and the first trip at -0.05 mV,
  against -0.37 mV in the old bench. So the comparator at ss_cold takes more than 3 ns for some
  overdrives within the row's 0.12 count, and the row's figure depends on the ramp's phase.
  Neither the comparator nor the row is changed here.
- **Stale comparator comment.** The CKB comment named two compensation capacitors that the
  preamplifier replaced; the preamplifier's tail read 4.5 uA where the tt operating point gives
  4.4 uA.

## Integrator supply rejection at 1 MHz under 40 dB (psrr bench, every corner; open)
The stretch row psrr asks 40 dB from VDDA to VOUT - VCM, referred to the OTA's input through
A_dm (the psrr bench's header). Figures below come from `taskset -c 3,4 signoff sim
signoff/dewcim.toml psrr --corner C --samples 0` (extracted column, schematic bias and
integrator) unless a scratch run is named; scratch runs are ngspice on copies of that run's
deck and cells with the changes named, not committed.

### The bench's operating point (psrr bench, ff_hot; closed)
The bench set IDC, the DC current into SUM that stands in for the integration, from the branch
current alone. The dummy switch XSWD, on while integrating with its gate at VDDA, also passes its
gate current into SUM: 0.15 nA at tt, 1.38 nA at ff_hot (op_dummy_gate_na), and through the
1 GOhm across Cf each pA is 1 mV. VOUT sat at 0.392 V at tt and 0.157 V at ff_hot instead of
VCM + 0.1 V (0.543 and 0.587 V); at ff_hot the output cascode left saturation, A_dm fell to
-1.7 dB and VOUT - VCM read 20.1 dB. IDC is now stepped on VOUT itself, and a trim that misses
by more than 1 mV stops the run before any figure: 34.3 dB at ff_hot. This current is the
likely source of the 0.22 nA that the noise bench's note above ("Integrating operating point
0.2 V low") left unnamed; that bench's 85 C was not rerun for it.

### Where VDDA reaches VOUT - VCM
Scratch run: the psrr deck at each corner (extracted column) with the bias and integrator
flattened and the VDDA pins of each group of devices on an AC source of their own, one AC run a
group; each row is that group's |VOUT - VCM| over A_dm, in thousandths (0.01 is 40 dB). The
groups add up, as phasors, to the bench's own figure at every corner.

| path (devices whose VDDA pins ripple) | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|
| dummy switch: RSTB at VDDA, 52 fF of channel on SUM | 21.7 | 18.7 | 25.2 | 21.1 | 22.2 |
| VCM divider: VCM's ripple through C_SUM/Cf | 16.9 | 11.5 | 21.9 | 16.6 | 17.2 |
| OTA top mirror XMP3 to XMP6 | 9.0 | 20.9 | 5.7 | 9.1 | 9.0 |
| VCASU divider: the unit currents through their gds | 7.5 | 8.6 | 6.8 | 7.6 | 7.4 |
| VCP stack XMPC, XCVCP | 3.6 | 10.0 | 2.9 | 3.8 | 3.4 |
| bias switch gates and inverters at VDDA | 2.5 | 2.5 | 2.6 | 2.6 | 2.2 |
| column: steering gates, cells, write drivers | 2.3 | 1.5 | 2.8 | 2.2 | 2.4 |
| the bench's IREF source | 1.4 | 1.9 | 1.1 | 1.4 | 1.3 |
| IBO diode, its copies, the tail | 0.7 | 0.4 | 0.9 | 0.6 | 0.9 |
| all together (psrr_db) | 20.6 (33.7) | 19.5 (34.2) | 19.3 (34.3) | 20.5 (33.8) | 20.8 (33.6) |

So no single path sets the figure. At tt the two largest nearly cancel in phase (dummy
-20.6 + 6.8j, VCM +8.8 - 14.4j, in thousandths); what is left is in quadrature, the currents
into SUM that Cf integrates. The top mirror is largest at ss_cold, where XMP3 and XMP4 sit below
their saturation voltage (Vds 0.217 V against 0.267 V; 0.259 against 0.270 V at tt; scratch op
run). Without any integrator path and without VCM's, the bias, column and IREF paths alone give
38.2, 37.3, 38.6, 38.2 and 38.4 dB at tt, ss_cold, ff_hot, sf and fs: the integrator cannot
reach 40 dB by itself, and VCASU is the largest of those paths.

### Three attempts, none kept
Scratch psrr runs at the five corners (tt, ss_cold, ff_hot, sf, fs), then block runs of the
third attempt with the changes in the cells.
- Integrator only: reset switch W 8 to 2 um and dummy 4 to 1 um (a quarter of the dummy's
  coupling), top mirror W 4 to 12 um (saturated at ss_cold): 34.5, 34.5, 34.4, 34.4, 34.5 dB.
  The dummy's path had been cancelling VCM's; with it small, VCM's shows. The mirror alone at
  12 um: 33.2, 33.1, 34.0, 33.3, 33.2 dB.
- The same with a MIM capacitor from VCASU to VSSA in the bias: 0.5 pF 36.5, 37.9, 35.6, 36.5,
  36.5 dB; 1 pF 37.9, 39.2, 36.8, 37.9, 37.8; 2 pF 38.6, 39.8, 37.8, 38.6, 38.6; with VCM's
  capacitor doubled as well (on 1 pF): 38.2, 40.8, 36.2, 38.2, 38.2. VCASU's divider is about
  200 kOhm: with 0.5 pF VCASU entered its 1 mV band only 1.04 us after the release at tt and
  never at ss_cold, with 1 pF at none of tt, ss_cold, ff_hot (signoff sim bias, the capacitor in
  the cell for the run), against the zero frame at 1.025 us. A larger VCM capacitor only turns
  VCM's path into quadrature.
- Line filters that ASSIST bypasses, in the cells: the VCM divider's node feeds the VCM line
  through 2 MOhm (rhigh, 735 um) with 1 pF on the line, and VCASU's through 2.65 MOhm (975 um)
  with 0.25 pF, each with an NMOS and a PMOS switch (W 1 um, L 0.13 um) across the resistor while
  ASSIST is high; VCM's 2x assist divider removed; switch and dummy as in the first attempt. psrr
  48.6, 45.5, 43.0 dB at tt, ss_cold, ff_hot (`signoff sim signoff/dewcim.toml psrr bias --corner
  tt,ss_cold,ff_hot --samples 0`; scratch sf 48.9, fs 48.4). The bias bench failed: VCASU never
  entered its 1 mV band at tt and ss_cold (t_settle 99), nor PG at ss_cold. At VCASU's 0.54 to
  0.57 V neither switch conducts well (gate to source 0.52 to 0.66 V for the NMOS, with its body
  effect, and 0.54 to 0.57 V for the PMOS), so at tt VCASU's divider node was still 9 mV low when
  ASSIST fell (scratch transient of the bias deck) and the 1.1 us filter carried the error past
  the zero frame. With the VCM filter, switch and dummy and no VCASU filter (the same command with
  error_split and reset added): psrr 39.5, 38.3, 38.8 dB; VCM settled into its band earlier (0.29
  to 0.39 us from release against 0.64 to 0.70 us); but reset_residue read 0.40, 1.38 and 0.23
  count against 0.25, the smaller switch (R_on 3.0 to 3.3 kOhm) leaving too much of the 0.3 V
  excursion in 4 clocks. Both filters with the switch and dummy at half their size instead (W 4
  and 2 um; scratch): 42.1, 52.8, 38.0, 42.5, 41.7 dB, the dummy's path setting ff_hot.
What would reach 40 dB, from the third attempt's figures: a VCASU filter below 0.2 MHz whose
start-up bypass conducts at mid-rail at ss_cold, a VCM line filter, and a dummy whose coupling
to VDDA is a quarter of today's (or whose gate is driven from a quieter level) with a reset
switch that still meets the residue, proven by the bias bench, the error-split
and reset benches, the supply sweep and the transfer deck's wake-up. The row stays missed at
33.6 to 34.3 dB.

### Comments moved out of the integrator's netlist
XRDP's length was chosen for 0.7 nA of power-down current at ff_hot (the figure as the former
comment gave it; its run is not recorded). The tail capacitor's and the pair's bulk histories
are the entries "Frames after a short reset unlike the zero frame" and "Supply ripple reaches
VOUT through the input pairs' wells" above; MIRD's clamp is in "Power-down current over the
limit". The netlist's currents are the psrr bench's op_* figures at tt. Where a ratio is not the
width's, the model's thresholds differ with width (scratch op run at tt): the 4 um PMOS diode
XMPB has |Vt| 0.347 V, the 24 um tail XMT 0.381 V (4.28 uA, 3.4 times the diode); the 2 um NMOS
diode XMNB has Vt 0.229 V, the 10 um sinks 0.198 V (9.79 uA, 7.6 times).

## Whole-macro runs: where the time goes, and solver settings compared (CI cost, H6 and H9)
A profile of the transfer deck's first 2.6 us at tt (trapezoidal, 2 ns step cap, the clock from
a kit buffer; `ngspice -b` on the run folder's deck with `rusage all` and the time vector
written out) took 272 s for 15300 accepted time points, 5900 a microsecond, with 19 % of the
trial points rejected and 87 % of the time in device evaluation. 70 % of the points lay within
0.5 ns after a clock edge: each edge of the bench source is two breakpoints 100 ps apart, after
each of which ngspice restarts at a few picoseconds and doubles its step, and the switching
kit cells hold it there. WAKE took 47 points a clock, DEINT 80 (the comparator clocked).
ngspice also forces trtol to 1 whenever XSPICE devices are present ("Reducing trtol to 1").

What was tried, each on the whole transfer deck unless it says otherwise:
- `set xtrtol=7` (ngspice's own trtol kept): 617 s against 904 s at tt with trap, but the codes
  moved (63, 59 against 64, 60 at k = 16, 15); with gear it stopped on "timestep too small" at
  2.6 us. Not kept.
- The clock through 1 kOhm with 100 ps edges, like every other input, instead of a kit buffer:
  24 % less time on 1 us of WAKE; on the whole deck, gear took 1036 s against 1226 s side by side
  at tt, with the same codes at tt, ss_cold and ff_hot. Kept.
- A clock from a smooth source (no breakpoints): stopped on "timestep too small". A clock with
  200 ps edges: no gain. Not kept.
- Gear against trap (H9), side by side, 2 ns step cap: at tt (7.665 us deck) trap 904 s, gear
  1140 s, the same codes; at ss_cold trap stopped on "timestep too small" at 6.76 us (node irg,
  the bench IREF mirror's gate) while gear finished in 1205 s (64, 60, 32, 4, 0, 32, then 31
  under the ripple). The earlier run with IREF 20 % low stopped the same way at 4.9 us.
- The bench IREF mirror's gate decoupled to VDDA by 1 pF, as a current source's gate is:
  trap with the 1 kOhm clock then finished at ss_cold with IREF at 2 and 1.6 uA (778 s and 745 s)
  and at tt (730 s), against 1036 to 1086 s for gear with the same clock, and the codes equal
  gear's at tt and ss_cold. But the supply sweep on those decks stopped again on "timestep too
  small" (supply_half_50 at sf, 3.125 us, cause unrecorded) while 18 other runs finished.
- Kept: gear, the only method that finished every run, with the 1 kOhm clock; the decoupling
  capacitor went out again with trap. Trap's 30 % stays unclaimed: a method that stops one run
  in twenty would stop CI.

## Why the codes drop by a count with IREF 20 % low (transfer deck, H9)
The error-split bench with the bench's IREF at 1.6, 2.0 and 2.4 uA at tt (copies of the deck,
`signoff sim` at tt) gives the DC gain error of the unit sum against Id as -0.139, -0.121 and
-0.106 count at k = 16: the mirror ratio follows IREF to 0.03 count, so the dual slope is
ratio-metric at DC. The zero conversion's analog part, x0 (from DEINT's rise to VOUT's crossing
of VCM), is 10.60, 9.42 and 8.63 clocks: the pedestal's 3.99 and a term that goes as 1/IREF,
(x0 - 3.99) Id T = 42.3, 43.1 and 44.1 fC. That term is the integrator's input error while it
sinks Id through Cf (SUM sits about 20 mV from VCM, Cf x 20 mV is 43 fC, since the OTA's
transconductance follows IREF as Id does): VOUT crosses VCM that much later in every frame, and
the zero subtraction removes it. What it moves is the zero conversion's place within a clock
(frac_x0 0.60, 0.42 and 0.63 before the comparator's offset and latency, which move it further),
and a gain error of -0.11 to -0.14 count shows as a 1-count drop at k = 8 to 16 only where that
place falls within about 0.1 count above a clock edge. The drops of H9 (63, 59, 31 at 1.6 uA)
fit that quantisation; they do not need a 1.5 % gain term.

## Bias start-up late at ff, 85 C, 1.32 V with wcs passives (bias, crossing; closed)
The bias bench missed its 0.2 % bands there: PG and IBO were still outside at the end of the run.
Cause: three things lift X at the release and all follow VDDA: the kick capacitor from PDB
(0.46 pF of 1.37 pF), the start-up OTA's tail rising under its input pair's gate capacitance (AI
is joined to X), and the bench's IREF node, held at VDDA in power-down. At 1.32 V X reached
0.72 V where VBN ends at 0.276 V, VBN overshot by 117 mV, and the loop's slow root, about
Cz (Rz + 1/gm of the twenty reference devices), is longest at 85 C with wcs resistors: VBN was
still 2.6 mV high when ASSIST fell and PG 11 mV low (scratch copy of the bias deck). Fix
(cells/dewcim_bias.spice, loop compensation): the zero's resistor is a triode NMOS with its gate
at VDDA (27 kOhm at tt) in place of the 36 kOhm rhigh resistor, so the loop is faster at the
high supply, and the kick is 0.37 pF of 1.54 pF. Attempts at a kick that does not follow VDDA,
none kept (scratch copies of the bias and assist_stability decks, 13 corners each):
- An NMOS diode's level on the kick capacitor's far side, fed from a PMOS while ASSIST is high:
  the level follows VDDA at a fifth of the rate, but at 85 C the slow PMOS's smaller current
  cancels the slow NMOS's higher threshold: 376 mV at ss, 1.08 V against 373 mV at ff, 1.32 V,
  where X's final values differ by 93 mV. Each of the eight ratios tried missed the start-up
  row at ss_cold, at ss, 85 C, 1.08 V or at ff, 85 C, 1.32 V with wcs passives. An ideal 40 uA into a W/L = 20/2 diode would have tracked X's
  final value within 16 mV at all 13 corners, but no fixed current exists at the release
  besides IREF, which goes to X.
- The same diode fed through an rhigh resistor: its level moved about 50 mV between bcs and wcs
  resistors at ff, 85 C, 1.32 V.
- A capacitor from XC to VBN, so that XC follows VBN's rise: XC's clamp at ASSIST's fall pulled
  VBN down through it, and no corner settled.
So the kick still follows VDDA, sized between the two hot corners: with 15.3 um sides the last
line settled at 0.968 us at ss, 85 C, 1.08 V, with 16.7 um at 1.036 us at ff, 85 C, 1.32 V, wcs;
15.6 um gives 0.937 and 0.935 us there (bias bench, 13 corners, listed below).

## Start-up loop phase margin under 60 deg at the low supply (bias, crossings; closed)
The assist_stability bench gave 57.6 deg at ss, -40 C, 1.08 V, bcs and 59.3 deg at ff, 85 C,
1.08 V. Cause: the OTA's tail is a PMOS with its gate at VSSA, so the follower's pole falls with
the supply, and a bcs resistor puts the zero higher. A larger fixed resistor lowered the margin
where the OTA is fast (31 deg at ss, -40 C, 1.32 V with 16 um of rhigh: the pole of X's own
capacitance with the resistor); a larger capacitor with 30 kOhm held every corner above 69 deg
but lost the start-up row at ss_cold, ss, 85 C, 1.08 V and ff, 85 C, 1.32 V, wcs (the slow root
grows with Cz); a wider OTA tail moved the margin by 1.5 deg. Fix: the triode NMOS above, whose
resistance rises at the low supply and falls at the high one, with 1.54 pF.

## Power-down operating point converged only by the transient method (bias bench, cold; H8)
The bias bench's start-up began from an operating point that ngspice found only by its
transient method at ss_cold, ss, -40 C, 1.32 V, ss, -40 C, 1.08 V with bcs passives and sf,
-40 C, 1.08 V (bias bench before the change, "Transient op finished" in those runs' logs), so
the power-down state it started from was not a solved DC state. Cause: in power-down many stack nodes are held
by nothing but off devices, whose leakage at -40 C is femtoamps: in the bias block DUMP (with
ID and the column's branch drains), the OTA bias sink's drain IBOS and the DUMP buffer's tail
DT; in the integrator its OTA's tail, folding and mirror nodes (TAIL, F1, F2, T1, T2, MIRD,
VCPS) and SUM with VOUT through the closed reset switch. The bench also held each latch by Q
alone, so the operating point had to find QB through the latch's loop. Whether gmin and source
stepping got through depended on small changes anywhere (a 10 kOhm resistor on DUMP, or any
other node, changed the outcome). 1 GOhm from each of those nodes to VSSA let the point
converge directly at all 13 corners for three different bias netlists, and neither the bias
block's nodes nor the integrator's alone did. Fix: power-down clamps on DUMP, IBOS and DT
(cells/dewcim_bias.spice), and both sides of every latch in the bench's .ic (benches/bias.sp).
With them no bias run of the 13 corners printed "Transient op" (bias bench, listed below).
Still open: the integrator's floating nodes are the other half of the cause and its cell is
not changed here; with them unheld the convergence may again depend on small changes. The
clamps raise the power-down current of the bias bench's circuit at ff_hot from 108.0 to
116.0 nA (its operating point with PD high, scratch copy of the bias deck; the powerdown bench,
whole macro, was not run).

## Comments in the bias block that no longer matched its operating point (bias, tt)
The VCM divider's comment said 6.4 uA and the unit cascode replicas "ten copies at 1 uA"; the
operating point at tt (`signoff sim extra/bias_op.toml bias_op --corner tt --samples 0`) gives
5.45 uA and 82 nA in each replica (824 nA through the resistors). Histories moved here from the
netlist: with 0.4 uA the VCM divider took 1 to 2.7 us and was still 7 mV off at the zero frame;
the start-up OTA's mirror at L = 8 um cost the loop 12 deg at ss_cold and sat 0.17 V above its
output at ff_hot (16 mV of offset); at ff_hot VCASP passed its final value by about 65 mV after
its kick and came back well before the zero frame (bias bench, first cut).

## Runs for the four sections above (bias start-up, its loop, power-down point, stability bench)
Each `taskset -c 5,6 signoff sim CONFIG BENCH --corner CORNER --samples 0`, CONFIG
signoff/dewcim.toml at tt, ss_cold, ff_hot, sf, fs and extra/crossings.toml at the crossings;
bias and integrator schematic, column extracted (the stability bench uses the column's
schematic, as it always has). Not run: an extracted bias block, the powerdown, transfer, supply
and power benches.
- bias (bias_startup, last line into its band, us): tt 0.822, ss_cold 0.874, ff_hot 0.687, sf
  0.835, fs 0.829; ss_cold_hv 0.817, ss_hot_lv 0.937, ff_hot_lv 0.662, ff_cold_hv 0.798,
  ss_cold_bcs 0.833, ff_hot_wcs 0.935, sf_cold_lv 0.845, fs_cold_lv 0.835. No run's log holds
  "Transient op". With six mismatch samples each (a scratch row on bias.t_settle_us with
  samples = 6, fixed seeds): 0.81 to 0.86 us at tt, 0.92 to 0.99 us at ss_hot_lv, 0.92 to
  0.94 us at ff_hot_wcs.
- assist_stability (deg): tt 71.0, ss_cold 69.9, ff_hot 70.2, sf 73.0, fs 69.2; ss_cold_hv
  73.3, ss_hot_lv 76.1, ff_hot_lv 68.2, ff_cold_hv 64.0, ss_cold_bcs 62.5, ff_hot_wcs 77.3,
  sf_cold_lv 68.5, fs_cold_lv 63.9.
- stability (reset loop / integrating loop, deg): tt 70.1/70.0, ss_cold 68.2/68.7, ff_hot
  71.4/71.1, sf 69.4/69.4, fs 70.8/70.7; ss_cold_hv 68.5/68.4, ss_hot_lv 70.5/70.6, ff_hot_lv
  71.3/71.2, ff_cold_hv 70.0/69.6, ss_cold_bcs 68.3/68.8, ff_hot_wcs 71.4/71.0, sf_cold_lv
  68.0/68.3, fs_cold_lv 69.8/69.9; no singular-matrix warning.
- dump_stability (deg) and error_split (unit_gain, zero_frame_drift, zero_supply_drift,
  counts): tt 83.4, 0.121, 0.009, 0.008; ss_cold 104.4, 0.050, 0.002, 0.107; ff_hot 72.6, 0.165,
  0.048, 0.098; sf 87.6, 0.136, 0.004, 0.000; fs 79.7, 0.108, 0.015, 0.022.
- mismatch at tt, six samples: sigma 0.42 count (row: 1 count over 50 samples, not rerun here).
- noise at tt (its row's 85 C), the shared bisection with its 1 GOhm: 0.0785 count, VOUT at
  0.545 V.
- wakeup, whole macro (column extracted): t_valid_us 2.5955 at ss_cold and 2.6353 at ff_hot,
  first code 64 at both, as before the change (2.595 and 2.635 in the datasheet).

## Weights written while READY was low with IREF 20 % low (transfer deck, ff_hot, 1.6 uA)
The IREF sweep's run at 1.6 uA and ff_hot stopped at the pattern's second write: "weights
written at 5385.0 ns while READY is low". The pair slots assumed a raw count of 4 k + 8 clocks
against 4 k + 11 measured at tt (the zero code), and ended 12 clocks after that estimate; the
zero code grows as IREF falls (the term that goes as 1/IREF, above), so two frames ran past the
slot and the write came before READY. The bench, not the macro, was wrong: the pairs now assume
4 k + 11 and end 16 clocks later, and the frames from the release end 20 clocks after their
estimate. The transfer deck is 8.155 us instead of 7.815 us.
