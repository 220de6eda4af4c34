Clock receiver measured before it settled
=========================================

The clk_rx testbench measured the 11th clock edge, about 1.5 ns into the run. At ss_hot the 11th rising edge of codes 126 and 127 never came within the 1.9 ns run, so the delay at code 127, the range and the duty error at code 127 failed to measure. A 4 ns run of codes 0 and 127 at ss_hot, made before the last stage was skewed, showed why. At code 127 the high phase of clk was 7.0 ps long at 1.2 ns, 1.0 ps long at 1.6 ns and 0.9 ps short at 2.0 ns, and it settled at 1.9 ps short from 3.2 ns onwards. Code 0 had settled by 1.6 ns.

Cause. The line starts from the operating point with every node at a rail. At the slow corners the heavily loaded nodes carry a duty error from one cycle into the next, so the error of the first cycles dies away only over about twenty periods. Codes 126 and 127 at ss_hot also lose clock pulses in this time. The 25th rising edge of code 127, due at about 3.44 ns, had still not come at 3.7 ns, so at least three pulses were lost.

Fix. The testbench runs for 3.7 ns and measures edges 25 and 26 of the source and of every code. The largest mean step over the codes between each measured pair (``step_mean_max_ps``) is printed beside the steps, so a lost pulse shows as a mean step of 4 ps or more instead of passing as a longer delay.

Later runs traced the slow settling to the receiver's self-biased input, whose error the 16-node line multiplied by about 14 at code 127 at ss_hot, and the lost pulses to the same gain. The line was rebuilt on 24 nodes, as described under "Clock pulses lost along the delay line at ss_hot". The testbench keeps its 3.7 ns run and edges 25 and 26. Its source now stops after the 26th pulse, so a pulse lost at any code leaves that code's 26th rising edge unmeasured and fails the testbench.
