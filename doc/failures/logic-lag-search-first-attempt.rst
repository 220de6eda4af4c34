Lag search without a move on some short-route sweeps
====================================================

Seven short-route sweep cases end in 0x67 (tt at far phases 1/16 to 3/16, ss_cold at 4/16 to 6/16, ss_hot at 0), in every full bench run of this version. The bench's last recorded run before this version passed every sweep case.

Observation. A trace of one bring-up on the synthetic tt short set at far phase 1/16 and seed 1 showed the lag scan of step 5 at delay code 82 with no move above its noise, 456 counts at most over the 48 lags, so the cursor went to lag 11 and the loops ran on a wrong lag. Step 7 then found no move of 1000 and failed. After a restart the same link and the same delay code gave a move of 2024 at lag 25 and trained. The thresholds and the delay code were the same in both attempts.

Not fixed, and the cause was not found. The step before the lag search is the threshold search, whose rounding changed in this version, and the bench's way of driving the link changed at the same time. The cases stay as listed misses.

Later. The cause was found and mended (design failure note "Lag scan outweighed by the far end's data"), and the seven cases pass.
