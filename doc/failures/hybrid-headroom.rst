Hybrid pairs out of headroom and compressing
============================================

The first hybrid had 24.9 mV of Vds margin at tt, 14.0 mV at ss_cold, -1.6 mV at ss_hot and -4.7 mV at ff_hot against 50 mV, and its pairs compressed by 6.1 to 6.7 % (hybrid_tb of the first lane, all four corners). Its inbound gain fell from 0.925 to 0.909 as our outbound went from +1 to +3, about 2.4 mV at the slicer tied to our own symbols.

Cause. The dividers passed half of the pad and Vs swings to the pair gates (k = 0.5), so both waves at full swing moved each gate by about 0.1 V per side. The degeneration dropped only 0.14 V, so the peak signal current reached about 80 % of the tail current, and the sources followed the gates far enough to take the margin of the pair and of the tail at once.

Fix. The dividers were cut to k = 0.35 with the gate common mode near 0.46 V, and every unit of both pairs now drops 0.18 V across its degeneration at 3.2 uA a unit, which halves the signal current against the tail. The load PMOS grew from 500 to 900 fins to lower its Vdsat. The weight was rescaled to 154 base units, 63 code units and 134 Vs units. In the new hybrid_tb the pairs compress by 1.8 to 2.0 % and the residue tied to our own symbols is about 1.3 mV at the CTLE output, but the tails keep only 34 mV and the load 38 mV of Vds margin at ss_hot, so the 50 mV row is still open there. The hybrid's inbound gain fell from about 0.93 to 0.57, and the CTLE gained a second stage to make it up.
