CTLE too weak to make up the divider
====================================

With the hybrid's dividers at k = 0.35, the single-stage CTLE gave a DC gain of 0.81 (hybrid_tb at tt), so the pad-to-slicer gain at weight code 32 was 0.48. At the weight's low end (a = 2.45) that leaves about 35 mV of PAM4 level spacing on the long route's 0.32 Vppd cursor, against 72 mV.

Cause. The single stage needs its degeneration for the peaking, and its 210 ohm load was already at the drop that keeps the slicers' common mode near 0.45 V at ss.

Fix. The CTLE became a peaking stage at 0.4 mA a side followed by a lightly degenerated gain stage at 0.6 mA a side, within the same 1.5 mW. Both stages keep resistive loads, so the output common mode follows the supply as before.
