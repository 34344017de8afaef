Design review
=============

The plan was reviewed before any circuit, against the specification alone, by working concrete
cases through it at the worst corner. A second reading of the plan followed later and added
three cases (R1 to R3). Every case below failed the plan as it then stood; the fix is in the
design, and the last column names what shows it. docs/review.md tracks each one's state.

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
     - wakeup bench, each line's settling time
   * - DR3
     - ss_cold: a short NMOS reset switch at VCM is nearly off (R_on 20 to 300 kOhm); after PD or
       a timeout the residue is hundreds of counts
     - serious
     - Switch L = 1 um, W = 8 um; RST held from PD through WAKE; a 32-clock reset after a timeout
     - reset bench (R_on, 4-clock residue)
   * - DR4
     - Every frame: the SR latch still holds the last trip when DEINT starts, so every code is 0
     - serious
     - CLR = RST clears the latch; the controller ignores CMP for 2 DEINT clocks
     - transfer; controller bench (not built yet)
   * - DR5
     - ss_cold: an NMOS-input latch with its inputs at 0.4 V never regenerates
     - serious
     - PMOS-input StrongARM and OTA; VCM = 0.37 VDDA
     - comparator decision bench at 0.25 count
   * - DR6
     - k = 0: a raw count one below the zero code wraps to 127
     - serious
     - CODE saturates at 0; a timed-out frame raises no VALID
     - controller bench (not built yet)
   * - DR7
     - PD mid-frame: the frame ends on a powered-down circuit and raises VALID on garbage, or
       freezes without a clock
     - serious
     - PD resets the controller asynchronously; an interrupted frame raises no VALID
     - powerdown bench (PD entered in INT); controller bench (not built yet)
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
     - controller bench with CONV low (not built yet)
   * - R2
     - Supply bench ripples the zero frame too, so a clock-rate offset moves the zero and the
       k = 8 code together and the row reads 0
     - serious
     - The ripple starts after the zero frame, on VDDA and VDD, and the rippled code is compared
       with a clean one
     - supply bench
   * - R3
     - READY and the CONV sampling were undefined, so weights could be rewritten during a frame
       that had already started
     - serious
     - READY = awake and idle; weights are written only while it is high; CONV, VALID and the
       hold time of A are stated in the README's timing table
     - transfer (writes wait for READY); controller bench (not built yet)
