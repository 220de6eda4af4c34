Logic
=====

The logic is not built yet. This page holds the rules that it must follow when it is, including those that the second review of the plan added. Until it exists, the lane bench finds its codes by a search on probe runs (see the datasheet), and ``signoff/pending`` lists the logic, its bench and its flow.

Modules
-------

======================  =====================================================================
module                  function
======================  =====================================================================
``tsu_tx``              PAM4 PRBS7 and PRBS15 generator, Gray map, 2:1 to 2 GHz
``tsu_rx``              2:1 from 2 GHz, FIFO to clk1g, thermometer decode with bubble check
``tsu_prbs_check``      self-synchronising PAM4 checkers for PRBS7 and PRBS15
``tsu_occupancy``       per-slicer hit counters, and counters conditioned on our outbound
                        symbol at a set lag
``tsu_train``           bring-up sequencer with a time-out on every state, delay search,
                        threshold, weight and tap loops, tracking windows
``tsu_regs``            register block on a 32-bit synchronous bus
======================  =====================================================================

Bring-up between two ends
-------------------------

Both ends of a link are Tsunagi-duplex, so each must train against the other. A register-set role (``leader`` or ``follower``) orders the work. The leader trains first while the follower sends PRBS7; then the follower trains while the leader sends PRBS7; each end sends PRBS15 while its own echo loops run. Each end has checkers for both PRBS7 and PRBS15, and the delay searches count errors with the checker of the pattern that the other end is known to send in that phase. A bench case joins two logic instances through the model and must reach trained at both ends.

Bring-up steps
--------------

1. Reset and bias settle, then send the pattern that the role asks for.
2. Wait for inbound activity on the outer slicers.
3. Threshold search by level occupancy at the reset delay code.
4. Coarse delay search by fewest checker errors, in steps of 4 codes or less.
5. Lag search anchored to the weight (weight stepped by 8 codes), then weight, taps and timing select.
6. Threshold search, then the delay search that centres the error-free window. Among windows, the one centred nearest mid-range is taken, so that drift has room on both sides.
7. The weight-anchored lag search again at the final delay code, because the delay search can move the sample by a whole symbol. Then weight, taps and timing select, thresholds and a short error-free check.
8. Report trained.

Tracking windows
----------------

A tracking window replaces data with a training pattern, so the far end must know about it. An end requests a window on the sideband (``trk_req``) and opens it only after the far end's acknowledge (``trk_ack``), with the pattern that each end sends named in the request. Only one window is open on a link at a time, and both ends flag their data invalid for its length. A bench case with two joined instances opens windows from both ends at once and checks that only one is granted and that no window's data is delivered as valid.

Covering cases
--------------

=========================================  ==================================================
case                                       status
=========================================  ==================================================
two joined ends train each other           not built (``review2-two-ends``)
two eyes in the delay range, lag repeated  not built (``review2-lag-after-delay``)
drift of 0.38 UI after training cold       clk_rx range held, logic case not built
                                           (``review2-delay-range``)
worst transmit-to-receive phase            not built (``review2-phase-sweep``)
window request and acknowledge             not built (``review2-window-handshake``)
=========================================  ==================================================
