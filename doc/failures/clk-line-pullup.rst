Wider pull-up in the delay line
===============================

The clock's high phase falls short of half a period at every corner, most at code 127 at ss_cold. Six PMOS fins in place of five were tried in every line stage (``clk_inv4``). In a two-code version of the clk_rx testbench (codes 0 and 127, 1 ps cap) the high phase of clk at code 127 went from 1.7 ps short to 5.0 ps short at ss_cold, and from 0.6 to 2.0 ps short at code 0. At ff_hot it was 1.9 and 2.3 ps short at the two codes.

Cause. With the stronger pull-up every loaded node rises faster than it falls, so each node adds a duty error of the opposite sign to the one before. In a line of heavily loaded nodes these errors do not cancel in pairs. The slow edges carry each node's error into the timing of the next, and the difference grew from 0.7 ps at the first loaded node to 4.5 ps at the last.

Fix. The line stages keep five fins, and only the unloaded last stage (``xs16``) is skewed, where no loaded node follows. Its cell (``clk_skew``) has 8 PMOS and 7 NMOS fins. A first try with 5 and 6 fins overshot, leaving the high phase of clk 4.4 ps long at code 0 and 5.5 ps long at code 127 at ss_cold. With 8 and 7 fins the same two-code testbench, run for 4 ns without KLU, gave +0.2 and -0.7 ps at ss_cold and +0.2 and +0.1 ps at ff_hot.
