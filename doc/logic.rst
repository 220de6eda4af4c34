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

Yosys (``read_slang``, then ``synth -flatten -noabc``) maps the top level to 25640 generic gates and flip-flops, 1752 of them flip-flops. Mapped alone, tsu_train takes 14910 of them, tsu_occupancy 7347, tsu_prbs_check 1890, tsu_regs 715, tsu_rx 598 and tsu_tx 208. The technology mapping with abc did not finish within 20 minutes on this machine, so these counts are of generic cells and not of the kit's cells.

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
hyb_rp[2:0], ctle_long                     out    Vs resistor and CTLE setting from the control register
fir_c0[5:0] .. fir_c3[5:0]                 out    echo taps, sign-magnitude with bit 5 negative
fir_half                                   out    half-UI select of the taps
thr0[7:0] .. thr5[7:0]                     out    thresholds, sign-magnitude with bit 7 negative
ckdly[6:0]                                 out    sampling clock delay
bus_valid, bus_write, bus_address[7:0]     in     register access, sampled on clk1g
bus_wdata[31:0]                            in     write data
bus_rdata[31:0]                            out    read data, valid on the cycle after the access
trained                                    out    bring-up has finished without a failure
rx_valid                                   out    inbound data is valid, so no tracking window is open at either end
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
                                     11 far end sends PRBS15
0x04     TRACKING            rw      15:0 cycles between tracking windows (reset 4096), 23:16 signed offset
                                     added to the coarse delay result, for tests only (reset 0)
0x08     STATUS              ro      3:0 step, 4 trained, 5 rx_valid, 15:8 failure code, 21:16 cursor lag
0x0c     STICKY              w1c     0 tracking window time-out, 1 tracking window restored its codes,
                                     2 FIFO ran empty, 3 bubble while trained
0x10     CODES               ro      5:0 weight, 6 half, 14:8 delay, 18:16 hyb_rp, 19 ctle_long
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

============================  ======  =================================================
window                        cycles  counts
============================  ======  =================================================
activity                      64      hits of the outer slicers
threshold search step         32      hits of every slicer (256 decisions each)
delay code                    16      checker flags (256 symbols)
lag scan                      128     correlation at eight lags
lag refine and local search   512     correlation at eight lags
tap lag                       256     correlation at eight lags
echo loop iteration           128     correlation at eight lags
echo loop, step 7, 1-code     512     correlation at eight lags
residue                       128     correlation at eight lags
residue, step 7               512     correlation at eight lags
delay window end, step 7      256     checker flags (4096 symbols)
final check                   256     checker flags (4096 symbols)
tracking echo loop            256     correlation at eight lags
============================  ======  =================================================

The correlators use the 16 symbols of each word. A symbol adds (2s - 1)(2h - 3), where s is the sign of our symbol at the correlator's lag and h the number of slicers (0 to 3) that decided high. During the echo steps every slicer is parked at its upper level median, so a symbol of the far end's level that straddles a parked slicer moves h with our echo. Subtracting the mean 3/2 from h halves the variance that the far end's other levels add. Lags count symbols from our transmitted word to the received word inside the logic. The correlator window starts at LAG_MIN + 1 + lag_select, with the parameter LAG_MIN at 54, so the lag search covers lags 55 to 102.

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
4      Coarse delay search over codes 0 to 124 in steps of 4. The runs of codes at the fewest checker flags
       are found, and the centre of the one nearest code 64 is taken.
5      Thresholds again, then the lag search, then for each half-UI setting the tap lags, the echo loop and
       the residue. The half setting with the smaller residue is kept.
6      Thresholds again, then the delay search in steps of 2 codes. Of the error-free runs that span 4 codes
       or more and touch neither end of the range, the one centred nearest code 64 is taken.
7      Thresholds again, the lag search repeated locally at the final delay code, the tap lags, echo loop and
       residue for each half setting and the choice between them, thresholds, the local delay search,
       thresholds once more, and a final check with no checker flag allowed.
8      Trained. Our end sends PRBS7 and opens tracking windows when tracking is enabled.
=====  =========================================================================================================

The lag search steps the weight by +8 and then -8 codes and takes the move of each correlator between the two windows. In step 5 it scans 48 lags in six groups of eight, then measures the eight lags that end at the largest move again with the longer window. The cursor is the earliest lag there whose move has the sign of the largest and at least half its size, and that sign gives the weight's polarity. A move of the other sign is taken for noise. If no move reaches 1000, the search starts again from weight 56 and then from weight 8, because near a distant null the echo pins every parked slicer and nothing moves. In step 7 the search measures only the eight lags from the cursor less 4.

Each tap's lag is found by stepping that tap by 8 codes the same way, over the eight lags from the cursor less 1, at each half setting. A tap takes the lag of its own largest move of the largest move's sign among the lags left free by the weight (the cursor's lag) and by the lower taps that are not held. The earliest-lag rule of the weight is not used here, because with the select on a tap's pulse straddles two lags and its earlier side is often the weaker one, which would put two taps on one lag. A tap is held at zero when its largest move is under 700, when its move at the chosen lag is under half its largest, or when that lag lies more than one symbol from the cursor plus the tap's number. A tap trained on a lag where it has little effect walks toward its end.

In step 7 with the select on, a tap 0 whose largest move lies on the cursor's lag and is not held for its size shares that lag with the weight. Its pulse lies half a UI after the weight's and covers the part of the echo that the weight's pulse misses at the sampling instant. Both loops then step on the cursor's correlation, starting from weight 32 and tap 0 at zero, so their equal steps split the cursor's echo between them. With the select off, tap 0 follows the weight's own pulse and stays held, so the weight alone meets the cursor's echo and a weight null past code 63 still ends in cause 0x3.

The echo loop updates the weight and every free tap by sign-sign steps against their own correlations. Step 5 uses steps of 4, 2 and 1 code four times each. Step 7 starts each half setting from the codes it reached in step 5, steps by 2 twice and by 1 ten times, measures the 1-code steps over 512 cycles, and ends on the mean of the last eight codes of each loop, rounded. On a long route one code off the null closes the 1e-12 eye by several millivolts, and a sign-sign loop dithers about its null. A half setting whose loop ends with the weight or a tap at its end is dropped and its starting codes come back. Bring-up fails only when both half settings are dropped, or the forced one is.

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
=====  ======================================================================================

A silent far end ends in 0x12, and a link whose weight null lies past code 63 ends with cause 0x3 in step 5 or 7.

Tracking windows
----------------

A data slicer in an open eye carries no error information, so a trained end keeps its codes right by short tracking windows. A window replaces data with training patterns at both ends, so an end requests it on the sideband (sb_request) and opens it only after the far end's acknowledge. The window then holds four parts:

1. one echo loop iteration with steps of one code, our end sending PRBS15, with the lags kept, in which a code moves only when its correlation exceeds 300 so that codes at their null do not walk from window to window,
2. one slicer's two medians moved by one code each toward their targets, the slicers taken in turn,
3. the checker flags counted at the delay code less and plus the eye's half width plus 2, and
4. a one-code delay step toward the side with fewer flags.

The acknowledging end sends PRBS7. Both ends hold rx_valid low while the window is open and for 48 cycles after, because the last symbols of the window are still in flight. A window that ends with any code at its end restores the codes it started with and sets sticky bit 1. A request that is not acknowledged within 512 cycles is dropped and sets sticky bit 0, and the codes stay as they were.

Only one window is open on a link at a time. An end acknowledges the far end's request only while it has no window of its own open. When both ends request at once, the follower withdraws its request, acknowledges the leader's, and requests again once the leader's window has closed.

Bring-up between two ends
-------------------------

Both ends of a link are Tsunagi-duplex, so each trains against the other. The leader (CONTROL bit 1 clear) trains first while the follower sends PRBS7. The follower starts its own bring-up when far_trained rises, while the leader, now trained, sends PRBS7. Each end sends PRBS15 while its own echo loops run, and the delay searches count flags with the PRBS7 checker. CONTROL bit 11 selects the PRBS15 checker for a far end that sends PRBS15.

Testbench
---------

The testbench is a cocotb bench under Icarus Verilog. Its top level (``tb/tsu_bench.sv``) holds 16 instances of ``tsu_logic`` on common 2 GHz clocks, with rx_clk2g 170 ps behind tx_clk2g, and each instance has its own reset and its own link engine from ``model/link.py``. On every tx_clk2g cycle the bench hands each instance's txd to its engine and drives the returned decisions back on rxd, and it applies an instance's code ports to the engine whenever they change. Cases with the same needs run side by side in the instances, and the bench reads every result over the register bus. Two instances can face each other through engines whose far end is the other instance's txd, with the sideband crossed. A bench far end acknowledges every window request one cycle later.

``python3 tb/run.py`` builds the bench, runs the cases in two simulator processes and the reset test in a third short one, and prints one line for each case and the figures below. ``--cases`` runs a named subset, and ``--strict`` also exits non-zero when a case misses. A simulation that cannot run, a case with no result and a case that reaches its cycle limit (45000 cycles for a bring-up) count as failures, and a simulation that cannot run makes the script exit non-zero.

=========================  ====================================================================
figure                     meaning
=========================  ====================================================================
cases                      cases run
failures                   cases that missed, including those not run
reset_unknown_bits         output bits of ``tsu_logic`` that are x or z 32 tx_clk2g cycles after
                           reset is released, with both clocks running and every input at 0
cpu_s, wall_s              CPU time of the simulator processes and the run's wall time
=========================  ====================================================================

The pulse sets are the model's synthetic ones for tt, ss_cold and ff_hot on both routes, until measured sets exist. A case passes when its bring-up ends as expected and every check named for it holds.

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
====================  ==========================================================================================

===============================  ==============================================================  =====  ======
case names                       condition                                                       cases  passed
===============================  ==============================================================  =====  ======
trained_tt_long                  tt long, far phase 0, margins, residue, PRBS7 check, mid-range  1      1
                                 window
silent_far_end                   no far end, failure code 0x12                                   1      1
weight_null_past_63              the weight's null moved 30 codes up, failure cause 0x3          1      1
echo_scale_6_fails               the model's echo scaled by 6, any failure code                  1      1
sweep_long_CORNER_pNN            long route at tt, ss_cold and ff_hot, far phase 0 to 15/16 UI,  48     48
                                 margins and residue
sweep_short_CORNER_pNN           short route, as the long one                                    48     48
review2_outer_170mV_offset_40mV  ff_hot short with a 56.7 mV cursor (170 mV outer level) and     1      1
                                 -40 mV on every slicer, margins and PRBS7 check
review3_offsets_CORNER           long route at ss_cold and ff_hot, slicer offsets of 25 mV       2      2
                                 alternating in sign, reset weight, margins and PRBS7 check
review4_no_echo                  no echo, null                                                   1      1
review4_far_offset_N             far end offset by 0, 60, 63 and 64 symbols, same weight         4      4
review4_latency_N                2, 8 and 16 more symbols of latency on our side, same weight    3      3
review9_tracking_500_windows     tt long, 500 tracking windows 32 cycles apart, weight and taps  1      1
                                 within 2 codes of their trained values, no sticky flag,
                                 rx_valid low in every window cycle
review11_coarse_off_centre       ss_cold long with the coarse result moved by 0.25 UI (14        1      1
                                 codes), margins, residue and PRBS7 check
review16_half_forced_pNN         tt long with the half select forced on, far phase 0 to 15/16    16     16
                                 UI, margins and the select still on
ctle_long_write_retrains         a write of ctle_long drops trained, and the end trains again    1      1
two_ends_joined                  tt and ss_cold ends joined at far phases 0.3 and 0.7 UI, both   1      1
                                 train with margins and a mid-range window, both ask for a
                                 window at once, each gets one, never both open, rx_valid low
                                 while one is open
===============================  ==============================================================  =====  ======

The table comes from one run of ``python3 tb/run.py`` on this version. All 131 cases passed, no output bit was unknown after reset, and the simulator processes took 3348 s of CPU in 1871 s of wall time on a machine shared with other simulations. Bring-up ended within 38544 cycles (38.5 µs, seen by a status poll every 132 cycles) in every case that trained alone, within 26004 with the half select forced, and within 76164 for two joined ends one after the other. In review9_tracking_500_windows the weight stayed at 38 and tap 1 moved from -12 to -13 over 501 windows.

The link engine does not model the CTLE setting, so ctle_long_write_retrains checks the restart and not a change of codes.

``tb/train.py --pulses FILE --far-phase X --out codes.json`` runs one bring-up on a pulse set file and writes the trained codes, or the failure code and a non-zero exit.
