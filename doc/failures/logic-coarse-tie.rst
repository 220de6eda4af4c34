Coarse delay at the edge of the eye
===================================

The ctle_long_write_retrains case failed with failure code 0x65 after the write. The echo codes were already trained, so many coarse delay codes had no checker flag, and the rule that broke ties toward code 64 took code 72 at the lower edge of the eye (72 to 103 on that link). At that phase the weight's pulse barely reached the slicers and the lag search found no move.

Cause. The tie rule looked only at the distance from mid-range, and a link with little echo has a wide plateau of codes at the fewest flags.

Fix. The coarse search now finds the runs of consecutive codes at the fewest flags and takes the centre of the run nearest code 64, as the final search does for error-free windows. The case then retrained in 21940 cycles.
