Weight-only loop off the least-squares weight
=============================================

The weight-only cases on the synthetic silent-far-end sets (Vs trim null at code 2 and at code 6) missed in their first runs. Both trained weight 36 to 38 where the least-squares weight is 38.8 to 45.1, and the trim ended at the opposite end of its range (7 for the null at 2, 0 and 1 for the null at 6).

Cause. A trace of one bring-up on the null-2 set kept the weight's moves as -1752 at the cursor's lag and +1700 at the next lag, where the pulse set gives the weight no effect at all. With the far end silent the parked middle slicer sees only our own echo, a few clusters that the cursor's echo and the next lag's echo (2.3 mV) spread out, so a change of the cursor's echo moves the correlation at the next lag as much as at its own. The loop on all eight lags then settled at weight 33 against 40.9 at the reference trim, and the trim, which retrains the weight at every code on the same moves, followed that error to the wrong end. Moving the codes by 4 in place of 8 to keep the moves, and dropping moves under a quarter of a code's largest, left the weight at 37.

Fix. With the far end silent the weight keeps only its largest move, so its loop zeroes the correlation at the cursor's lag, which is zero exactly where the echo there is. In the full bench run the null-2 case trained hyb_rp 2 and weight 39 (least squares 38.8 at that trim), and the null-6 case hyb_rp 6 and weight 38 (38.8). A single ``tb/train.py --weight-only`` bring-up of the null-6 set at seed 1 trained hyb_rp 5, one code off, and weight 39 (39.8).

Later. The rule that the weight keeps only its largest move was dropped when the weight-only loop took the Vs trim as a second code, with dithered thresholds in place of it (design failure note "Weight-only trim search off the joint null").
