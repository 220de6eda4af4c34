Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, a second time after the echo FIR and the new bring-up order were added, and a third time after the first lane landed, when the FIR took fixed lags and the lane took per-block transistor counts. A later reading of the plan raised five more cases (R1 to R5), and the review of the first lane raised the cases L1 to L6, F1 to F5, C1 to C4 and D1 to D3. The architecture carries the fixes of every pass. These tables keep each finding, its severity, the fix, and the test or run that covers it with its result. Figures name the run that made them. Where the covering part is not built yet, the row says so and ``signoff/pending`` lists it.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - failing case
     - severity
     - fix taken
     - covering test or run, result
   * - 1
     - The hybrid's shared load has no headroom: at 0 dB with k = 0.5 the resistive load would drop 0.6 to 1.0 V, putting the output common mode near 0.17 V at ss_cold.
     - serious
     - PMOS sources carry about 80 % of the pairs' current and a CMFB holds the output near 0.45 V.
     - hybrid_tb at tt, ss_cold, ss_hot, ff_hot with the driver, both waves, the FIR taps, the CTLE and six slicers: output CM 0.461, 0.438, 0.440, 0.486 V; CMFB phase margin 121, 120, 122, 122 degrees; compression 1.8 to 2.2 %. Open: the smallest Vds margin is 61.9, 27.0, 34.1 and 62.4 mV against 50 mV (tails at ss_cold and ss_hot, ``hybrid-headroom``).
   * - 2
     - A 7-bit threshold DAC cannot reach the outer level medians with offset; a clipped code leaves 14.5 mV of offset.
     - serious
     - 8-bit sign-magnitude DAC, 2 mV a step at the slicer input. A code at either end is a failure of the logic.
     - The first DAC gave 1.65 mV a code at the slicer input at tt and 1.40 mV at ss_cold (chain of the lane bench), 178 mV at code 127 at ss_cold, and the logic's bring-up on the ss_cold pulse set failed with code 0x25 because the outer level's median lay near 221 mV (design failure note on the threshold DAC's range). The DAC now gives 3.0 mV a code on the threshold pair at tt and 3.4 mV at ss_cold (thr_dac_tb), 2.12 mV at the slicer input at both (chain of the lane bench), and the ss_cold bring-up trains at its first attempt. Logic case with a 170 mV outer level and -40 mV offset: not built (logic).
   * - 3
     - The first delay search needs error-free data before offsets and echo are trimmed.
     - serious
     - Threshold search first, coarse delay search by fewest errors, echo loops, thresholds again, error-free search last.
     - Logic cases on the ss_cold and ff_hot models: not built (logic).
   * - 4
     - With both ends on PRBS7 the outbound-conditioned occupancy correlates falsely and the weight runs to a rail.
     - serious
     - PRBS15 while echo loops run, and a lag search over 24 symbols before them.
     - Logic cases with far-end offsets and latency steps: not built (logic).
   * - 5
     - The echo budget does not close with the weight alone: the long line's input impedance and the far end's pad reflect our wave back.
     - serious
     - Four-tap echo FIR from our own symbols into the hybrid load, fixed lags of 0 to 3 UI after the weight's cursor and a half-UI timing select.
     - ``echo_fir`` built. ``tests/test_measure.py::test_reflection_of_pad_load`` reads 0.185 at 8 GHz (pass). Lane eye rows: simulated at tt only (see the datasheet); the slow corners wait for the logic's codes. Model eye at ss: not run.
   * - 6
     - Nothing tracks the sampling phase through the ramps; the clock path drifts 0.13 to 0.26 UI with supply.
     - serious
     - Tracking windows take one-code phase steps. Delay code of 7 bits.
     - clk_rx_tb at codes 0, 64 and 127: 120.0, 194.3 and 279.2 ps at tt, 141.5, 241.7 and 353.4 ps at ss_cold, 107.9, 166.6 and 231.8 ps at ff_hot, and 150.6 and 259.2 ps at codes 0 and 64 at ss_hot (code 127 unmeasured there, ``clk_rx-ss-hot-start``). ``ramp_width``: not built (``ramp.py``).
   * - 7
     - The planned hybrid fault (r = Z0/3) is trimmed out by the weight loop.
     - serious
     - The fault leaves the Vs resistor out instead.
     - Fault entry not planted yet (``fault-vs-resistor``).
   * - 8
     - CI would take about 50 minutes.
     - serious
     - Each bench characterises only what it needs; the lane run is cut to 12 ns; the doubled-wire lane runs at the slow corners alone.
     - The slim lane holds 2647 transistors (``bench/cost.py``), and the lane bench at tt takes 1308 CPU seconds (lane bench, tt). CI simulates the lane at tt only; the corners wait for the logic's codes.
   * - 9
     - The lag search has nothing tying it to the cursor that the weight moves.
     - serious
     - The lag is anchored to the weight by stepping it 8 codes.
     - Logic cases over 16 phases: not built (logic).
   * - 10
     - Echo at lag 0 lies outside a FIR window that starts at 1 UI.
     - serious
     - The FIR's first lag can be 0.
     - ``echo_fir`` has fixed lags of 0 to 3 UI after the weight's cursor (finding 13). The hybrid bench gives 23.7 to 24.1 dB of echo suppression at the four corners (sign-off run of CI). Logic cases: see the results in the document "Logic".
   * - 11
     - Echo codes trained at the coarse delay code are wrong after the sampling point moves.
     - serious
     - Weight, taps and timing select are trained again at the final delay code.
     - The lane bench solves the echo codes at the sampling instants of the delay code that it chooses. Logic case: see the results in the document "Logic".
   * - 12
     - CI was budgeted at 45 minutes with no figure per job.
     - serious
     - Target 30 minutes, one characterisation a job, CPU time printed.
     - The lane bench prints ``cpu_s``, and CI prints the wall and CPU time of its build, tests and sign-off. The per-bench table is not built yet (``cpu-table``).

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - finding
     - fix and result
   * - Split segments cost driver power.
     - Driver budget 9 mW. sst_driver_tb at tt: 8.72 mW with predrivers.
   * - The driver's 25 ohm spreads with the resistors.
     - termination bench: return loss 14.3, 12.2, 11.8 and 15.2 dB at tt, ss_cold, ss_hot and ff_hot (limit 10 dB).
   * - MSB and LSB could be framed 4 symbols apart by separate dividers.
     - One divide-by-2 in ser2 for both rails, txrst synchronised to ck4 in ser2, separate rxrst.
   * - A PMOS resistor alone on Vs varies 0.7 to 1.7 times over the swing.
     - An ideal 240 ohm resistor carries the pole; three PMOS fingers trim it.
   * - A 1.2 UI delay range leaves eye centres out of reach.
     - Range of 1.8 UI or more at every corner (see R3).
   * - Our own echo toggles the middle slicers.
     - Activity on the outer slicers (logic, not built).
   * - Writing ctle_long while trained moves the outer thresholds.
     - The write restarts bring-up (logic, not built).
   * - A timed-out tracking window would drop the link.
     - Previous codes kept, sticky flag (logic, not built).
   * - A failed training would pass partial codes.
     - The lane bench exits non-zero with the reason when its solve needs a code at a DAC end (``tests/test_chain.py``).
   * - The far-end decode would see the bench's own edges.
     - The decode subtracts half the source through the 25 ohm and 150 fF pad pole and the far end's own echo fitted on its own symbols.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 25 35

   * - #
     - case
     - fix
     - status
   * - R1
     - Two ends built to the plan cannot train each other: each sends PRBS15 until trained and has only a PRBS7 checker, so neither delay search finds a minimum.
     - A role register orders the two ends, and each end has both checkers (Logic, bring-up between two ends).
     - Holds for the plan. Not built; ``review2-two-ends``.
   * - R2
     - The delay search can move the sample by a whole symbol after the lag was found, so the kept lag is wrong.
     - The weight-anchored lag search runs again at the final delay code.
     - Holds for the plan. Not built; ``review2-lag-after-delay``.
   * - R3
     - A 1.5 UI delay range leaves 0.25 UI for a 0.38 UI drift.
     - clk_rx range of 1.8 UI or more at every corner; the window nearest mid-range is taken.
     - Holds for the plan. clk_rx_tb gives a range of 159.2 ps (2.5 UI) at tt, 211.9 ps at ss_cold and 124.0 ps (2.0 UI) at ff_hot. The lane bench takes the delay code nearest mid-range among the best. Logic and ramp parts: ``review2-delay-range``.
   * - R4
     - Eye and ramp rows are judged at one transmit-to-receive phase.
     - The model sweeps the far end's phase over 1 UI and the lane runs at the worst one.
     - Holds for the plan. Not built; ``review2-phase-sweep``.
   * - R5
     - Nothing tells the far end that a tracking window has replaced the data.
     - Request and acknowledge between the ends, one window at a time.
     - Holds for the plan. Not built; ``review2-window-handshake``.

Third pass: the slim lane
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - failing case
     - severity
     - fix taken
     - covering test or run, result
   * - 13
     - Fixed lags of 1 to 4 UI undo finding 10: the short route's reflection and the long line's near echo fall on the cursor, and a weight sized for r alone hits a code end.
     - serious
     - Lags of 0 to 3 UI. The weight covers a = 2.45 to 3.4, and the CTLE's DC gain keeps the level spacing.
     - hybrid_tb: a = 2.429 to 3.423 at tt, 2.435 to 3.431 at ss_cold, 2.432 to 3.420 at ss_hot and 2.430 to 3.413 at ff_hot over codes 0 to 63. ctle_tb: level spacing at code 0 of 71.8, 87.4, 60.8 and 51.4 mV at tt, ss_cold, ss_hot and ff_hot; ss_hot misses 72 mV (``ctle-spacing``). Logic cases over 16 phases: see the results in the document "Logic".
   * - 14
     - A retimed bit holds one symbol for 4 UI, so a lag of 3 UI reads the next word for its last quarter.
     - serious
     - Each bit is retimed one UI before its own slot, and eight previous-word flops feed the lags that outlive a retimed bit.
     - echo_fir_tb with every bit toggling at every word boundary: 0 mismatched symbols on each of the four taps, select off and on, at tt, ss_cold, ss_hot and ff_hot; the same check against a wrong lag reads 85 or 86 mismatches.
   * - 15
     - With k = 0.4 the compression falls only to about 4 %, and 1 % needs k near 0.2.
     - serious
     - Budget set by the eye: own-symbol residue 4 mV or less, compression 3 % or less, 50 mV of Vds margin. k = 0.35, and the CTLE has a second stage.
     - hybrid_tb: compression 1.8 to 2.2 %, own-symbol residue 1.67, 1.33 and 1.32 mV at tt, ss_hot and ff_hot (ss_cold not measured, ``hybrid-bench-op``). Vds margin open at the slow corners (``hybrid-headroom``). Lane energy at tt: 0.44 pJ/bit (lane bench).
   * - 16
     - With the half-UI select on, a logic that correlates tap j with symbol n - j trains nothing at the long route's main reflection.
     - serious
     - The logic finds each tap's lag by stepping that tap, at each select setting.
     - Logic case with the select forced on: see the results in the document "Logic".
   * - 17
     - The CPU budget assumed 20 ms a transistor-ns; loaded runs cost 32 to 49.
     - serious
     - The lane aims at 2500 transistors, a slice is timed at ss_cold, and pulses come by least squares from two PRBS runs.
     - ``bench/cost.py``: 2647 transistors in the lane; a 1 ns slice at ss_cold takes 98.3 CPU seconds, 37.1 ms a transistor for each simulated ns (``make cost``). The lane bench characterises with two chain runs and prints ``cpu_s``.

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - case
     - fix taken
     - covering test or run, result
   * - L1
     - The probe-run code search could never finish.
     - Probe runs are gone. Codes come from two runs of the front-end chain, a clock table and a transmit timing run.
     - The lane bench reached its lane run at tt and printed figures (see the datasheet).
   * - L2
     - A receiver hearing only its own echo scored 0 errors.
     - Our end sends PRBS15. The latency search is bounded to three symbols either side of the latency that the slicer decisions and the sampling instant give. Errors count over the whole span after settling.
     - ``tests/test_measure.py``: a silent far end (our echo, its inverse, a constant, bubbles) gives errors on more than half the symbols; one error at the last symbol counts as 1.
   * - L3
     - The eye width depended on where the eye fell in the phase scan.
     - The scan is centred on the sampling instant and the width is the open run that holds it.
     - ``tests/test_measure.py``: the same eye centred at phase 0, mid-UI and 0.9 UI reads the same width within 1/32 UI.
   * - L4
     - Tests could not fail, and several functions had none.
     - A known-answer and a garbled-input test for each measurement, with the worst in each position.
     - ``tests/test_measure.py`` and ``tests/test_chain.py``; each test of ``measure.py`` was checked against planted single faults.
   * - L5
     - Codes were clipped at the DAC ends without a word.
     - A code at a DAC end fails the bench with its name and end.
     - ``tests/test_measure.py`` (code ends) and ``tests/test_chain.py`` (a solve that needs a tap or weight past its end fails).
   * - L6
     - The threshold step was measured on one DAC with ideal inputs, and ``run_deck`` missed error lines.
     - The step and offsets are fitted to the six slicers' own decisions in the chain. Every voiding ngspice line fails a run.
     - ``tests/test_chain.py`` (slicer thresholds from decisions); ``tests/test_measure.py`` (one case for each voiding line, a healthy log passes).
   * - F1
     - Suppression was a small-signal figure at a zero outbound symbol.
     - The plan's hybrid bench with transients at the four outbound levels.
     - Hybrid bench (``hybrid``, schematic): the inbound gain with our driver held at each of the four levels against the outbound gain, worst over levels and DC to 8 GHz, 23.7, 24.1, 23.8 and 24.0 dB at tt, ss_cold, ss_hot and ff_hot after the Vs resistor went from 240 to 340 ohm (sign-off run of CI). The weight is the bench's own null, not the logic's (``hybrid-weight-from-logic``).
   * - F2
     - The hybrid had no Vds margin at ss and ff and compressed by 6.5 %.
     - k = 0.35, lower gate common mode, degeneration at 0.18 V a unit, CTLE second stage.
     - hybrid_tb: see finding 15.
   * - F3
     - Benches did not load blocks with their neighbours.
     - hybrid_tb and ctle_tb drive from the real driver and hybrid into four FIR taps, the CTLE and six slicers. The chain is the reference for the front end.
     - hybrid_tb and ctle_tb at every corner (datasheet).
   * - F4
     - The driver's split segments burnt most of the power budget.
     - The lane's energy is measured first.
     - Lane bench at tt: 14.0 mW, 0.44 pJ/bit against 0.8.
   * - F5
     - Tail currents were mirrored from 20 nm diodes into large devices.
     - Hybrid tails from a diode at the tails' density and length; CTLE tails at the bias diode's density.
     - hybrid_tb and ctle_tb at every corner.
   * - C1
     - The lane held 6116 transistors.
     - Per-block counts: FIR on the serialisers' retimed bits, binary-weighted clock delay, demux flops on four phases.
     - ``bench/cost.py``: 2647 transistors.
   * - C2
     - The lane stopped with "timestep too small" from an all-zero ``uic`` start.
     - Initial conditions from the blocks' operating points, 1 ps cap through 200 ps, Gear's method with a 2 ps cap after (design failure note "Lane runs that do not start or do not finish").
     - The lane bench at tt ran to 12 ns.
   * - C3
     - The FIR taps' local references started at 0 and took nanoseconds to settle.
     - Each tap's references, the bias and the front end start from the chain's operating point at the lane's own codes, and the bias and the taps' references are held there through the first 200 ps, because a uic start kicked ``nb_thr`` by 18 mV (design failure note "Bias kicked at the start of every chain and lane run").
     - Working lane run at tt: the CTLE output common mode reads 0.495 V at 1 ns and 0.510 to 0.511 V from 3 ns to the end, where without the bias mirror's start it drifted by 90 mV. A 3 ns probe of the lane at tt with the holds keeps ``nb_thr`` at 0.3372 V against 0.3371 V at the operating point, where the uic start alone read 0.355 V.
   * - C4
     - The echo_fir bench ran at a 0.5 ps cap.
     - 4 ps cap in the unit benches that converge with it.
     - echo_fir_tb: 2.5 to 2.8 CPU minutes a corner.
   * - D1
     - Figures without their run, a fixed Vs trim called searched, a sum of block powers, planned levels beside measured ones, a placeholder in R3.
     - Every figure names its run; the Vs trim is stated as fixed at code 4; planned levels are marked; R3 corrected.
     - The datasheet and this table.
   * - D2
     - The pending list lacked the crossed-corner target, the CPU table, the noise figures and clk_rx's duty error.
     - Listed (``crossed-corners``, ``cpu-table``, ``noise-figures``); clk_rx's duty error is 0.15 to 0.67 ps at tt, ss_cold and ff_hot.
     - ``signoff/pending``.
   * - D3
     - Documents cited other documents by file name.
     - Citations by title and section.
     - The datasheet and this table.

Review of the lane at the corners
---------------------------------

The review of the lane at the corners raised the cases S1 to S5, N1, E1 to E3, H1 to H3, G1 to G5, T1 to T5, M1 to M4 and V1 to V3. The rows below are those taken so far, and the rows ``loop`` and ``align`` keep later faults of the logic's bring-up. The threshold DAC and slicer bench (T1, T3 to T5) and the ramps (M3, M4) are open in ``signoff/pending``, and so are the front end's figures that S1 to S4 and N1 still miss.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - case
     - fix taken
     - covering test or run, result
   * - E1
     - The eye took each of the three eyes at its own best phase, although the three slicers of a clock share one instant.
     - For each clock the height is the largest, over the sampling phase, of the smallest of the three openings, and the width is the run of phases where all three are open, interpolated between scan points. The smaller clock's figures are the eye, and each eye's own figures are printed beside.
     - ``tests/test_measure.py``: three staggered eyes in each order (20 mV each alone, 5 mV together), two clocks in both orders, an interpolated width of 19.6/32 UI. Lane in the signoff run of .ci/run on a clean clone of f73cba2: 41.8 mV / 0.31 UI at tt, 28.2 / 0.24 at ss_cold, 26.4 / 0.31 at ss_hot, 27.4 / 0.42 at ff_hot; the tt waveform gave 42.9 mV by the earlier definition.
   * - E2
     - The scan was centred on the model's predicted instant.
     - The scan is centred on each clock's own edges in the lane run plus its slicers' aperture, and the trained instant's offset from each clock's eye centre is printed.
     - ``tests/test_measure.py`` and ``tests/test_lane_judge.py``: eyes at known offsets of 0, +0.06 and -0.03 UI. Lane at tt (same run): -0.059 UI on clk, -0.073 UI on clkb.
   * - E3
     - The energy counted the supply alone.
     - The power that the clock and data sources deliver into the lane's ports is added, and both parts are printed.
     - Lane at tt (same run): 13.75 mW from the supply and 0.074 mW into the ports, 0.432 pJ/bit.
   * - H1
     - The suppression row was measured at the bench's own null, a weight the logic never sets.
     - The bench builds a pulse set from its own runs with the far end silent, and the logic's weight-only mode (CONTROL bit 12) trains the weight and the Vs trim on it. The row is measured at the logic's codes. The weight-only loop steps the weight and the trim together on the moves at all eight lags and three instants, with the parked slicers' thresholds dithered so that the correlations follow the echo (design failure note "Weight-only trim search off the joint null").
     - Hybrid bench at each corner (working runs): the logic trains 16/3, 22/4, 30/4 and 12/3 against least-squares codes 15/3, 22/4, 29/4 and 12/3, and the row reads 33.0, 29.7, 28.9 and 34.6 dB. Logic cases ``weight_only_hybrid_CORNER_s1`` to ``_s4`` on the same four sets.
   * - H2
     - The bench's termination spread with our resistors.
     - A fixed 50 ohm at 0.35 V.
     - Hybrid bench at every corner.
   * - H3
     - The best Vs trim code lay at the end of its range.
     - The fixed resistor is 1 kohm and the fingers 12, 24 and 48 fins. The logic's trim search is built but does not yet find the best code.
     - Best code 3 at tt and ff_hot and 5 at the slow corners (design failure note "Vs pole trim best at the end of its range"). Cost: the Vs pair compresses by 7.1 % at tt (``hybrid-vs-compression``).
   * - G1
     - The weight and tap 0 stepped on one shared correlation, so their end point depended on their start.
     - Each code's moves at the eight lags are kept, and each code steps on the sign of its moves weighted by the correlations. Nearly parallel pairs are measured again a quarter UI away. Step 7 starts from step 5's codes.
     - Logic cases on the lane's pulse sets, seeds 1 to 8: 8 of 64 within 1 mV of the least-squares codes' eye on the sets with level terms (18 of 64 on the earlier linear sets); the others are listed misses (``logic-lane-cases``).
   * - G2
     - The planted sign fault was caught by a code that a dead slicer also gives.
     - A loop that never turns ends in its own cause 0x9. A crashed case prints "not run".
     - Fault ``weight_loop_sign``: both cases end in 0x95, caught in the same run.
   * - G3
     - One noisy code could win the coarse delay search.
     - Each code is scored with its two neighbours' flags, an end code's missing neighbour counting as the worst. ss_hot is in the sweeps.
     - Logic bench sweeps at every corner, ss_hot included: 64 of 64 long, 64 of 64 short, after the lag scan's mend (design failure note "Lag scan outweighed by the far end's data").
   * - G4
     - rx_valid ignored the far end's state.
     - rx_valid is gated by far_trained.
     - ``two_ends_joined`` watches rx_valid through the follower's bring-up.
   * - G5
     - The logic bench cost 3350 CPU s.
     - Verilator for the cases, Icarus for the reset test, one wake-up a clk1g cycle with the logic's 2:1 stages kept, and the link engine vectorised over the ends. The engine then interpolates each table once a run of words, skips level terms whose tables are zero and writes into its rings in place; the driver keeps its signal handles and decodes only the codes that changed; the simulators start without cocotb's assertion rewriting (design failure note "Symbol-rate link too slow for the logic bench").
     - The 131 cases of the earlier version: 262 CPU s with identical results. The present 246 cases: 557 CPU s in the signoff run of CI on a clean clone of e33b157, beside the lane benches, after the statistical eye that judges the lane cases was made about twice as fast with identical results (606 CPU s before it), every case's result and codes identical to the run before the engine's last changes (975 CPU s); ``tests/test_link.py`` pins the engine's decisions.
   * - loop
     - The lag window lay on the model's loop latency, not the lane's, so bring-up ended in 0x65.
     - The model takes the lane's measured loop. LAG_MIN 12.
     - Logic loop cases, every corner, four phases, both pairings: all train, cursor at lags 29 to 45.
   * - align
     - Far-end data placed the lag search's cursor at some phases and alignments (0x76).
     - Scan and refine agree in lag and sign; retries from weights 16, then 56.
     - Logic alignment cases at tt: 13 of 13 train.
   * - S1
     - The CTLE's first-stage tails left saturation at both slow corners, so its peaking fell there, and ctle_tb measured no Vds margin.
     - The input pair at 160 fins, the tails at 180 and 240 fins at 2.5 uA a fin from a 4-fin bias diode, first-stage loads of 410 ohm, and the gain pair at 140 fins with 45 ohm of degeneration.
     - ctle_tb prints every device's least Vds - Vdsat over the four inbound levels with our outbound at ±3, held by the goal ``spec.ctle_vds_margin``: 45.4, 44.1, 45.9 and 29.4 mV at tt, ss_cold, ss_hot and ff_hot (signoff run of .ci/run on a clean clone of 2211768), against 50 mV. Open (``lane:goals:spec.ctle_vds_margin``, three recorded attempts).
   * - S2
     - The CTLE's gain stage compressed the outer levels during transitions.
     - The gain stage is degenerated (45 ohm) as far as the level spacing at the hot corners allows. Strong inversion and PMOS sources beside the loads were tried and not kept (design failure note "CTLE compresses the outer levels at the step peak").
     - ctle_tb step linearity at weight code 20, goal ``spec.ctle_step_linearity``: 9.67, 13.8, 8.16 and 5.37 % on the short setting (signoff run of .ci/run on a clean clone of 2211768), against 3 %. Open, with three recorded attempts.
   * - S3
     - Every bias output copied a flat reference, so the gain followed temperature and not the resistors.
     - A constant-gm cell with its own resistor (``bias``, 20 transistors with its start-up and outputs) feeds the hybrid, the CTLE and the threshold DACs. Its current is 10.1 uA at tt, 7.6 at ss_cold, 10.8 at ss_hot and 16.5 at ff_hot, with gm·R between 0.98 and 1.10.
     - bias_tb ramps the supply from 0 V at every corner, goal ``spec.bias_start``: every output reaches its operating point (ratio 1.00 to 1.01). ctle_tb level spacing at weight code 0, goal ``spec.ctle_level_spacing``: 91.9, 96.0, 72.9 and 69.6 mV (signoff run of .ci/run on a clean clone of 2211768), so ff_hot misses 72 mV. At the crossed corners the spacing reaches 60.6 mV at ss_hot_rc_low (datasheet, Crossed corners).
   * - S4
     - The hybrid's tails kept 27 to 34 mV of Vds margin while its pairs kept 77 to 111 mV.
     - The gate common mode rose by about 25 mV with k held at 0.35, through a shared low node ``vr`` whose feed sets it, and the CMFB reference gained a weak lift at ff_hot (design failure note "Hybrid pairs out of headroom and compressing").
     - hybrid_tb with both waves at full swing, goals ``spec.hybrid_vds_margin_pair`` and ``_tail``: pairs 67.1, 68.4, 54.8 and 67.1 mV, tails 86.6, 62.0, 48.9 and 99.3 mV at tt, ss_cold, ss_hot and ff_hot (signoff run of .ci/run on a clean clone of 2211768). The tails at ss_hot and the load sources there (42.0 mV) stay open.
   * - S5
     - The lowest eye at ss_hot was much smaller than the upper one, and the pending note blamed static compression.
     - None at the slicers: the ss_hot lane with the far end's symbols negated moved the eyes with the pattern (design failure note "Small lowest eye at ss_hot").
     - ``bench/lane.py --far-negated`` at ss_hot: the receiver's eye went from 26.4 mV over 0.31 UI to 35.2 mV over 0.34 UI, the middle eye on clkb by 14.7 mV.
   * - T2
     - The threshold trim rounded down twice.
     - The median and the midway code round to nearest, the midway code's ties to even.
     - Logic case ``threshold_trim_ideal_dac``. The slicer bench's search takes the same two rounding steps (``tests/test_slicer.py``, ideal DAC with known trip points and halves both ways); the slicer bench itself has not been run since.
   * - M1
     - The pulse model was linear.
     - The chain's least squares adds the far symbol's orthogonal PAM4 terms, their products with the previous far symbol, the far symbol times our own, and the compression of the slicer input. The offset moves with the weight. A set whose residue exceeds 10 % of the cursor fails.
     - ``tests/test_chain.py``, ``tests/test_pulses.py``, ``tests/test_stateye.py`` with known cubic and transition terms. The model still misses the slow corners, mostly on the echo left after the taps (``lane:spec:model_agreement``).
   * - M2
     - The half select was modelled as exactly half a UI.
     - A timing run of the real echo FIR at the bench's corner gives each tap's delay at both settings, carried in the pulse set.
     - Select on: 27.0 to 28.0 ps at tt, 34.3 to 35.5 at ss_cold, 36.4 to 37.7 at ss_hot, 22.2 to 23.2 at ff_hot. The lane bench's printed echo left by the chain at the trained codes places the taps at the same delays (``tests/test_chain.py``).
   * - N1
     - The front end's noise is about nine times what the ramp rows assume.
     - The lane bench runs a .noise of its front end at its codes and prints the noise with the model's 1e-12 eye and error rate at it. The hybrid's dividers went to 210 and 290 ohm at the gates, and ctle_tb prints the noise on both settings at every corner, ranked by contributor (``bench/ctle_noise.py``).
     - ctle_tb, short setting (signoff run of .ci/run on a clean clone of 2211768): 5.36, 5.17, 5.22 and 4.90 mV rms at tt, ss_cold, ss_hot and ff_hot, 86 to 90 % from the hybrid, led by its load sources and tails. The lane bench at its trained codes (same run): 4.72 mV rms at tt, where the model's 1e-12 eye is -31.9 mV. Open (``lane:goals:spec.front_end_noise``, three recorded attempts).
   * - V1
     - The echo fault crashed the bench.
     - The Vs pole's capacitor at ten times its value, a slip that still measures.
     - Fault ``hybrid_vs_pole_cap``: caught in the same run (4.3 dB at tt in a working run of the patched bench).
   * - V2
     - Tests that could not fail, and unit-bench measurements without tests.
     - Known-answer tests at the bench's own seeds and windows, limits by count, and known-signal tests of every unit bench's measurement section.
     - ``tests/test_lane_judge.py``, ``tests/test_link.py``, ``tests/test_unit_benches.py``.
   * - V3
     - CI relied on the machine's packages.
     - ``.ci/run`` installs every apt package it uses when absent, stops with one line on a missing tool, puts the Python packages in a virtual environment under ``build/``, and each xschem run has its own temporary folder.
     - ``.ci/run`` on a clean clone with an empty HOME and nothing beside it: install, build and 549 tests in under 90 s, 1462 s in all.
