Lag window placed on the model's loop instead of the lane's
=========================================================

The logic's lag search covered lags 55 to 102 (LAG_MIN 54). Run around a link whose loop timing was taken from the transistor lane, every bring-up ended in 0x65, no lag moving by 1000, at every corner, in full and in weight-only mode, so the lane would not have trained on its own loop.

Observation. With the link model's latencies taken from the lane bench's and the hybrid bench's own runs (below), the 64 loop cases of the logic bench (the lane bench's long-route sets in full bring-up and the hybrid bench's sets in weight-only mode, each at forwarded-clock phases 0, 2, 4 and 6 UI and with both receive pairings) all ended in 0x65 with LAG_MIN at 54, and so did the hybrid bench's weight-only bring-up at tt, ss_cold, ss_hot and ff_hot. On the same link with LAG_MIN at 10 a sweep of those sets at phases 0.5 to 7.5 UI and both pairings put the cursor at lags 29 to 45.

Cause. The window was placed on the link model's loop, not the lane's. The model took tx_latency = 2 and rx_latency = 4 words by default, which no bench set, so our echo came back 48 symbols after its launch plus the shim's pipeline, and the cursor lay near lag 79. Nothing measured the loop on the transistors. The lane bench trained on the model and then ran the trained codes as static codes, where the loop latency plays no part, and the hybrid bench did the same.

The lane's loop is measured now, and the model takes it from the pulse set:

===========  =====================  ======================  ======================
corner       tx_delay, long route   rx_delay, long route    hybrid bench's set
             (ps)                   (ps)                    tx_delay / rx_delay (ps)
===========  =====================  ======================  ======================
tt           640.2                  685.3                   602.6 / 685.3
ss_cold      640.9                  699.0                   598.5 / 698.5
ss_hot       643.6                  707.4                   597.7 / 704.9
ff_hot       639.9                  681.0                   604.7 / 677.5
===========  =====================  ======================  ======================

``tx_delay`` runs from the tx_clk2g edge that launches a word to its first symbol's boundary on the echo table's grid, and ``rx_delay`` from the sampling instant of a received word's first symbol to the rx_clk2g edge that captures it (lane_pulses, lane_short_pulses and hybrid at the four corners, working runs on commit 5aa259d). The hybrid bench's echo refers to its driver's input streams, which lie 35 to 43 ps ahead of the driver output. The loop from launch to capture is about 1.37 ns, so the word whose first symbol is sampled just after our word's first symbol reaches the logic in the tx_clk2g period after next.

The old shim of the logic bench decided the second word of each pair before that word's own tx word existed, which such a short loop does not allow. The shim now trades the pair once both words are launched, 50 ps after the edge where clk1g falls, presents the first rx word at once and the second at the next edge. With the old latencies it gives the old decisions bit for bit (trained_tt_long, sweep_short_ss_cold_p04 and sweep_short_ss_hot_p15 at link seeds 2 to 7 gave the same codes before and after).

Spread. Over a word of forwarded-clock phase the cursor falls by one lag a UI and rises by 8 where the capture moves to the next tx_clk2g period, and the receive side's pairing, which a reset can set either way, moves it by 8. The demultiplexer's start moves the word framing as the phase does. Where the FIFO's write meets a clk1g edge its read moves by a cycle, and both outcomes lie in the same range. Over the four corners the loop moved by 27 ps, less than half a UI, and the range stayed 29 to 45.

Fix. LAG_MIN is 12, so the lag search covers lags 13 to 60 and the cursor's range lies 16 lags from the window's start and 15 from its end. The link takes its latencies from the pulse set's loop timing at a forwarded-clock phase, the logic bench's loop cases run every corner's lane and hybrid set at four phases and both pairings, and the hybrid bench trains its weight and trim at four phases and measures the suppression at every set of codes that they give. The full logic bench (``python3 tb/run.py``) then trained every loop case, with the cursor at lags 29 to 45.

Three short-route sweep cases at the slow corners (sweep_short_ss_cold_p04 and p05, sweep_short_ss_hot_p15) now end in 0x76 or 0x67. At the old latency they trained at link seeds 2 to 7 and at latencies a word either way. At the new one, sweep_short_ss_cold_p04 run alone trained at seeds 1, 2, 4 and 5 and ended in 0x76 at seed 3, and at seed 2 a far-end offset of 60 symbols left the weight at 62 and tap 0 at 30, while offsets of 20, 40 and 80 trained at seeds 1 to 3. The far end's PRBS7 meets our PRBS15 at another alignment in the correlators (design failure note "Lag scan outweighed by the far end's data"), and the three cases stay as listed misses.
