Half-UI select short of half a UI
=================================

In the first cut of the slim echo FIR, the delayed tap clocks came from the six-stage delay cell and the direct tap clocks from two inverters. The echo FIR bench measured the tap currents with the select on at 13 to 20 ps behind the cursor at ff_hot, 15 to 24 ps at tt and 20 to 29 ps at ss_cold, which is 0.2 to 0.45 UI where half a UI was intended.

Cause. The delay cell was sized against a direct path of one pass gate. The slim FIR buffers its direct tap clocks with two inverters so that the tap currents line up with the driver output, and those two stages come off the difference between the two paths.

Fix. Two more minimum-size stages were added to the delay cell (eight stages, 16 transistors). With the select on, the tap currents then follow the cursor by 25 to 33 ps at tt, 32 to 42 ps at ss_cold and 22 to 29 ps at ff_hot in the same bench.
