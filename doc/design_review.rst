Sumskew design review
=====================

The plan was reviewed before design work by readers who had no part in it, working
concrete cases by hand. A second reading added cases D1 and D2. Each finding below
names its failing case, its severity, the fix that went into the plan or the circuit,
and the test or run that covers it now. "Covered" means that the named test runs in CI
or that the named run was made and is recorded; "pending" means that the part or test
does not exist yet and the finding stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed a/b route puts fifteen times the route offset on every interval
       boundary, so the boundary step reverses at tt for an offset over 2.5 ps.
     - monotonicity, DNL
     - Even taps on a, odd taps on b; pair j takes the late route when j < f.
     - STATUS_R1
   * - R2
     - A shared mirror gate line lets the early ramp's start kick the late ramp's bias.
     - DNL
     - Each slope control has its own bias line with local decoupling.
     - STATUS_R2
   * - R3
     - The starved inverter's inner node dumps charge on the output as the ramp starts.
     - DNL, hidden from the rise ratio
     - The switch sits at the rail side of the current source.
     - STATUS_R3
   * - R4
     - The ramp is fastest at ss_cold, where the step is longest, so the rise ratio
       falls to about 1.4 there.
     - rise ratio, DNL at ss_cold
     - The ramp current is sized at ss_cold for three steps of 70 ps.
     - STATUS_R4
   * - R5
     - A four-element lead-in leaves the first intervals 0.3 to 1.1 LSB off at ss_cold.
     - tap INL, model INL
     - Ten lead-in elements, checked against the mean step at ss_cold.
     - STATUS_R5
   * - R6
     - With no bias current the slope outputs float and ``out`` can pulse.
     - unsafe output
     - Only the timed transition is starved, so the outputs rest at their reset rail.
     - STATUS_R6
   * - R7
     - The CI estimate left out a third of the runs.
     - CI time
     - A per-bench estimate with the faults; measured times in the README.
     - STATUS_R7
   * - R8
     - Tap routes of different length give 2 to 6 LSB of systematic tap INL.
     - tap INL, model match
     - Every selectable route carries the same TGs and wire through matched stubs.
     - STATUS_R8
   * - R9
     - The coarse step at ss_cold left out the tap buffer and its wire, 80 to 91 ps
       against 70.
     - coarse step
     - One fully loaded element was simulated at ss_cold before any other sizing.
     - STATUS_R9
   * - R10
     - The mismatch budget ignored the kit's small-device penalty.
     - tap INL, model INL
     - Line and tap-path nfets of at least 0.84 um, budgets from the kit's expressions.
     - STATUS_R10
   * - D1
     - With 35 % reference duty, code 255 in the wide range at ss_cold rises after
       ``ref`` has fallen, and with 65 % the decoder has no time left for the TGs.
     - lost output edge
     - STATUS_D1_FIX
     - STATUS_D1
   * - D2
     - The first edge after a wide-to-fine change lands late while the bias line
       recovers from the fingers' gates being switched.
     - misplaced edge, several LSB
     - ``wide`` holds off the rail-side switches of half the fingers, and every finger
       gate stays on the bias line.
     - STATUS_D2
