Lag scan outweighed by the far end's data
=========================================

Seven short-route sweep cases ended in 0x67 (tt at far phases 1/16 to 3/16, ss_cold at 4/16 to 6/16, ss_hot at 0), while a restart of the same link trained. Step 5 took a cursor 7 to 16 lags early, the loops ran on it, and the local lag search of step 7 found no move of 1000.

Observation. The step-5 lag search was traced in a copy of the logic with display statements, on 64 cases run in the same batches, and so with the same link seeds, as in the full bench. Away from the cursor the scan read nearly the same moves in every case, for example 420 to 456 at lag 18, 370 to 406 at lag 31 and -336 to -370 at lag 40, whatever the corner, phase or seed. With the far end's PRBS7 started from another seed the pattern changed, and it was again shared by every case. At the reset weight a short route's null lies some 15 codes away, and at these phases the cursor's echo is split over two or three lags, so its largest move in the scan was only -200 to -400. The refine over the eight lags that end at the largest move then read 1160 to 1376 at a lag that the far end's data had raised, above the floor of 1000.

=======================  ============  ================  ===============  ===============
case                     scan at the   scan elsewhere,   cursor, step 5   cursor after
                         cursor        largest (lag)                      the fix, step 5
                                                                          and step 7
=======================  ============  ================  ===============  ===============
sweep_short_tt_p01       -384          456 (18)          11               25, 25
sweep_short_tt_p02       -248          442 (18)          11               25, 25
sweep_short_tt_p03       -400          420 (18)          18               25, 25
sweep_short_ss_cold_p04  -238          420 (11)          11               25, 25
sweep_short_ss_cold_p05  -200          450 (18)          11               25, 25
sweep_short_ss_cold_p06  -220          450 (17)          10               24, 26
sweep_short_ss_hot_p00   -392          426 (18)          18               25, 26
=======================  ============  ================  ===============  ===============

Cause. Each move is the difference of two 128-cycle windows that hold different far-end symbols, and over a window the far end's levels correlate with our PRBS15 about as much as 8 codes of weight either way move the parked slicers from the reset weight. In every case of the bench the far end's PRBS7 and our PRBS15 start together at reset, so the far end's share is the same in every case and neighbouring phases fail together, while a restart meets other symbols. The earlier logic was not rerun here.

Fix. The scan of step 5 steps the weight by 16 codes each way in place of 8, which doubles the cursor's move and leaves the far end's share as it was. The refine keeps its steps of 8 codes. The cursor is now the lag of the refine's largest move or the lag before it, because the weight's pulse is one UI wide, so a move further back is taken for the far end's data. The wider scan alone mended six of the seven cases. In sweep_short_ss_cold_p06, and in sweep_short_ss_cold_p09, which had passed, the refine then put the cursor 7 lags before its largest move, and the rule on the lag before removes that.

The full bench run (``python3 tb/run.py``) then trained all seven cases, and 220 of the 230 cases gave the same codes, failure codes and cycle counts as before. The other three (sweep_short_ss_cold_p07 to p09) had found their cursor only at the second attempt, from weight 56, and now find it at the first, with other codes and residues of 2.2 mV or less. A bring-up still takes at most 52536 cycles.
