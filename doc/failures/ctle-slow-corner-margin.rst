CTLE tails out of saturation at the slow corners
================================================

With the inbound at its outer levels and our outbound at ±3, the CTLE's first-stage tails kept -8.6 mV of Vds - Vdsat at ss_hot and 36.6 mV at tt (ctle_tb, worst over the four inbound levels, weight codes 0 and 20). The tail in triode shunts the degeneration, so the short peaking from the pad fell to 0.96 dB at ss_hot.

Cause. The input common mode is the hybrid's CMFB point, 0.655 vdd (0.44 V at ss). The slvt pair at 80 fins needed about 0.3 V of Vgs at 5.6 µA a fin, and the tails at 5 µA a fin needed about 0.1 V of Vdsat.

Fix. The ``nb_ctle`` diode in ``bias`` has 4 fins, so the tails run at 2.5 µA a fin (180 and 240 fins), and the input pair has 160 fins. The constant-gm bias then raises the current by 1.1 times at ss_hot and 1.65 times at ff_hot, so the first-stage loads came down to 410 ohm to keep the input pair and the gain stage in saturation at the hot corners, and the degeneration came down (700 ohm, 60 ohm in the gain stage) to restore the gain. The worst margins are now 39.1 mV (tt), 34.7 mV (ss_hot), 40.0 mV (ss_cold) and 44.9 mV (ff_hot), all on the gain pair except at ff_hot, where the input pair sets it. They stay below the 50 mV aimed at. A gain pair with more fins lowers its tail's margin by as much as it raises its own, and a lower gain-stage load costs the level spacing at ss_hot and ff_hot, which is 75.1 and 74.4 mV against 72.

Gain pair rebalanced
--------------------

At ss_hot the gain pair and its tail share a fixed headroom, 38 and 54 mV with a pair of 160 fins. A pair of fewer fins needs more Vgs, so its source and its tail's drain sit lower. With 140 fins both keep 46 mV at ss_hot, and the gain pair gains 5 mV at tt and ss_cold, where its tail has over 140 mV. The degeneration came down from 60 to 45 ohm to hold the level spacing. Figures from signoff sim ctle_tb at each corner, working runs:

==========================  =====  =======  ======  ======
Figure                      tt     ss_cold  ss_hot  ff_hot
==========================  =====  =======  ======  ======
ctle_vds_margin_mV, before  40.3   39.2     38.0    29.4
ctle_vds_margin_mV, after   45.4   44.1     45.9    29.4
level_spacing_mV, before    92.0   96.2     73.5    69.8
level_spacing_mV, after     91.9   96.0     72.9    69.6
==========================  =====  =======  ======  ======

The peaking rose by 0.04 to 0.05 dB on both settings, which raised the short-setting noise by at most 22 µV (tt, 5355 µV) with the CTLE's share unchanged at 10 %. The power fell by at most 0.011 mW and the slicer common mode rose by at most 2.2 mV (ss_hot).

At ff_hot the input pair still sets the margin. A smaller input pair moves the first stage's headroom the same way, but its tail keeps only 48 mV at ss_hot. In working runs with a gain pair of 140 fins and 40 ohm, with 132 fins the ff_hot margin rose to 38.8 mV while the first-stage tail fell to 36.4 mV at ss_hot, and with 120 fins to 43.7 and 30.6 mV. Both also lowered the ff_hot spacing (69.3 and 68.5 mV) and the long peaking (3.82 dB at ss_hot with 132 fins), so the input pair keeps 160 fins.

The 50 mV aimed at cannot be met by sizing alone. At ss_hot each stage has about 92 to 101 mV of headroom to split between a pair and its tail, and the input pair at ff_hot wants the first stage's share moved the other way. PMOS sources beside the gain-stage loads (ctle-step-linearity) do not help either, since they fall into triode within the 0.19 V load drop.
