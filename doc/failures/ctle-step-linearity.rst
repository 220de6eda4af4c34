CTLE compresses the outer levels at the step peak
=================================================

A far-end step from -3 to +3 at weight code 20 peaks 9.4 % (tt), 8.8 % (ss_hot), 14.5 % (ss_cold) and 5.2 % (ff_hot) short of three times the peak of a step from -1 to +1 on the short setting, and 15.8, 13.7, 22.9 and 8.3 % on the long setting (ctle_tb). The hybrid's own share at the CTLE input is 0.5 to 1.3 %, and the first stage's 1.4 to 2.7 % on the short setting. The rest comes from the gain stage. Before the redesign the same measure gave 6.6 to 7.0 % (short) and 12.3 to 16.0 % (long) at tt and ss_hot.

Cause. The gain stage's output swing at the step peak is set by the level spacing and the peaking, and its full-steering swing by the drop across its loads, which the slicer common mode fixes near 0.2 V. At the peak each gain-pair transistor therefore steers about 40 % of its tail current. The slvt pair runs in weak inversion, where the Vgs difference grows as the inverse hyperbolic tangent of that fraction. Degeneration of 120 ohm (60 ohm a side) halves the stage's share but lowers the level spacing at ss_hot and ff_hot to 54 and 52 mV. A pair of 40 fins in strong inversion cut the short-setting figure to 2.4 % at tt but left its tail 20 mV of Vds margin and 38 mV of level spacing. The constant-gm bias lowers the current at ss_cold by 0.75 times, so the steered fraction, and the compression, is largest there.

No fix is taken. The gain stage is degenerated lightly (60 ohm) so that the level spacing holds 72 mV at every locked corner. Meeting 3 % needs more swing per unit of drop, for example PMOS current sources beside the gain stage's load resistors, or the peaking moved behind a stage that sees only the DC levels.
