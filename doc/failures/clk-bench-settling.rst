Clock receiver measured before it settled
=========================================

The clk_rx testbench measured the 11th clock edge, about 1.5 ns into the run. At ss_hot the 11th rising edge of codes 126 and 127 never came within the 1.9 ns run, so their delay, the range and the duty error at code 127 failed to measure. A 4 ns run of codes 0 and 127 at ss_hot showed why. At code 127 the high phase of clk was 7.0 ps long at 1.2 ns, 1.0 ps long at 1.6 ns and 0.9 ps short at 2.0 ns, and it settled at 1.9 ps short from 3.2 ns onwards. Code 0 had settled by 1.6 ns.

Cause. The line starts from the operating point, where every node rests at a rail, and the first pulses out of the receiver are distorted while its input self-bias settles. At the slow corners the heavily loaded nodes pass this distortion on from cycle to cycle, and a pulse can be lost on the way, which moves the edge count of that code by one period.

Fix. The testbench runs for 3.7 ns and measures edges 25 and 26 of the source and of every code. The largest mean step over the codes between each measured pair (``step_mean_max_ps``) is printed beside the steps, so a lost pulse shows as a mean step of 4 ps or more instead of passing as a longer delay.
