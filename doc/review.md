# Review table

The review record (doc/design_review.rst) lists each case found against the plan. This table
gives the test or run that shows each one and where it stands now. Figures are from schematic
runs of the first cut, named by bench and corner.

| id | shown by | state now |
|---|---|---|
| DR1 | column bench (branch_charge row); transfer at k = 15, 16 | met on the extracted column (column bench of signoff/dewcim.toml, bias and integrator as schematics): -0.057 fC a branch at tt, -0.129 fC at ff_hot, -0.035 fC at ss_cold, against 0.16 fC |
| DR2 | bias bench (bias_startup row): each line's settling into its 0.2 % band from the PD release, against the zero frame's start at 1.025 us | met (bias bench, bias and integrator schematic, column extracted): last line in its band at 0.716 us (tt), 0.706 (ss_cold), 0.686 (ff_hot), 0.686 (sf), 0.733 (fs); three attempts in doc/failures.md |
| DR2b | bias bench; assist_stability bench (its row, 60 deg) | met: the start-up loop's margin is 65.5 deg at ff_hot, 65.6 at ss_cold, 71.3 to 72.2 at tt, sf and fs (extracted column); wakeup bench on the new start-up: a valid k = 16 code at 2.545 us (ff_hot) and 2.496 us (ss_cold) |
| DR3 | reset bench (reset_ron, reset_residue rows); controller bench, case dr3_timeout, for the 32-clock reset | R_on 0.71 kOhm at ss_cold and a 4-clock residue below 0.01 count; on the model, a timeout is followed by a 32-clock RST and a right code, the frame after by a 4-clock one (0 failures) |
| DR4 | transfer; controller bench, case dr4_cmp_tripped | the latch is cleared by RST and the first two DEINT samples are ignored; transfer codes are right at k = 16; on the model, CMP forced tripped over both ignored samples leaves the codes at k = 8 and 16 right (0 failures) |
| DR5 | comparator bench (comparator_* rows) at 0.9 mV both ways | met at ss_cold, tt and ff_hot: 2.8 ns at ss_cold; the crossings are not run yet |
| DR6 | controller bench, cases dr6_below_zero and dr3_timeout | on the model, raw at the zero code less 1 and at 3 gives CODE 0, and a timeout raises no VALID (0 failures); with the clamp left out (the planted fault) CODE is 127 |
| DR7 | powerdown bench (PD entered in INT); controller bench, cases dr7_pd_* | no VALID from the interrupted frame at ff_hot; on the model, PD in INT and in DEINT, clock running and stopped: the controller in PD within 1 ns, no VALID, right codes after wake-up (0 failures) |
| DR8 | mismatch row, 50 samples | met on the schematic: sigma 0.47 count |
| DR9 | noise bench with each source's share; estimator tests | met on the schematic: 0.083 count at tt and 85 C; the OTA gives most of it (0.063) |
| DR10 | the test log's bench wall times and minutes per simulated microsecond | measured: 3.3 to 4.6 min/us for the whole macro on one core; a whole CI run took 39 minutes on 8 cores, over the 30-minute aim |
| R1 | controller bench, case r1_conv_low | on the model, RST stays high through 1 ms in IDLE with CONV low and the next codes are right (0 failures); the model has no leakage on SUM, so the check is on RST itself |
| R2 | supply bench | the ripple starts after the zero frame and a clean conversion; 1 count shift at tt |
| R3 | transfer (weights written while READY is high); controller bench, cases r3_ready and r3_back_to_back | READY, CONV, VALID and A timing stated in the README and built in the RTL; on the model, new weights are used by the next conversion, READY is low through five back-to-back frames with one VALID each (0 failures) |
| H3 | error-split bench (unit_gain row), mismatch bench, transfer at ff_hot | DC gain error -0.165 count at ff_hot, -0.12 at tt, -0.05 at ss_cold (was -1.79 at ff_hot) |
| H4 | reset bench, error-split bench (zero_frame_drift, zero_supply_drift rows) | injection 0.08 to 0.10 count (was 3.3 to 4.4); zero conversion moves 0.12 count across the supply range at ff_hot, 0.02 count or less from frame to frame |
