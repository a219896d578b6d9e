Sumskew design review
=====================

The Sumskew architecture was reviewed before design work by readers who had no part in
it, working concrete cases by hand. A second reading added cases D1 and D2, a review of
the first cut, with its benches re-run, added F1 to F8, and a review after the core was drawn
and extracted added F9 to F14. Each finding below
names its failing case, its severity, the fix that went into the architecture or the circuit,
and the test or run that covers it now. "Covered" means that the named test runs in CI
or that the named run was made and is recorded, "open" means that the test runs but its
figure is still unmet, and "pending" means that the part or test does not exist yet. Open
and pending findings stand on the pending list.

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
     - ``interp`` (an even and an odd interval with the step into the next) and ``tap_inl`` (each tap on its own route), both in CI, and the ``model`` bench, whose tap errors are each tap's own route; ``interp_dnl`` is met on the extracted core (0.30 to 0.48 LSB, after the mirrored channels of F9) and ``tap_inl`` is open at 2.54 LSB
   * - R2
     - A shared mirror gate line lets the early ramp's start kick the late ramp's bias.
     - DNL
     - Each slope control has its own decoupled bias line. Both lines take their level from one
       shared reference, and each meets it only while its slope control is idle, so a ramp's
       draw stays on its own line.
     - ``interp`` at every corner in CI and ``benches/blocks/slope_kick.sp`` (note on the line kick), where the late ramp moves the early edge by 0.005 ps at tt and 0.020 ps at ff_hot on the schematic, and ``interp_dnl`` reads 0.30 to 0.48 LSB on the present extraction, whose first drawing had coupled each slope input to the other control's bias line (note on the bias-line coupling); covered
   * - R3
     - The starved inverter's inner node dumps charge on the output as the ramp starts.
     - DNL, hidden from the rise ratio
     - The switch sits at the rail side of the current source.
     - ``interp`` diagnostics ``slope_ratio_min`` and ``early_at_late_threshold_v`` and the ``interp_dnl`` row; covered
   * - R4
     - The ramp is fastest at ss_cold, where the step is longest, so the rise ratio
       falls to about 1.4 there.
     - rise ratio, DNL at ss_cold
     - The ramp current is sized at ss_cold for three steps of 70 ps.
     - ``rise_ratio`` at ss_cold in CI (7.17 on the extracted core, against at least 1.6); covered
   * - R5
     - A four-element lead-in leaves the first intervals 0.3 to 1.1 LSB off at ss_cold.
     - tap INL, model INL
     - Ten lead-in elements or more, checked against the mean step at ss_cold (eleven
       were needed).
     - the line block run recorded in the note on the lead-in (11 elements, e1 - e0 within 0.03 LSB at ss_cold), ``tap_inl``, and the line run inside the ``model`` bench, whose element delays feed ``model_inl`` at every corner in CI; covered
   * - R6
     - With no bias current the slope outputs float and ``out`` can pulse.
     - unsafe output
     - Only the timed transition is starved, so the outputs rest at their reset rail.
     - ``function``, whose last two periods run with no bias current and count any rise of ``out``; covered
   * - R7
     - The CI estimate left out a third of the runs.
     - CI time
     - A per-bench estimate with the faults; measured times in the README.
     - each bench's measured time in the README and the CI run's own time; open, since CI takes about twice the estimated time and stands on the pending list
   * - R8
     - Tap routes of different length give 2 to 6 LSB of systematic tap INL.
     - tap INL, model match
     - Every selectable route carries the same TGs and wire through matched stubs.
     - ``tap_inl`` in CI, unmet at 2.54 LSB on the redesigned tap path and on the pending list (F4), and ``model_match`` in CI, where the model takes each tap's arrival and mux path from its own block runs; ``model_match`` is open at 1.27 LSB at ff_hot (note on the model match at ff_hot)
   * - R9
     - The coarse step at ss_cold left out the tap buffer and its wire, 80 to 91 ps
       against 70.
     - coarse step
     - One fully loaded element was simulated at ss_cold before any other sizing.
     - the ``coarse_step`` row at ss_cold in CI, and the first block run recorded in the note on the element step; covered
   * - R10
     - The mismatch budget ignored the kit's small-device penalty.
     - tap INL, model INL
     - Line and tap-path nfets of at least 0.84 um, budgets from the kit's expressions.
     - ``tap_inl`` with 10 samples in CI, open at 2.54 LSB (F4), and ``model_inl`` with 3 samples at every corner in CI, open at 3.46 LSB at ss_cold
   * - D1
     - With 35 % reference duty, code 255 in the wide range at ss_cold rises after
       ``ref`` has fallen, and with 65 % the decoder has no time left for the TGs.
     - lost output edge
     - The reference duty is stated as 45 to 55 %. The project holds code 255 in the wide range under 4.0 ns and the decoder's outputs within 3.0 ns of the falling reference edge.
     - the project's rows ``function_duty`` (``duty`` bench at 45 and 55 % duty at ss_cold), ``decoder_settle`` (2.75 ns at ss_cold), ``slack_setup`` (the routed decoder from the stock flow) and ``wide_full_scale`` in CI; ``slack_setup`` is open at -0.19 ns at the slow corner (note on the decoder setup slack); ``function_duty`` is met (no error at 45 or 55 %), and ``wide_full_scale`` is open, as code 255 wide takes 4.52 ns at ss_cold on the extracted core
   * - D2
     - The first edge after a wide-to-fine change lands late while the bias line
       recovers from the fingers' gates being switched.
     - misplaced edge, several LSB
     - ``wide`` holds off the rail-side switches of half the fingers, and every finger
       gate stays on the bias line.
     - ``function``, which compares the first edge after each range change with the edge of the same code two periods later, to within 1 LSB, at every corner in CI (no error); covered
   * - F1
     - Minimum-length slope sources copied from two small reference units give the routes
       a 10.6 ps offset sigma and 11.9 LSB of tap INL.
     - tap INL
     - Long sources and reference units sized with the kit's mismatch expressions.
     - ``benches/blocks/slope_match.sp`` over seeds 1 to 10 at tt (slope controls and cells 1.13 ps sigma, note on the mirror mismatch; 0.39 ps at seed 4 with the present fingers) and ``tap_inl`` with 10 samples in CI, which stays open at 2.54 LSB through the tap path (F4)
   * - F2
     - One ramp's start slows the other through the transmission gates that join their
       bias lines, 3.9 to 4.4 ps at ff_hot, and ``interp_dnl`` reads 0.78 LSB there.
     - DNL
     - No low-impedance join between the lines, and no net charge drawn from a line at the
       start of a ramp.
     - ``interp`` at every corner in CI and ``benches/blocks/slope_kick.sp``, also run on the extracted core; met on the schematic (0.14, 0.07 and 0.33 LSB), and 0.34, 0.30 and 0.48 LSB on the present extracted core, whose first drawing had brought the kick back through its wiring (2.77, 2.43 and 2.82 LSB, note on the bias-line coupling); met, with 0.02 LSB to spare at ff_hot
   * - F3
     - Edges depend on the code history by up to 1.6 LSB, and the range-change check
       compares with the very next period only.
     - misplaced edge, DNL
     - A range-change check against a settled edge, a warm-up as long as the line
       recovery, and a history row.
     - ``function`` in CI, which compares the first edge after each range change with the edge two periods later (no error at any corner), three warm-up periods in every bench, and the ``history`` row in CI, met at 0.06, 0.21 and 0.20 LSB after the decoupling was damped (note on the supply ringing), and 0.09, 0.04 and 0.04 LSB on the present fingers and drawing at a 10 ps step (``signoff sim``; the 20 ps step of the CI run did not resolve it, note on the history row after the finger redesign); covered
   * - F4
     - The mux path takes about 250 ps with small devices, and one sample spreads its taps
       from 244 to 265 ps.
     - tap INL
     - A tap path whose every stage sees a fast edge, each timed device sized from the
       kit's mismatch expressions (a 5.04 um restoring nfet per route, wide pass pfets).
     - ``benches/blocks/tap_offset.sp`` over seeds 1 to 10 (note on the tap path offset: route offset sigma from 13.4 to 1.9 ps, per-tap scatter from 4.6 to 1.6 ps rms) and ``tap_inl`` in CI, 1.18 to 2.54 LSB against 3.3 to 12.0 on the first cut; open, on the pending list
   * - F5
     - CI takes 79 minutes.
     - CI time
     - KLU, the code sweeps split into runs side by side, and faults on short rows.
     - the CI run's own time in the README (KLU, three-part sweeps, fault rows at tt); open, as the clean-clone runs took 57 to 93 minutes against a budget of 80
   * - F6
     - The planted faults re-run long benches, and the pair-enable fault cannot be caught
       while ``interp_dnl`` misses.
     - CI time, faults
     - Faults aimed at a short row of their own.
     - the mux fault on the ``core_path`` row at tt in CI, and the pair-enable fault, which now edits the drawn core's schematic and is caught by its LVS in ``signoff/sumskew_core.toml`` beside the layout fault that swaps the interpolator's inputs; covered
   * - F7
     - The supply-step figure moves by more than its margin with the solver, and the step
       lands at e8 only.
     - supply sensitivity
     - A time step under which halving moves the figure by less than a tenth of its
       margin, the worst of four landings, and the mirror's pfet gate decoupled to ``vdd``.
     - ``supply_step`` in CI at a 25 ps step, landing at e0, the worst of four landings at ss_cold (note on the supply-step landing), with the mirror's pfet gate decoupled to ``vdd``; covered
   * - F8
     - The coarse-path circuit files are written flat by a script.
     - readability
     - Hand-written hierarchical cells, and no generator.
     - the circuit files themselves (hand-written cells, no generator); covered
   * - F9
     - The drawn core slows the ramps and parts the routes: at ff_hot the extracted core
       reads 0.55 LSB of DNL against 0.18 on the schematic core, and about 1.4 ps lies
       between the routes from the slope outputs' different layers and neighbours.
     - DNL, tap INL
     - Slope outputs drawn as mirror images and as short as the matching allows.
     - open; the note on the core's route offset finds the offset in the slope inputs' wiring beside the line-joining logic and in the bias stubs, not in the slope outputs, and the logic rows' channels are now drawn as mirror images, which cut it from 4.74, 8.55 and 3.94 ps to 1.64, 2.56 and 1.41 ps at tt, ss_cold and ff_hot (``core_dnl`` by ``signoff sim``, against 0 on the schematic); ``interp`` at every corner in CI shows the DNL (open), and the slope outputs and finger rows are not yet mirror images
   * - F10
     - The core row keeps the other input early at code 16, where the macro moves it two
       steps later, so it never meets the interval boundary as the macro does.
     - DNL
     - The core bench's code-16 period as in the macro, and the idle route's effect found
       at its cause.
     - pending; ``core_dnl`` still keeps the other input early, and ``interp_dnl`` is met at 0.48 LSB at ff_hot; a copy of the core bench with the idle input two steps later moved the boundary step by 0.04 to 0.21 ps, within the bench's own scatter, and did not show the -0.55 LSB of ``interp`` at ff_hot (note on the core's route offset)
   * - F11
     - Code 255 wide rises 3 ps before the reference falls at ss_cold and 45 % duty, and the
       lead-in is longer than any row needs.
     - lost output edge
     - The fewest lead-in elements that hold e1 - e0 within 0.25 LSB, a faster path from
       the chain to ``out``.
     - pending; ``wide_full_scale`` (4.52 ns at ss_cold, open) and ``function_duty`` in CI; the note on power and delay by block splits code 255 wide at ss_cold by stage (0.74 ns in the lead-in), and the note on the lead-in gives 8 elements as the fewest that hold every step within 0.25 LSB; the line is not shortened yet
   * - F12
     - Power reads 2.10 mW against 1.8 in the fine range, with no measured budget, and a
       wide-range copy read 2.11 mW.
     - power
     - A block-by-block power run in both ranges, and cuts where no edge is timed.
     - pending; ``power`` now runs 16 codes in each range and reads 2.07 mW in the larger, open; the note on power and delay by block gives 2.105 mW (fine) and 2.109 mW (wide) at tt split by block, with the extracted core 0.23 mW over its schematic
   * - F13
     - The tap INL misses at 3.97 LSB, mostly through the offset between the routes
       (+2.84 ps on average on the extraction).
     - tap INL
     - The drawing's offset removed (F9), and area where the splits by stage show it pays.
     - open; ``tap_inl`` in CI is open, and the note on the tap path offset splits the ten samples by stage in the macro's own path (mean offset +2.84 ps from the slope stage and the chain's last stage, random offset mostly from the restoring stage, the slope stage and the chain's last stage, per-tap scatter from the pass stage, tap buffer and line, and 1 ps rms of scatter shared by every sample from supply ringing); three attempts with area (F16), none kept
   * - F14
     - CI takes 88 to 94 minutes before the model and the flow are added.
     - CI time
     - A CPU budget per bench, the shorter line (F11), no warm-up longer than needed.
     - open; the CI run's own time in the README, and ``ci_time`` on the pending list
   * - F15
     - The decoder's gates hold the mux pass gates unequally against the tap edge's kick,
       bending the taps.
     - INL
     - Each slice holds its pass gates from its own inverters.
     - ``macro_inl`` (open); ``tap_inl``, sweeps and model runs through copied select gates
   * - F16
     - At ss_cold half the mismatch samples miss the 256-code INL through the pass stage
       and isolating inverter.
     - INL
     - Area there, without slowing the line or ringing the supply.
     - open; ``model_inl`` and ``macro_inl`` at ss_cold in CI; three attempts, none kept (note on the tap path mismatch)
