Weight-only trim search off the joint null
==========================================

On the hybrid bench's own silent-end pulse sets the weight-only bring-up trained weight and Vs trim 4 and 1 at tt, 38 and 7 at ss_cold, 30 and 5 at ss_hot and 24 and 5 at ff_hot, where the least-squares codes over the whole echo table are 15 and 3, 22 and 4, 29 and 4, and 12 and 3. At the logic's codes the bench measured 14.8 dB at tt and 17.9 dB at ss_cold against the limit of 20 dB (hybrid bench, working runs).

Cause. The echo at the slicer has two large columns, at the cursor's lag and the next one (5.7 and 6.4 mV at tt, weight 32 and trim 4). The weight moves them by +0.44 and +0.31 mV a code and one trim code by -3.1 and +2.2 mV, so only the two codes together null both. The weight loop kept only the weight's largest move and zeroed the correlation at the cursor's lag alone. At tt that puts the weight at -8.8 at trim 0 and 40.3 at trim 7, against least-squares weights of 8.5 and 24.0, so the trim search compared codes whose weights were each off the null, and the echo edge it kept was no measure of the residue. The weight could not keep its other moves, because with the far end silent the parked slicer's sign correlation is not in proportion to the echo. The residue has no spread of its own, and the median's threshold code (2.8 mV here) is coarse against it.

Fix. The parked middle slicers take a new threshold code every cycle in weight-only mode, which makes the correlations linear in the echo, and the weight and trim now share one loop on all eight lags at three instants (the sampling instant and a quarter and half a UI toward mid-range). The trim is then settled between the loop's code and its neighbour by the trim's own error, summed while the weight dithers about its null at each. Two things were found on the way, by emulating the logic's correlations on the link model in Python. A dither that ramps through its 16 codes correlated with our PRBS15 over a window and moved the trim's error by about half a trim code's worth on the null-6 synthetic set, so the codes come from a PRBS11 of their own. Moves measured over 256 cycles left enough noise on that set's small trim move (0.4 mV a code) to move the trim's null by 0.4 to 0.7 of a code in the emulation, so the weight-only moves are measured over 512 cycles. The bring-up now trains the least-squares trim at every corner and a weight within one code of the least-squares weight, with link seeds 1 to 4 (logic cases weight_only_hybrid_CORNER_sN). At the logic's codes the hybrid bench measures 33.0 dB at tt, 29.7 dB at ss_cold, 28.9 dB at ss_hot and 34.6 dB at ff_hot (signoff sim signoff/lane.toml hybrid --corner c, working runs).

By least squares on the four pulse sets, with only the sampling instant and the quarter-UI instant the null over the eight lags lay within 0.03 of a trim code from the midpoint between two trim codes at tt and ss_hot, because two instants see little of the echo's timing. The third instant brings it to 0.09 and 0.12 of a code from the midpoint, on the side of the least-squares trim, which is as close as the whole table itself (0.14 and 0.10).
