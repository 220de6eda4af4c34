Operating point of the clock testbench diverges under KLU
=========================================================

With ``.options klu`` the clk_rx testbench (14 codes, 1 ps cap) found its operating point at tt, ss_cold and ss_hot, but at ff_hot dynamic gmin stepping, true gmin stepping and source stepping all failed. The transient start then stopped with "timestep too small" at ``x0.ip``, with the receiver and line nodes of that instance at thousands of volts in the last iteration.

Cause. The Newton iterations diverge under KLU at this corner. The same deck without KLU reaches the operating point by source stepping, so no node is left without a DC path.

Fix. The testbench runs without KLU. A 3.7 ns run at ff_hot then costs about 400 CPU seconds.
