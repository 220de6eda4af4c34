Lag search lost in noise
========================

In the first cut of the logic, the lag search on the synthetic tt long pulse set found no cursor. Its correlators used the first four symbols of each word and counted the parked slicers' hits against our sign, over windows of 64 cycles. With the weight stepped by 8 codes both ways, the move at the true cursor was about 100 counts against a noise of about 55, so the largest move fell on a wrong lag. The echo loop then ran the weight to 60 and a tap to 30, and bring-up failed in step 7.

Cause. A window held 512 symbols, and the hit count of a symbol varies with the far end's level far more than with our echo. An offline run of the same link model over 4600 symbols put the cursor's move at 0.19 counts a symbol.

Fix. The correlators take all 16 symbols of a word and add (2s - 1)(2h - 3), which removes the mean hit count and halves the far end's share of the variance. The lag scan uses 128-cycle windows and the refine 512-cycle windows. Later, in the review4_far_offset_60 case, a move of the wrong sign (560 counts against a largest move of -786) was still taken as the cursor, so only moves of the largest move's sign now count. Both changes were checked with ``python3 tb/run.py``.
