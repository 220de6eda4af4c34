Unused delay loads left floating at ss_cold
===========================================

The binary-weighted delay line was first built with a bare transmission gate and capacitor in each switched load, without the reset device of the earlier unit load. The clk_rx testbench (14 codes, 4 ps cap) ran at tt, but at ss_cold ngspice found no operating point. Gmin stepping and source stepping both failed after singular-matrix warnings at the capacitor of an unused load (``x8.xl14_5.c``), and the transient start then stopped with "timestep too small".

Cause. A load that is switched off joins its capacitor to the line only through two off devices. The BSIM-CMG devices give that node almost no conductance at 0 °C, so nothing defines its voltage and the matrix is singular.

Fix. Each load carries a bleed resistor from its capacitor to vss, 1000k for a unit load and scaled down with the weight of the larger loads so that every unit sees the same bleed. It costs no transistor, where a reset device would have cost one in each of the 63 loads. With it the operating point at ss_cold converges by source stepping.
