# Review table

The review record (doc/design_review.rst) lists each case found against the plan and the later
changes. This table gives the test or run that shows each one and where it stands now. The
cases up to M5 keep the figures of the run that closed them, the whole CI run of the corners'
closing (`bash .ci/run` on a clean clone of b5c8957, 8 cores), unless a row says otherwise; the
rows' values in the latest CI run are in doc/results.md, which names that run. Figures are with
the column extracted and the bias, integrator and comparator as schematics; controller figures
are from the controller bench on the model.

| id | shown by | state now |
|---|---|---|
| DR1 | column bench (branch_charge row); transfer at k = 15, 16 | met on the extracted column (column bench, bias and integrator as schematics): 0.042 fC a branch at worst (sf), 0.034 to 0.038 fC at the other corners, against 0.16 fC |
| DR2 | bias bench (bias_startup row): each line's settling into its 0.2 % band from the PD release, against the zero frame's start at 1.025 us | met: last line in its band at 0.716 us (tt), 0.716 (ss_cold), 0.686 (ff_hot), 0.685 (sf), 0.732 (fs); three attempts in doc/failures.md; the crossing ff, 85 C, 1.32 V with wcs passives is mended since (W1) |
| DR2b | bias bench; assist_stability bench (its row, 60 deg) | met: the start-up loop's margin is 65.5 deg at ff_hot, 65.6 at ss_cold, 71.3 to 72.2 at tt, sf and fs (extracted column); wakeup bench on the new start-up: a valid k = 16 code at 2.545 us (ff_hot) and 2.496 us (ss_cold) |
| DR3 | reset bench (reset_ron, reset_residue rows); controller bench, case dr3_timeout, for the 32-clock reset | R_on 0.71 kOhm at ss_cold and a 4-clock residue below 0.01 count; on the model, a timeout is followed by a 32-clock RST and a right code, the frame after by a 4-clock one (0 failures) |
| DR4 | transfer; controller bench, case dr4_cmp_tripped | the latch is cleared by RST and the first two DEINT samples are ignored; transfer codes are right at k = 16; on the model, CMP forced tripped over both ignored samples leaves the codes at k = 8 and 16 right (0 failures) |
| DR5 | comparator bench (comparator_* rows) at 0.9 mV both ways | met at every corner: trips, holds and releases at 0.25 count, 2.56 ns at ss_cold (3 ns allowed); at the crossings in doc/crossings.md |
| DR6 | controller bench, cases dr6_below_zero and dr3_timeout | on the model, raw at the zero code less 1 and at 3 gives CODE 0, and a timeout raises no VALID (0 failures); with the clamp left out (the planted fault) CODE is 127 |
| DR7 | powerdown bench (PD entered in INT); controller bench, cases dr7_pd_* | no VALID from the interrupted frame at ff_hot; on the model, PD in INT and in DEINT, clock running and stopped: the controller in PD within 1 ns, no VALID, right codes after wake-up (0 failures) |
| DR8 | mismatch row, 50 samples | met: sigma 0.477 count |
| DR9 | noise bench with each source's share; estimator tests | met: 0.082 count at 85 C (ss_cold's process and supply), 0.075 to 0.079 at the other corners |
| DR10 | the test log's bench wall times and minutes per simulated microsecond | see H1 |
| R1 | controller bench, case r1_conv_low | on the model, RST stays high through 1 ms in IDLE with CONV low and the next codes are right (0 failures); the model has no leakage on SUM, so the check is on RST itself |
| R2 | transfer deck (its last k = 8 conversion repeated under the ripple) | the ripple starts after the zero frame and a clean conversion; the supply row's values in doc/results.md |
| R3 | transfer (weights written while READY is high); controller bench, cases r3_ready and r3_back_to_back | READY, CONV, VALID and A timing stated in the README and built in the RTL; on the model, new weights are used by the next conversion, READY is low through five back-to-back frames with one VALID each (0 failures) |
| H3 | error-split bench (unit_gain row), mismatch bench, transfer at ff_hot | DC gain error -0.165 count at ff_hot, -0.12 at tt, -0.05 at ss_cold (was -1.79 at ff_hot) |
| H4 | reset bench, error-split bench (zero_frame_drift, zero_supply_drift rows) | injection 0.08 to 0.10 count (was 3.3 to 4.4); the zero conversion moves 0.107 count across the supply range at ss_cold and 0.098 at ff_hot (0.25 allowed), 0.048 count or less from frame to frame |
| H1 | the CI log: each run's wall time and minutes per simulated microsecond, the sum in core-minutes | see H6 |
| H2 | supply row at every corner; supply sweep (doc/supply-sweep.md) and its worst case, the supply_half_rate row | met: 1 count at worst at every corner, phase and rate of the sweep; 1 count in CI at half the clock rate at ss_cold |
| H5 | comparator bench (comparator_kick, comparator_threshold rows) | met: kick 0.18 mV at worst (ff_hot), threshold 0.19 mV at worst, against 0.9 mV |
| V1 | comparator bench, every corner | every comparator row has its figure at every corner |
| V2 | error-split bench (zero_frame_drift); the transfer deck's supply figure | 0.048 count at ff_hot at worst (0.1 allowed); supply 1 count |
| V3 | noise bench, every corner | a figure at every corner |
| V4 | bias bench | comment only |
| W1 | crossings (doc/crossings.md); bias bench at the 13 corners (signoff sim, runs in doc/failures.md) | met since this CI run, on a new start-up loop: last line in its band at 0.935 us at ff, 85 C, 1.32 V, wcs and 0.937 us at ss, 85 C, 1.08 V; at tt 0.822 us (was 0.716). The kick still follows VDDA (three attempts at one that does not in doc/failures.md) |
| W2 | crossings (doc/crossings.md); assist_stability bench at the 13 corners (signoff sim) | met since this CI run: at least 62.5 deg (ss, -40 C, 1.08 V, bcs), 68.2 deg at ff, 85 C, 1.08 V, which a new row at ff_hot holds in CI (assist_stability_ff_lv) |
| W3 | noise bench at ss_cold | met: 0.082 count |
| W4 | mismatch bench, 50 samples; error-split bench | a figure in every sample and corner |
| M1 | model_params bench (v_th_mv, every corner); model bench (model_agree) | the parameter ramp runs at 0.1 ns; model_agree met at 1 count at tt |
| M2 | the CI log's run times | met: ss_cold whole-macro runs at 2.0 to 2.4 min/us like the other corners in the 8-core run (36 min for the ss_cold transfer before, 16.5 after) |
| M3 | flow bench (power_uw 368 uW), power bench (61.5 uW) | open in the design: the datasheet states both; clock gating in IDLE is not built |
| M4 | model bench | met: the transistor run loads its controller; agree_counts 1 |
| M5 | model_params bench (c_sup) | as designed: c_sup -0.025 to 0.047 mV/mV (a threshold shift of up to 1.9 mV under the ripple, at ss_cold), each known to about 0.02 mV/mV |
| H6 | the CI log's core-minutes; the README's 8-core and 2-core times | @H6@ |
| H7 | transfer deck (wakeup and supply rows at every corner); psrr bench; tests/transfer_figures.test and tests/psrr_figures.test | met: both rows read the transfer run (values in doc/results.md); psrr_db on VOUT - VCM and psrr_vout_db beside it, 33.6 to 34.3 dB and 9.8 to 11.8 dB (the stretch row missed, listed as psrr_stretch) |
| H8 | bias bench at the 13 corners | met: no run prints "Transient op" (runs in doc/failures.md); the integrator's unheld power-down nodes are listed as pd_integrator_clamps |
| H9 | make iref-sweep (doc/iref-sweep.md); the solver comparison in doc/failures.md | @H9@ |
| A1 | make supply-sweep, case supply_zero_frame (doc/supply-sweep.md) | met: 0 counts at ss_cold, tt, fs and ff_hot, 1 at sf, on the gear decks with the 1 kOhm clock (commit b12c6ce) |
