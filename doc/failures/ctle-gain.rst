CTLE too weak to make up the divider
====================================

With the hybrid's dividers at k = 0.35, the single-stage CTLE gave a DC gain of 0.81 in hybrid_tb at tt, so the gain from the pad to the slicer input was 0.48 at weight code 38. At the weight's low end (a = 2.45) that leaves about 35 mV of PAM4 level spacing on the long route's 0.32 Vppd cursor, against 72 mV.

Cause. The single stage needs its degeneration for the peaking, and its 210 ohm load was already at the drop that keeps the slicers' common mode near 0.45 V at ss.

Fix. The CTLE became a peaking stage at 0.45 mA a side followed by a lightly degenerated gain stage at 0.6 mA a side, 1.38 mW at tt. Its DC gain is now 1.60 at tt, 1.86 at ss_cold, 1.51 at ss_hot and 1.28 at ff_hot (ctle_tb), which gives 71.8, 87.4, 60.8 and 51.4 mV of level spacing at weight code 0. The spacing row is still open at ss_hot, and the gain falls further at ff_hot because the resistive loads spread with the corner.
