CTLE compresses the outer levels at the step peak
=================================================

A far-end step from -3 to +3 at weight code 20 peaks 9.4 % (tt), 8.8 % (ss_hot), 14.5 % (ss_cold) and 5.2 % (ff_hot) short of three times the peak of a step from -1 to +1 on the short setting, and 15.8, 13.7, 22.9 and 8.3 % on the long setting (ctle_tb). The hybrid's own share at the CTLE input is 0.5 to 1.3 %, and the first stage's 1.4 to 2.7 % on the short setting. The rest comes from the gain stage. Before the redesign the same measure gave 6.6 to 7.0 % (short) and 12.3 to 16.0 % (long) at tt and ss_hot.

Cause. The gain stage's output swing at the step peak is set by the level spacing and the peaking, and its full-steering swing by the drop across its loads, which the slicer common mode fixes near 0.2 V. At the peak each gain-pair transistor therefore steers about 40 % of its tail current. The slvt pair runs in weak inversion, where the Vgs difference grows as the inverse hyperbolic tangent of that fraction. Degeneration of 120 ohm (60 ohm a side) halves the stage's share but lowers the level spacing at ss_hot and ff_hot to 54 and 52 mV. A pair of 40 fins in strong inversion cut the short-setting figure to 2.4 % at tt but left its tail 20 mV of Vds margin and 38 mV of level spacing. The constant-gm bias lowers the current at ss_cold by 0.75 times, so the steered fraction, and the compression, is largest there.

No fix is taken. The gain stage is degenerated lightly (60 ohm) so that the level spacing holds 72 mV at every locked corner. Meeting 3 % needs more swing per unit of drop, for example PMOS current sources beside the gain stage's load resistors, or the peaking moved behind a stage that sees only the DC levels.

PMOS sources beside the gain-stage loads
----------------------------------------

A PMOS source was placed beside each gain-stage load so that the loads could be larger for the same slicer common mode and the pair more strongly degenerated for the same gain. An 8-fin lvt copy of ``nb_ctle`` fed an 8-fin PMOS diode inside the CTLE, and each output had a PMOS source at the same 2.5 µA a fin. Two sizings were run at tt and ss_hot as working runs of ctle_tb without its noise analyses, with the 160-fin gain pair:

=========================  ==========  =============  ==============  ================
PMOS fins (share of tail)  loads, Rs2  spacing (mV)   short / long %  worst margin
                           (ohm)       tt / ss_hot    at tt           tt / ss_hot (mV)
=========================  ==========  =============  ==============  ================
120 (1/2)                  620, 320    79.7 / 64.8    8.91 / 15.3     35.8 / 39.9
80 (1/3)                   465, 160    91.3 / 73.4    10.3 / 17.2     32.3 / 35.5
=========================  ==========  =============  ==============  ================

The PMOS sources themselves kept -7 and -21 mV of Vds - Vdsat at tt. At this current density the PMOS needs 0.13 V, while the load drop is 0.19 V and the upper output rises up to 85 mV above the common mode at the outer levels with our outbound at ±3. The sources are thus in triode at the DC levels and deeper at the step peak, and their falling current compresses the upper half of the swing by about as much as the smaller steered fraction gains. The sources were not kept.

Gain pair headroom at the step peak
-----------------------------------

A check of the gain pair's Vds - Vdsat through the steps (a working copy of ctle_tb) shows that the pair also runs out of headroom. With 160 fins the rising-side transistor keeps 92 mV on the ±1 step at tt, but at the peak of the ±3 step it falls to -10 mV on the short setting and -45 mV on the long one, and to -14 and -46 mV at ss_cold. The long setting, whose peak is larger, therefore compresses more. A larger pair makes it worse (320 fins with 120 ohm kept 18 mV of DC margin and gave 10.1 % at tt), and 120 fins raised the short-setting minimum to 8 mV and cut the figure to 7.8 % at tt but lowered the spacing at ss_hot to 64.9 mV.

The gain pair now has 140 fins and 45 ohm of degeneration (see ctle-slow-corner-margin), which moves the short-setting minimum at tt to -5 mV and changes the figures only slightly:

====================================  ====  =======  ======  ======
Figure                                tt    ss_cold  ss_hot  ff_hot
====================================  ====  =======  ======  ======
ctle_step_linearity_pct, before       9.75  13.9     8.48    5.51
ctle_step_linearity_pct, after        9.67  13.8     8.16    5.37
ctle_step_linearity_long_pct, before  16.3  22.1     13.2    8.77
ctle_step_linearity_long_pct, after   16.1  22.0     12.7    8.51
====================================  ====  =======  ======  ======

The figures come from signoff sim ctle_tb at each corner, working runs. Both causes come from the 0.51 V slicer common mode, which leaves the gain stage about 0.19 V of load drop for the swing at the step peak. Meeting 3 % needs more load drop than that, for example slicers with a lower input common mode or a higher supply for the gain stage.
