Design review
=============

The plan was reviewed before any circuit, against the specification alone, by working concrete
cases through it at the worst corner. A second reading of the plan followed later and added
three cases (R1 to R3). Every case below failed the plan as it then stood; the fix is in the
design, and the last column names what shows it. The review state (doc/review.md) gives where each one stands.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - DR1
     - k = 16: a series-gated branch recharges its 1 to 3 fF node from 0 V to VCM through SUM
       at each INT start, a k-proportional charge of 0.8 to 2.7 counts the zero code cannot remove
     - serious
     - Every unit and the pedestal steer between SUM and DUMP and never stop; DUMP is buffered
       to VCM
     - column bench (charge per branch per frame); transfer at k = 15, 16
   * - DR2
     - First zero frame after PD: the de-integration PMOS line charged by 0.8 uA alone settles in
       2 to 3 us, so the zero code holds a wrong Id
     - serious
     - Start-up assists on VBN and the PMOS line, released at WAKE clock 50
     - transfer deck (its first conversion, requested at the release, and each line's settling
       time)
   * - DR3
     - ss_cold: a short NMOS reset switch at VCM is nearly off (R_on 20 to 300 kOhm); after PD or
       a timeout the residue is hundreds of counts
     - serious
     - Switch L = 1 um, W = 8 um; RST held from PD through WAKE; a 32-clock reset after a timeout
     - reset bench (R_on, 4-clock residue); controller bench, case dr3_timeout (the 32-clock
       reset after a timeout)
   * - DR4
     - Every frame: the SR latch still holds the last trip when DEINT starts, so every code is 0
     - serious
     - CLR = RST clears the latch; the controller ignores CMP for 2 DEINT clocks
     - transfer; controller bench, case dr4_cmp_tripped
   * - DR5
     - ss_cold: an NMOS-input latch with its inputs at 0.4 V never regenerates
     - serious
     - PMOS-input StrongARM and OTA; VCM = 0.37 VDDA
     - comparator decision bench at 0.25 count
   * - DR6
     - k = 0: a raw count one below the zero code wraps to 127
     - serious
     - CODE saturates at 0; a timed-out frame raises no VALID
     - controller bench, cases dr6_below_zero (CODE at 0) and dr3_timeout (no VALID)
   * - DR7
     - PD mid-frame: the frame ends on a powered-down circuit and raises VALID on garbage, or
       freezes without a clock
     - serious
     - PD resets the controller asynchronously; an interrupted frame raises no VALID
     - powerdown bench (PD entered in INT); controller bench, cases dr7_pd_int_clock_running,
       dr7_pd_int_clock_stopped, dr7_pd_deint_clock_running and dr7_pd_deint_clock_stopped
   * - DR8
     - Mismatch: an 8x leg of eight small devices alone is 0.71 %; sigma reads near 1.0 count
     - serious
     - Units at W/L = 1/40 near strong inversion, a leg of eight unit copies, PMOS mirror of
       40 um2 devices
     - mismatch row, 50 samples
   * - DR9
     - Noise at 85 C: no 1/f term; weak-inversion units undercounted; shared-line noise coherent
       over 17 branches
     - moderate
     - Estimator from .noise, with 1/f from a stated lowest frequency and a transistor IREF source
     - noise bench, each source's share; estimator tests
   * - DR10
     - CI: about 270 us of whole-macro transient at 1 to 2 min/us exceeds 30 minutes
     - moderate
     - CI budget of about 110 us a run; the first landing measures min/us
     - the test log's bench wall times
   * - R1
     - Integrator not in reset while CONV is low: 1 pA of leakage over 1 s moves VOUT by 0.45 V,
       and the next 40 ns reset leaves over 4 counts
     - serious
     - RST is asserted in IDLE too; it is low only in INT, DEINT and END
     - controller bench, case r1_conv_low
   * - R2
     - Supply bench ripples the zero frame too, so a clock-rate offset moves the zero and the
       k = 8 code together and the row reads 0
     - serious
     - The ripple starts after the zero frame, on VDDA and VDD, and the rippled code is compared
       with a clean one
     - transfer deck (its last k = 8 conversion repeated under the ripple)
   * - R3
     - READY and the CONV sampling were undefined, so weights could be rewritten during a frame
       that had already started
     - serious
     - READY = awake and idle; weights are written only while it is high; CONV, VALID and the
       hold time of A are stated in the README's timing table
     - transfer (writes wait for READY); controller bench, cases r3_ready and r3_back_to_back
   * - H1
     - CI: a clean-clone run took about 40 minutes on 8 cores, about 300 core-minutes at 3.3 to
       5.2 minutes per simulated microsecond of the whole macro, so a 2-core machine would pass
       the 120-minute stop before the drawn column and the model were even in
     - serious
     - The benches feed their logic inputs through 1 kOhm with 100 ps edges instead of 37 kit
       buffers; trapezoidal integration with steps up to 2 ns (the same transfer codes at tt,
       ss_cold and ff_hot); conversions in back-to-back pairs; the CI log prints the runs'
       core-minutes beside its wall time
     - the CI log (each run's wall time, core-minutes); the README's 8-core and 2-core times
   * - H3
     - ff_hot: transfer error 2 against 2 (codes 62, 58, 31 at k = 16, 15, 8), a 3 % gain error:
       the unit sources' drains at 0.13 V leave saturation, the 8x leg runs 2.3 % strong and the
       PG assist leaks 0.6 % of Id
     - serious
     - Unit cascode gate from a cascode replica between rhigh resistors in 3:7 (drains at 0.20
       to 0.35 V); PG assist and clamp with short switches in series
     - error-split bench (unit_gain row); mismatch bench; transfer at ff_hot
   * - H4
     - Every frame: the reset release leaves 3 to 4.4 counts on Cf, which moves by a count
       across the supply range, so the zero code no longer cancels it once the supply moves
     - serious
     - Half-size dummy switch on SUM, driven by an inverter of RST after the switch opens
     - reset bench (sharp and slowed injection); error-split bench (zero_frame_drift and
       zero_supply_drift rows)

   * - H2
     - ss_cold and sf: a 40 mV ripple at the clock rate moved the k = 8 code by 2 counts (28 to
       34 with the phase and rate); the comparator decides once a clock on VOUT - VCM, and VDDA's
       edges reached VOUT through the gate-to-well capacitance of the PMOS pairs on SUM and VOUT
     - serious
     - OTA pair's bulk on its tail, the preamplifier pair's on its own, about 1 and 0.5 pF on
       those tails, VCP decoupled to VDDA: VOUT moves 0.9 mV peak to peak under the ripple
       instead of 20 mV
     - supply row; supply sweep (make supply-sweep, doc/supply-sweep.md) and its worst case in CI
   * - H5
     - Every decision: the StrongARM's input channels kicked VOUT by 37 to 39 mV, so conversions
       ended with VOUT 9 to 19 mV above VCM, by an amount that follows VOUT's impedance, the
       supply and the corner
     - serious
     - Continuous-time PMOS preamplifier, cascoded, on IBO, off in power-down; the bench drives
       the comparator from the real integrator and VCM line
     - comparator bench (comparator_kick, comparator_threshold and the DR5 rows)
   * - DR2b
     - Every corner but ss_cold: the start-up OTA that copies the reference onto VBN leaves its
       offset there (+2.8 mV at tt, +16 mV at ff_hot) when ASSIST ends, and VBN's own time
       constant (153 to 224 ns) cannot remove it in the 0.5 us before the zero frame, so PG and
       IBO are outside their 0.2 % bands when the zero code is taken
     - serious
     - While ASSIST is high the reference drains sit on a node X of their own and the OTA
       follows X onto VBN, so the loop settles where the reference carries IREF and the offset
       only sets X - VBN; at ASSIST's fall a switch joins X to VBN. The loop is compensated by
       36 kOhm and 1.37 pF on X, switched off with the OTA
     - bias bench (bias_startup row); assist_stability bench (its phase-margin row)
   * - V1
     - Review of the merged changes, every corner: the comparator bench's ramps assumed the
       15 mV that the old reset injection left on VOUT; with the dummy switch VOUT starts within
       0.2 to 3.6 mV of VCM, the ramp up ends below VCM and six comparator rows get no figure
     - serious
     - A lift by one unit before the ramp down: 30 clocks at first (11 to 18 mV above VCM),
       10 clocks since the bench was shortened (3.6 to 7.8 mV at tt, ss_cold and ff_hot)
     - comparator bench, every corner
   * - V2
     - Review of the merged changes, ff_hot: the 1 pF capacitor on the OTA's tail, with the pair's
       bulk on it, keeps a memory of the last reset's length, so frames after a 4-clock reset
       differ from the zero frame by 0.121 count (zero_frame_drift, 0.1 allowed)
     - serious
     - The capacitor cut to about 0.25 pF: 0.057 count, and the supply shift stays at 1 count at
       ss_cold and sf (without it, 2 counts at ss_cold)
     - error-split bench (zero_frame_drift row); the transfer deck's supply figure
   * - V3
     - Review of the merged changes, ff_hot, tt, sf, fs: the dummy switch's 0.4 nA into SUM moved
       the noise bench's integrating operating point 0.4 V off, and the noise row got no figure
     - serious
     - The bench's operating point now bisects its DC current on VOUT itself
     - noise bench, every corner
   * - V4
     - Review of the merged changes, ff_hot: the start kicks overshoot (VCASP 65 mV past its final
       value), against the cell's comment
     - minor
     - No circuit change (the line is settled by 0.69 us); the comment now says so
     - bias bench (bias_startup row)
   * - W1
     - Review of the start-up loop, ff at 85 C and 1.32 V with wcs passives (a crossing): the kick
       on X is a third of VDDA, 0.44 V against a final VBN of 0.28 to 0.36 V, so VBN overshoots
       and PG and IBO are still outside their bands at the zero frame (about 0.05 count)
     - serious
     - The kick is 0.37 pF of 1.54 pF and still follows VDDA (three attempts at one that does
       not, in doc/failures.md); the zero's resistor is a triode NMOS gated by VDDA, which makes
       the loop faster at the high supply. The last line is in its band at 0.935 us there and
       0.937 us at ss, 85 C, 1.08 V (bias bench, schematic bias, extracted column)
     - crossings (doc/crossings.md), bias bench
   * - W2
     - Review of the start-up loop, ss at -40 C and 1.08 V with bcs passives, and ff at 85 C and
       1.08 V (crossings): the loop's phase margin is 57.6 and 59.3 deg against 60
     - moderate
     - The zero's resistor is a triode NMOS gated by VDDA, higher at the low supply and lower at
       the high one, with 1.54 pF: at least 62.5 deg at the 13 corners (assist_stability bench);
       a row at ff_hot and 1.08 V (assist_stability_ff_lv) holds the fast crossing in CI
     - crossings (doc/crossings.md), assist_stability bench
   * - W3
     - Review of the start-up loop, ss_cold at 85 C: a trial operating point of the noise bench's
       search warned of a singular matrix, so the noise row got no figure in CI
     - serious
     - The search's operating points go straight to gmin stepping; the warning is gone and the
       row reads 0.082 count there
     - noise bench, every corner
   * - W4
     - Review of the start-up loop, mismatch at tt: with all sixteen word lines high the
       mismatch bench's operating point found every cell at 0 in one sample of ten, so the
       mismatch row got no figure
     - serious
     - The weights are set by .ic with the word lines low, and each state is an operating point
       followed by 5 ns; the error-split bench likewise (its operating point found the cells at 0
       at ff, -40 C, 1.32 V)
     - mismatch bench, 50 samples; error-split bench at the crossings

   * - M1
     - Model parameters, tt: the comparator's threshold read from the ramp deck moves with the
       time step (0.18 mV at 0.1 ns, 3.8 mV capped at 1 ns, 11 mV with trap at a 2 ns cap), so a
       threshold taken at the whole-macro benches' step would not be the circuit's
     - moderate
     - The parameter ramp runs at 0.1 ns; the whole-macro codes rest on the zero subtraction,
       which removes a threshold common to the zero frame and the conversion
     - model_params bench (v_th_mv at every corner); model bench (model_agree row)
   * - M2
     - CI, ss_cold: every whole-macro run took about twice as long as at the other corners; the
       sparse solver's factorisation took 226 s against 18 s at tt on the same 2.5 us piece
     - serious
     - pivtol = 1e-20 for every run: 272 s instead of 497 s, with the same iterations and time
       points
     - the CI log's run times; README's 8-core and 2-core times
   * - M3
     - Macro power at 100 MHz: the controller draws 368 uW by OpenROAD's vectorless estimate
       (300 uW with no input activity: clock tree and flip-flop clock pins), six times the
       analog part's 61 uW; the power row counts analog power only, so a user who budgets by it
       is 0.4 mW short
     - moderate
     - None in the circuit (gating the controller's clock in IDLE is not built); the datasheet
       states the logic's power beside the analog power
     - flow bench (power_uw), power bench
   * - M4
     - Model bench, tt: its transistor run copied the macro's netlist but left the controller's
       d_cosim library path unresolved; ngspice ran on with the controller's outputs held and
       only the deck's READY check stopped it
     - serious
     - The copy includes its own controller netlist and is checked; command benches fail on a
       "failed to load" line
     - model bench (model_agree row)
   * - M5
     - Model, supply coupling: the ripple's threshold shift at the clock rate is at or below the
       parameter ramp's resolution (one ramp step is 0.9 mV, so c_sup is known to about 0.02
       mV per mV; only ss_cold's 1.9 mV shift stands clear), so the model cannot predict the
       supply row's 1-count shifts, which come from where the threshold sits within a count
     - minor
     - None: the supply row is judged on the transistors; the model's c_sup is printed with the
       other parameters
     - model_params bench (c_sup at every corner)

   * - H6
     - CI on two cores: a whole run took 45 minutes on 8 cores and 265 core-minutes of
       simulation, so a 2-core machine would pass the 120-minute stop, with the four-column array
       still to come; every whole-macro run paid 1.5 us of wake-up before its first code, and
       transfer, supply and wakeup each paid it at five corners
     - serious
     - One transfer run from power-down gives the transfer, pattern, wake-up and supply figures;
       the model bench's transistor run covers the transfer points alone; the leg fault is aimed
       at the error-split bench; the comparator bench's ramps start near the threshold; the
       clock enters through 1 kOhm like every other input (about 15 % less time a run)
     - the CI log (each run's wall time, the core-minutes); the README's 8-core and 2-core times
   * - H7
     - The locked rows moved: wake-up and supply now read the transfer run, and the psrr stretch
       row is the rejection to VOUT - VCM referred to the OTA's input; the psrr bench printed
       VOUT alone, which measures VCM's divider
     - serious
     - The transfer deck starts in power-down with all-ones weights held and CONV high from the
       release (its first VALID is t_valid_us) and repeats its last k = 8 conversion under the
       ripple (supply_shift); the psrr bench prints psrr_db on VOUT - VCM and psrr_vout_db beside
       it
     - transfer deck (wakeup and supply rows); psrr bench; tests transfer_figures.test and
       psrr_figures.test
   * - H8
     - Bias bench: the power-down operating point did not converge and ngspice fell back to a
       transient, so the start-up row was measured from a state that was not the true PD state
     - moderate
     - Power-down clamps on the bias block's DUMP, IBOS and DT, which nothing but off devices
       held (femtoamps of leakage at -40 C), and both sides of every latch set in the bench;
       the integrator's unheld nodes (TAIL, F1, F2, T1, T2, MIRD, VCPS) are left open and listed
     - bias bench (bias_startup row): no run at the 13 corners prints "Transient op"
   * - H9
     - Transfer deck with IREF 20 % low at ss_cold: trapezoidal integration stopped on "timestep
       too small" 1 ns after a VALID and every later code was lost; the same happened at nominal
       IREF on the merged deck
     - serious
     - Gear for every whole-macro deck, after a side-by-side comparison: trap is 30 % faster
       with the same codes at tt and ss_cold, but it stopped at ss_cold at nominal IREF and,
       with the bench IREF mirror's gate decoupled, once in the supply sweep at sf; `make
       iref-sweep` runs the deck at 1.6 and 2.4 uA at every corner
     - make iref-sweep (doc/iref-sweep.md); doc/failures.md, solver settings compared
   * - A1
     - The merged run ripples only its last k = 8 conversion, never the zero frame; a steady
       ripple from the logic moves a code by the difference of its effect on the two, which the
       row does not see
     - moderate
     - Partly taken: the row keeps the rippled conversion against a clean one; the case with the
       ripple through the zero frame stays in `make supply-sweep` at every corner and is rerun
       whenever the supply path changes
     - make supply-sweep, case supply_zero_frame (doc/supply-sweep.md)
