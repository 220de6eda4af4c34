Logic
=====

The logic drives the lane's codes and closes every calibration loop of our end. It is synthesisable SystemVerilog under ``rtl/``. The core runs on clk1g, which is tx_clk2g divided by two, with a 32-bit word (16 symbols) each cycle. A 2:1 stage in each direction meets the lane's 2 GHz ports, and received words cross into clk1g through a four-entry mesochronous FIFO. Bring-up is a fixed program of steps, each bounded by a time-out, and every calibrated code that ends at either end of its DAC is a failure.

Modules
-------

======================  =====================================================================
module                  function
======================  =====================================================================
``tsu_tx``              PAM4 PRBS7 and PRBS15 generators, Gray map, 2:1 to tx_clk2g
``tsu_rx``              2:1 from rx_clk2g, FIFO to clk1g, bubble flag
``tsu_prbs_check``      self-synchronising PRBS7 and PRBS15 checkers on the decoded symbols,
                        window error count and the error and symbol counters
``tsu_occupancy``       hit counter of each slicer, and eight correlators of the decisions with
                        our own symbols at eight consecutive lags
``tsu_train``           bring-up program, measurement windows, tracking windows and sideband
``tsu_regs``            register block on a 32-bit synchronous bus
``tsu_logic``           top level, reset synchronisers and the clk1g divider
======================  =====================================================================

Yosys (``read_slang``, then ``synth -flatten -noabc``) maps the top level to 79567 generic gates and flip-flops, 6217 of them flip-flops, where the version before the least-squares loops took 25640 and 1752, and the version before the lag search's agreement rule 79441 and 6210 with the same command. Mapped alone, tsu_train takes 68890 of them. Most of the growth is the kept moves (2560 flip-flops) and ten 16 x 16 multipliers, which form the loop's errors at one lag a cycle. The same multipliers form the Gram matrix in the move pass, test its pairs for parallel moves one pair a cycle in two rows of that pass that add nothing, and square the errors of a tracking window for its dead band. None of these has a multiplier of its own. The technology mapping with abc was not run, so these counts are of generic cells and not of the kit's cells.

Ports
-----

=========================================  =====  ================================================================
port                                       dir    meaning
=========================================  =====  ================================================================
rst_n                                      in     asynchronous reset, active low, synchronised in every clock domain
tx_clk2g, rx_clk2g                         in     2 GHz clocks from the lane
clk1g                                      out    tx_clk2g divided by two, clock of the core and the register bus
txd_msb[7:0], txd_lsb[7:0]                 out    8 symbols a tx_clk2g cycle, bit 0 first, level 2 msb + lsb
rxd[23:0]                                  in     decisions, bit 6t + 3p + s is slicer s of phase p in slot t
hyb_w[5:0]                                 out    hybrid weight 0 to 63
hyb_rp[2:0]                                out    Vs resistor trim, trained in weight-only mode and from the
                                                  control register otherwise
ctle_long                                  out    CTLE setting from the control register
fir_c0[5:0] .. fir_c3[5:0]                 out    echo taps, sign-magnitude with bit 5 negative
fir_half                                   out    half-UI select of the taps
thr0[7:0] .. thr5[7:0]                     out    thresholds, sign-magnitude with bit 7 negative
ckdly[6:0]                                 out    sampling clock delay
bus_valid, bus_write, bus_address[7:0]     in     register access, sampled on clk1g
bus_wdata[31:0]                            in     write data
bus_rdata[31:0]                            out    read data, valid on the cycle after the access
trained                                    out    bring-up has finished without a failure
rx_valid                                   out    inbound data is valid: both ends trained and no tracking window
                                                  open at either end
sb_trained, sb_request, sb_acknowledge     out    sideband to the far end
far_trained, far_request, far_acknowledge  in     sideband from the far end, synchronised to clk1g
=========================================  =====  ================================================================

Our transmitter sends PRBS7 when trained and while a follower waits for its leader, and PRBS15 during bring-up and during the echo loop of its own tracking windows. Both generators use b(n) = b(n-7) ^ b(n-6) and b(n) = b(n-15) ^ b(n-14), and the Gray map sends pairs 00, 01, 11 and 10 as levels 0 to 3 with the first bit of the pair as the MSB.

Registers
---------

Addresses are byte addresses of 32-bit registers. Writes take effect on the clk1g edge that samples them.

=======  ==================  ======  ===========================================================================
address  name                access  fields
=======  ==================  ======  ===========================================================================
0x00     CONTROL             rw      0 restart (write 1), 1 follower, 2 ctle_long (reset 1), 3 tracking enable,
                                     4 request one tracking window (write 1), 5 clear counters (write 1),
                                     6 force the half-UI select, 7 forced value, 10:8 hyb_rp (reset 4),
                                     11 far end sends PRBS15, 12 weight-only bring-up (reset 0)
0x04     TRACKING            rw      15:0 cycles between tracking windows (reset 4096), 23:16 signed offset
                                     added to the coarse delay result, for tests only (reset 0)
0x08     STATUS              ro      3:0 step, 4 trained, 5 rx_valid, 15:8 failure code, 21:16 cursor lag
0x0c     STICKY              w1c     0 tracking window time-out, 1 tracking window restored its codes,
                                     2 FIFO ran empty, 3 bubble while trained
0x10     CODES               ro      5:0 weight, 6 half, 14:8 delay, 18:16 hyb_rp as driven, 19 ctle_long
0x14     TAPS                ro      fir_c0 to fir_c3 in bits 5:0, 13:8, 21:16 and 29:24
0x18     THRESHOLDS_LOW      ro      thr0 to thr3, one byte each
0x1c     THRESHOLDS_HIGH     ro      thr4 and thr5, one byte each
0x20     ERRORS7             ro      PRBS7 checker flags while rx_valid
0x24     ERRORS15            ro      PRBS15 checker flags while rx_valid
0x28     SYMBOLS             ro      symbols checked while rx_valid
0x2c     LAGS                ro      5:0 cursor lag, tap lags of the chosen half in 10:8, 14:12, 18:16, 22:20
0x30     WINDOWS             ro      15:0 tracking windows completed
=======  ==================  ======  ===========================================================================

A write that changes ctle_long restarts bring-up at the first threshold search and keeps the other codes. A checker flags every bit that disagrees with the two bits its polynomial names, so one wrong symbol shows as up to six flags in ERRORS7. The counters saturate.

Measurements
------------

Every search and loop works on measurement windows. After a code changes, the counters are held clear for 12 cycles, which covers the lane's and the logic's pipeline, and then count for the window's length.

============================  ======  ==========================================================
window                        cycles  counts
============================  ======  ==========================================================
activity                      64      hits of the outer slicers
threshold search step         32      hits of every slicer (256 decisions each)
delay code                    16      checker flags (256 symbols)
lag scan                      128     correlation at eight lags
lag refine and local search   512     correlation at eight lags
code move, each of two        256     correlation at eight lags
echo loop iteration           128     correlation at eight lags, at each delay code
echo loop, step 7, 1-code     512     correlation at eight lags (256 at each of two delay codes)
Vs trim edge                  512     correlation at the cursor's lag
residue                       128     correlation at eight lags
residue, step 7               512     correlation at eight lags
delay window end, step 7      256     checker flags (4096 symbols)
final check                   256     checker flags (4096 symbols)
tracking echo loop            256     correlation at eight lags, at each delay code
============================  ======  ==========================================================

The correlators use the 16 symbols of each word. A symbol adds (2s - 1)(2h - 3), where s is the sign of our symbol at the correlator's lag and h the number of slicers (0 to 3) that decided high. During the echo steps every slicer is parked at its upper level median, so a symbol of the far end's level that straddles a parked slicer moves h with our echo. Subtracting the mean 3/2 from h halves the variance that the far end's other levels add. Lags count symbols from our transmitted word to the received word inside the logic. The correlator window starts at LAG_MIN + 1 + lag_select, with the parameter LAG_MIN at 12, so the lag search covers lags 13 to 60. On the lane's own loop the cursor lies at lags 29 to 45. It moves by one lag a UI of forwarded-clock phase over a word, by 8 lags between the two ways a reset can pair the received words, and the demultiplexer's start and the FIFO's start move it within the same range. The window leaves 16 lags before that range and 15 after it.

Bring-up
--------

=====  =========================================================================================================
step   work
=====  =========================================================================================================
1      64 cycles of settling. A follower then sends PRBS7 and waits for far_trained.
2      Activity: both outer slicers of both phases at the reset thresholds (codes -45 and 45) must each hit
       between 1/16 and 7/16 of the time (low slicer 9/16 to 15/16), repeated until it holds.
3      Threshold search at the reset delay code 64. Each slicer finds the medians of its two levels by
       successive approximation against 1/8, 3/8, 5/8 and 7/8 of its decisions, and sits midway.
4      Coarse delay search over codes 0 to 124 in steps of 4. Each code is scored with the checker flags of
       its own window and of both neighbours' windows, and the missing neighbour of an end code counts as
       65535 flags. The runs of
       codes at the lowest score are found, and the centre of the one nearest code 64 is taken.
5      Thresholds again, then the lag search, then for each half-UI setting the code moves, the echo loop
       and the residue. The half setting with the smaller residue is kept.
6      Thresholds again, then the delay search in steps of 2 codes. Of the error-free runs that span 4 codes
       or more and touch neither end of the range, the one centred nearest code 64 is taken.
7      Thresholds again, the lag search repeated locally at the final delay code, the code moves, echo loop
       and residue for each half setting and the choice between them, thresholds, the local delay search,
       thresholds once more, and a final check with no checker flag allowed.
8      Trained. Our end sends PRBS7 and opens tracking windows when tracking is enabled.
=====  =========================================================================================================

The threshold search ends each median with one more window at the code on the far side of the median from the successive approximation's result, and the median goes to whichever of the two codes has its hit count nearer the target (the lower one on a tie). The midway code between the two medians is rounded to nearest, a tie going to the even code.

The lag search steps the weight up and then down and takes the move of each correlator between the two windows. In step 5 it scans 48 lags in six groups of eight with steps of 16 codes, then measures the eight lags that end at the largest move again with steps of 8 codes and the longer window. The scan steps twice as far because from the reset weight a short route's null lies some 15 codes away. There 8 codes move the cursor's correlator no more than the far end's data does, which correlates with our symbols over a 128-cycle window. The cursor is the lag of the largest move there, or the lag before it when that move has the same sign and at least half the size. The weight's pulse is one UI wide, so a move further back or of the other sign is taken for noise. In step 5 the result counts only when that cursor is the scan's lag of the largest move or the lag before it, with the same sign, because the scan and the refine measure in windows of their own, and the far end's data that correlates with ours in one window moves only that window. If no move reaches 1000, or the two disagree, the search starts again from weight 16 and then from weight 56, because near a distant null the echo pins every parked slicer and the weight's own move falls to the size of the far end's. On the lane bench's long-route sets the weight's null at the cursor, with the taps at zero, lies between codes 0 and 16, and at tt and ss_cold the reset weight moved the cursor's correlator by 600 to 770 in traced bring-ups. The loop that follows starts from the weight whose search found the cursor. In step 7 the search measures only the eight lags from the cursor less 4, with steps of 8 codes, and takes the cursor by the same rule.

Every loop works on the eight lags from the cursor less 1. For each half setting the weight and each tap in turn are stepped by +8 and -8 codes, and the move of each of the eight correlations is kept. A tap whose largest move is under 700 is held at zero, because a loop on a code that moves nothing only walks. The lag of a tap's largest move is reported in LAGS. When the kept moves of two free codes have a cosine above 0.95 (the weight and tap 0 on a route whose tap pulse covers the cursor's lag), the moves of every code are measured again at a second delay code a quarter UI (14 codes) toward code 64, and every loop iteration of that half setting measures the correlations at both delay codes. The moves are kept again whenever the half setting changes and whenever the delay code lies two codes or more from the code where they were kept.

The echo loop steps every free code against its own error, the sum over the eight lags (and both delay codes when there are two) of its kept move times the correlation. The loop therefore settles where every error is zero, at the least-squares null of the correlations over those lags. Each code starts with steps of 4 codes in step 5 and of 2 codes in step 7, and halves its step whenever it turns. A code has converged once it turns on steps of one code. The loop of step 5 ends when every free code has converged. The loop of step 7 starts each half setting from the codes it reached in step 5 and runs eight more iterations once every code has converged, with its one-code steps measured over 512 cycles, and it ends on the mean of those eight codes, rounded. The iteration limits are 24 in step 5 and 40 in step 7, so that a loop can reach either end of its DAC from its start.

A loop that reaches its limit with a code that never turned ends with cause 0x9 when that code's error did not fall to half its first value, because the loop then runs away from its null. In step 7 a code held at its end is excepted, since that loop starts from codes that converged in step 5, so the code is short of range. Otherwise a weight at 0 or 63 ends with cause 0x3, a tap at -31 or 31 with cause 0x4, and a code that turned too late with cause 0x9. A half setting whose loop fails is dropped and its starting codes come back. Bring-up fails only when both half settings are dropped, or the forced one is, and then with the first of these causes in the order given.

The residue of a half setting is the sum of the magnitudes of the eight correlations at its trained codes. The setting with the smaller residue is kept, unless its loop left the weight or a tap within 4 codes of either end and the other setting's loop did not. Tracking windows move a code by one a window, so a code that close to its end soon reaches it.

The local delay search of step 7 measures every code from 16 below to 16 above the delay, as the delay search does, and takes the error-free run of 4 codes or more whose centre is nearest the delay. It then measures each end of that run over 256 cycles and moves it inward until the end is free of flags, and the delay goes to the midpoint of the two ends, rounded down. A 16-cycle window sees the slow side of an eye as clean for a code or two too far, and on a long route the 1e-12 eye is about 3 codes wide.

Failure codes
-------------

The failure code is the cause in the upper nibble and the step in the lower nibble. Bring-up stops at the first failure and holds its codes.

=====  ======================================================================================
cause  meaning
=====  ======================================================================================
0x1    time-out: 4096 cycles in step 2, 65535 cycles of waiting for the leader, 32767 in any
       other step
0x2    a level median at -127 or 127 (or below)
0x3    the weight at 0 or 63 after the echo loops of both half settings, or of the forced one
0x4    a tap at -31 or 31 after the echo loops of both half settings, or of the forced one
0x5    the coarse delay result at 0 or 127
0x6    no lag moves by 1000 or more in the lag search
0x7    no error-free window in the delay search or the local delay search
0x8    checker flags in the final check
0x9    an echo loop code that never turned on one-code steps within the iteration limit, after
       the echo loops of both half settings, or of the forced one
=====  ======================================================================================

A silent far end ends in 0x12, and a link whose weight null lies past code 63 ends with cause 0x3 in step 5 or 7. A weight loop with its sign reversed ends in 0x95.

A first attempt does not train at every phase and alignment. Of 512 bring-ups on the lane bench's long-route sets (the four corners, the forwarded clock 0 to 7 UI later, far-end offsets of 0 to 112 symbols in steps of 16, both receive pairings; working run of the logic bench with these cases added), 2 ended in 0x76, 0.4 % an attempt: ss_cold at 5 UI, offset 32, and ff_hot at 0 UI, offset 64, both with the second pairing. Started again through CONTROL bit 0, each trained at its second attempt, in 67848 and 71148 cycles in all (a copy of the bench of ``tb/train.py`` with the far-end offset and pairing set, Icarus). Firmware starts bring-up again after a failure code, twice at most, as the lane bench does.

Tracking windows
----------------

A data slicer in an open eye carries no error information, so a trained end keeps its codes right by short tracking windows. A window replaces data with training patterns at both ends, so an end requests it on the sideband (sb_request) and opens it only after the far end's acknowledge. The window then holds four parts:

1. one echo loop iteration with steps of one code, our end sending PRBS15, on the moves kept in bring-up, in which a code moves only when its error exceeds 300 times the length of its move vector (a correlation of 300 along its move) so that codes at their null do not walk from window to window,
2. one slicer's two medians moved by one code each toward their targets, the slicers taken in turn,
3. the checker flags counted at the delay code less and plus the eye's half width plus 2, and
4. a one-code delay step toward the side with fewer flags.

A window that opens with the delay code two codes or more from where the moves were kept measures the moves of every free code again before its echo loop iteration, which makes it some 2700 cycles longer (5400 with two delay codes). A delay that dithers by one code does not trigger it. The first window after bring-up can, because the local delay search of step 7 comes after the last moves.

The acknowledging end sends PRBS7. Both ends hold rx_valid low while the window is open and for 48 cycles after, because the last symbols of the window are still in flight. A window that ends with any code at its end restores the codes it started with and sets sticky bit 1. A request that is not acknowledged within 512 cycles is dropped and sets sticky bit 0, and the codes stay as they were.

Only one window is open on a link at a time. An end acknowledges the far end's request only while it has no window of its own open. When both ends request at once, the follower withdraws its request, acknowledges the leader's, and requests again once the leader's window has closed.

Bring-up between two ends
-------------------------

Both ends of a link are Tsunagi-duplex, so each trains against the other. The leader (CONTROL bit 1 clear) trains first while the follower sends PRBS7. The follower starts its own bring-up when far_trained rises, while the leader, now trained, sends PRBS7. An end asserts rx_valid only while far_trained is high as well, so the leader flags no data as valid during the follower's bring-up. Each end sends PRBS15 while its own echo loops run, and the delay searches count flags with the PRBS7 checker. CONTROL bit 11 selects the PRBS15 checker for a far end that sends PRBS15.

Weight-only mode
----------------

With CONTROL bit 12 set, bring-up trains the hybrid weight and the Vs trim alone, against a far end that is silent. It skips the follower's wait, the activity check, both delay searches and the final check, and the delay code stays at 64 plus the coarse offset of the TRACKING register. Each threshold search trims only the middle slicers, to the median of the residue (1/2 of their decisions), and the outer slicers stay at -45 and 45. The taps are held at zero and the half select is off.

With no far-end signal the residue has no spread of its own, so a parked slicer's sign correlation at one lag would follow the echo at the other lags about as much as its own. In this mode the parked middle slicers therefore take a new threshold code every cycle, from 8 codes below the residue's median to 7 above, drawn from a PRBS11 (x^11 + x^9 + 1) that runs apart from our data. Their decisions then average to a value in proportion to the residue, and the correlation at each lag is in proportion to the echo left there.

The lag search runs as in step 5. The echo loops of steps 5 and 7 then run with two free codes, the weight and the Vs trim, and the trim takes tap 0's place in the loop. Their moves are measured over 512 cycles with the weight stepped by 8 codes and the trim by 2 codes each way (held to 0 to 7), at three sampling instants: the delay code of bring-up, and 14 and 28 codes (a quarter and half a UI) toward code 64. Each loop iteration measures the correlations at the same three instants over 128 cycles each, and each code steps against its error summed over the three instants and the eight lags, whose fixed point is the least-squares null of the echo there. A trim pushed against either end of its range counts as turned. The second loop ends like the first, once both codes have turned on one-code steps.

The loop leaves the trim at one of the two codes about the joint null. The trim is then settled between that code and its neighbour on the side that its error points to. At each of the two the weight takes 12 one-code steps, and the trim's own error is summed over the last 8, in which the weight dithers about its null at that trim. That sum grows with the trim's distance from the joint null, so the code with the smaller sum is kept with the rounded mean weight of its 8 steps. A trim whose error points past the end of its range keeps its code. Bring-up then reports trained, without tracking windows and with rx_valid low. CODES reads the trained weight and trim, and the hyb_rp port drives the trained trim while bit 12 is set. The trim written in CONTROL drives the port otherwise and is the starting trim of a weight-only bring-up.

Testbench
---------

The testbench is a cocotb bench. Its cases run under Verilator and the reset test under Icarus Verilog, because only Icarus shows an unknown output as x. Its top level (``tb/tsu_bench.sv``) holds 16 instances of ``tsu_logic`` on common 2 GHz clocks, with rx_clk2g 170 ps behind tx_clk2g, and each instance has its own reset and its own link engine from ``model/link.py``. Once every clk1g cycle, 50 ps after the tx_clk2g edge where clk1g falls, a small stage in the top level hands the bench the two txd words that each instance has just launched and takes their two rxd words back. The first reaches rxd at once and the second at the next tx_clk2g edge, so each is captured in the tx_clk2g period after its own word's launch, and the logic's own 2:1 stages and FIFO stay in the simulated path. The receive clock's edge stands for any capture within that period, because the logic's receive stages and FIFO then meet the same clk1g edges. One NumPy pass of the engines decides both words for every instance, and an instance's code ports are applied to its engine whenever they change.

Each engine takes its loop latency from its pulse set's loop timing (``tx_delay``, from the launching tx_clk2g edge to our symbol's grid, and ``rx_delay``, from the sampling instant of a word's first symbol to the capturing rx_clk2g edge), with the forwarded clock at a case's phase against our transmit clock. A case can also release its instance's reset after the receive clock's edge, which makes the receive side pair its words the other way round. Cases with the same needs run side by side in the instances, and the bench reads every result over the register bus. Two instances can face each other through engines whose far end is the other instance's txd, with the sideband crossed. A bench far end acknowledges every window request one cycle later.

``python3 tb/run.py`` builds the bench, runs the cases in two simulator processes and the reset test in a third short one, and prints one line for each case and the figures below. ``--cases`` runs a named subset, and ``--strict`` also exits non-zero when a case misses that is not a listed miss. A simulation that cannot run, a case with no result and a case that reaches its cycle limit (60000 cycles for a bring-up) count as failures, and a simulation that cannot run makes the script exit non-zero. A listed miss is a case that misses on this version of the logic and stays in the bench. It is named with its reason in ``LISTED_MISSES`` of ``tb/cases.py``, printed with that reason and counted in ``listed_misses`` rather than in ``failures``.

=========================  ====================================================================
figure                     meaning
=========================  ====================================================================
cases                      cases run
failures                   cases that missed and are not listed misses, and cases not run
listed_misses              listed misses that missed
reset_unknown_bits         output bits of ``tsu_logic`` that are x or z 32 tx_clk2g cycles after
                           reset is released, with both clocks running and every input at 0
cpu_s, wall_s              CPU time of the simulator processes and the run's wall time
=========================  ====================================================================

The pulse sets are the model's synthetic ones for tt, ss_cold, ss_hot and ff_hot on both routes, special synthetic sets built by the cases themselves, the lane bench's own sets of every corner and route, and the hybrid bench's silent-end sets of every corner (``tests/cases/hybrid_pulses.txt`` names the runs that wrote them). A case passes when its bring-up ends as expected and every check named for it holds.

====================  ==========================================================================================
check                 condition
====================  ==========================================================================================
margins               the weight, every tap, every threshold and the delay at least 4 codes from either end
residue               3 times the sum of the magnitudes of the echo pulse left after weight and taps, at the
                      trained sampling instant, 12 mV or less
PRBS7 check           no checker flag over 2048 cycles (32768 symbols) after training
null                  with no echo in the pulse set, the weight within 2 codes of the pulse set's reference
same weight           the weight within 1 code of the review4_far_offset_0 case
mid-range window      the delay inside the error-free window nearest code 64 and within 3 codes of its centre,
                      the windows coming from the link engine at every delay code (384 symbols a code), less
                      those that touch either end
lane eye              the smallest height of the model's 1e-12 eye at the trained codes no more than 1 mV below
                      that at the pulse set's least-squares reference codes (a larger eye passes)
ideal trim            every threshold equal to the ideal trim of the set's known levels, each median and then
                      the midway code rounded to nearest with ties to even
weight-only           the weight within 1 code of the least-squares weight (taps at 0) at the trained Vs trim,
                      and the trim within 1 code of the code whose echo at the cursor's column, 28 delay codes
                      from the sampling instant, is smallest
table null            the Vs trim equal to the least-squares trim over the whole echo table (every phase and
                      column, taps at 0, each trim with its own rounded least-squares weight) and the weight
                      within 1 code of that trim's weight, or else the table's rms at the trained codes no more
                      than 1.25 times that at the least-squares codes
====================  ==========================================================================================

===============================  ==============================================================  =====  ======
case names                       condition                                                       cases  passed
===============================  ==============================================================  =====  ======
trained_tt_long                  tt long, far phase 0, margins, residue, PRBS7 check, mid-range  1      1
                                 window
silent_far_end                   no far end, failure code 0x12                                   1      1
weight_null_past_63              the weight's null moved 30 codes up, failure cause 0x3          1      1
echo_scale_6_fails               the model's echo scaled by 6, any failure code                  1      1
sweep_long_CORNER_pNN            long route at tt, ss_cold, ss_hot and ff_hot, far phase 0 to    64     64
                                 15/16 UI, margins and residue
sweep_short_CORNER_pNN           short route, as the long one                                    64     61
review2_outer_170mV_offset_40mV  ff_hot short with a 56.7 mV cursor (170 mV outer level) and     1      1
                                 -40 mV on every slicer, margins and PRBS7 check
review3_offsets_CORNER           long route at ss_cold and ff_hot, slicer offsets of 25 mV       2      2
                                 alternating in sign, reset weight, margins and PRBS7 check
review4_no_echo                  no echo, null                                                   1      1
review4_far_offset_N             far end offset by 0, 60, 63 and 64 symbols, same weight         4      2
review4_latency_N                2, 8 and 16 more symbols of latency on our side, same weight    3      1
review9_tracking_500_windows     tt long, 500 tracking windows 32 cycles apart, weight and taps  1      1
                                 within 2 codes of their trained values, no sticky flag,
                                 rx_valid low in every window cycle
review11_coarse_off_centre       ss_cold long with the coarse result moved by 0.25 UI (14        1      1
                                 codes), margins, residue and PRBS7 check
review16_half_forced_pNN         tt long with the half select forced on, far phase 0 to 15/16    16     16
                                 UI, margins and the select still on
ctle_long_write_retrains         a write of ctle_long drops trained, and the end trains again    1      1
two_ends_joined                  tt and ss_cold ends joined at far phases 0.3 and 0.7 UI,        1      1
                                 rx_valid low until both ends are trained, both train with
                                 margins and a mid-range window, both ask for a window at once,
                                 each gets one, never both open, rx_valid low while one is open
lane_long_CORNER_sN              the lane bench's long-route set at tt, ss_cold, ss_hot and      32     8
                                 ff_hot, CTLE short, link seeds 1 to 8, lane eye
lane_short_CORNER_sN             short route, as the long one                                    32     4
threshold_trim_ideal_dac         tt long without echo or ISI, a 40 mV cursor over 14 of the 16   1      1
                                 phases, 1.5 mV offset and -0.1 mV on every slicer, so that
                                 every level median lies 0.8 of a code above a whole code,
                                 ideal trim
weight_only_rp_null_N            CONTROL bit 12, a silent far end, tt long with a Vs trim        2      2
                                 whose echo edge vanishes at code 2 and at code 6, weight-only
weight_only_hybrid_CORNER_sN     CONTROL bit 12, a silent far end, the hybrid bench's pulse set  16     16
                                 at tt, ss_cold, ss_hot and ff_hot, link seeds 1 to 4, table
                                 null
loop_lane_CORNER_cP_rR           the lane bench's long-route set at each corner, CTLE short,     32     32
                                 forwarded clock P = 0, 2, 4 and 6 UI later, each with both
                                 receive pairings R, margins
loop_hybrid_CORNER_cP_rR         CONTROL bit 12, a silent far end, the hybrid bench's pulse set  32     32
                                 at each corner, phases and pairings as loop_lane, weight at
                                 least 4 codes from either end
align_tt_cP_oO                   the lane bench's long-route set at tt, CTLE short, link seed    13     13
                                 1, receive pairing 0, forwarded clock P = 0 to 7 UI later at
                                 far-end offset O = 96 symbols, and P = 4 at O = 16, 32, 48,
                                 64 and 80, margins
===============================  ==============================================================  =====  ======

The table comes from one run of ``python3 tb/run.py`` on this version, beside working runs of the lane and hybrid benches. Of the 323 cases 264 passed and 59 missed, all of them listed misses, no output bit was unknown after reset, and the run took 715 s of CPU in 897 s of wall time. Bring-up ended within 54648 cycles in every case that trained alone, within 30096 with the half select forced, within 36036 in weight-only mode, and within 80652 for two joined ends one after the other. In review9_tracking_500_windows the weight moved from 37 to 38 and tap 0 from -10 to -11 over 508 windows. The loop cases put the cursor at lags 29 to 45, and the alignment cases at lags 38 to 45.

The misses are listed here and stay in the bench.

* Four of the same-weight cases (review4_far_offset_60 and _63, review4_latency_2 and _8) train weights 1 to 3 codes from the 39 of review4_far_offset_0. With the half select off, tap 0 of the synthetic sets has exactly the weight's pulse, so the correlations fix only the sum of their echoes, and a loop at half 0 ends anywhere along that direction. On an earlier version with the link's former latency, four traced cases ended half 0 at weights 35 to 40 with tap 0 at -5 to 3, where the weight alone would take about 38, and half 1 at weight 38 in all four. Holding tap 0 at zero with the select off trained weight 37 or 38 in all seven same-weight cases there, but in that full run 12 of the 18 lane cases that passed missed and 11 listed lane misses passed, so it was not kept.
* Three short-route sweep cases at the slow corners (sweep_short_ss_cold_p04 and _p05, sweep_short_ss_hot_p15) end in 0x76 or 0x67. The far end's PRBS7 meets our PRBS15 in the correlators at an alignment where it moves them about as much as the codes do, and other link seeds and far-end offsets of the same sets train (design failure note "Lag window placed on the model's loop instead of the lane's").
* On the lane bench's sets the trained eye falls short of the reference codes' eye by more than 1 mV in 52 of 64 cases. On the long ss_cold set a one-code step of a tap moves that eye by several millivolts: at weight 7, taps 5, 1, 0, 0, half 1 and delay 73 it is 17.1 mV, and with tap 2 at 1 it is 7.8 mV.

=======  =======  ======  ==================  =========
route    corner   passed  trained eye (mV)    reference
=======  =======  ======  ==================  =========
long     tt       0 of 8  -6.0 to 3.2         11.8
long     ss_cold  4 of 8  2.0 to 17.1         11.7
long     ss_hot   0 of 8  2.0 to 11.2         19.1
long     ff_hot   4 of 8  -2.2 to 3.5         3.8
short    tt       0 of 8  -7.4 to 6.0         19.8
short    ss_cold  4 of 8  9.3 to 15.1         15.3
short    ss_hot   0 of 8  1.0 to 14.5         21.1
short    ff_hot   0 of 8  -363.6 to -347.8    2.9
=======  =======  ======  ==================  =========

Eye heights are the smallest of the three at 1e-12 with 0.6 mV of noise, with the trained codes of seeds 1 to 8 and with the least-squares reference codes, which the model places at the delay code of the largest noiseless opening over the whole range (codes 18 to 106 on the long route, 24 to 100 on the short), while the logic takes the error-free window nearest code 64. The sets carry the level terms, the compression, the measured tap delays and the loop timing of the present chain. On the short ff_hot set every seed trains the delay codes 66 to 68, where the model's eye is -348 to -364 mV, against 2.9 mV at the reference codes' code 24, and the model's eye there without its compression terms is as closed. The cause was not traced. The lane cases run at forwarded-clock phase 0 with the receive side paired one way.

The link engine does not model the CTLE setting, so ctle_long_write_retrains checks the restart and not a change of codes.

``tb/train.py --pulses FILE --far-phase X --clock-phase Y --out codes.json`` runs one bring-up on a pulse set file and writes the trained codes, or the failure code and a non-zero exit. With ``--weight-only`` it sets CONTROL bit 12 before bring-up, runs the link with a silent far end, and writes the weight and hyb_rp read from CODES. Several phases after ``--clock-phase`` train side by side, one instance each, and the record is then a list in their order.
