Hybrid pairs out of headroom and compressing
============================================

The first hybrid had 24.9 mV of Vds margin at tt, 14.0 mV at ss_cold, -1.6 mV at ss_hot and -4.7 mV at ff_hot against 50 mV, and its pairs compressed by 6.1 to 6.7 % (hybrid_tb of the first lane, all four corners). Its inbound gain fell from 0.925 to 0.909 as our outbound went from +1 to +3, about 2.4 mV at the slicer tied to our own symbols.

Cause. The dividers passed half of the pad and Vs swings to the pair gates (k = 0.5), so both waves at full swing moved each gate by about 0.1 V per side. The degeneration dropped only 0.14 V, so the peak signal current reached about 80 % of the tail current, and the sources followed the gates far enough to take the margin of the pair and of the tail at once.

Fix. The dividers were cut to k = 0.35 with the gate common mode near 0.46 V, and every unit of both pairs now drops 0.18 V across its degeneration at 3.2 uA a unit, which halves the signal current against the tail. The load PMOS grew from 500 to 900 fins to lower its Vdsat. The weight was rescaled to 154 base units, 63 code units and 134 Vs units. In the new hybrid_tb the pairs compress by 1.8 to 2.0 % and the residue tied to our own symbols is about 1.3 mV at the CTLE output, but the tails keep only 34 mV and the load 38 mV of Vds margin at ss_hot, so the 50 mV row is still open there. The hybrid's inbound gain fell from about 0.93 to 0.57, and the CTLE gained a second stage to make it up.

After the Vs trim was re-centred, hybrid_tb still kept only 26.6 mV (ss_cold) and 33.8 mV (ss_hot) of Vds margin on the tails, while the pairs kept 109 and 73 mV there.

Cause. The dividers held the gate common mode at 0.44 V at the slow corners. At the trough of both waves the sources followed the gates down into the tails' Vdsat, while the pairs still had headroom to spare.

Fix. The gate common mode was raised by about 25 mV with k held at 0.35, to 0.49 V at tt and 0.46 V at the slow corners. The dividers' low legs now meet at a shared node ``vr`` fed from the supply through ``Rvr`` (see the note on the hybrid's noise), and ``Rvr`` sets the common mode. The same rise at every corner took the pairs at ff_hot from 63.2 to 38.1 mV, because the pairs' gate-source voltage is lowest there. The CMFB reference therefore gained ``Nrf``, a 3-fin NMOS from the supply in weak inversion, with the divider retuned to 19.25 and 30.75 kohm. It lifts the output common mode by 18 mV at ff_hot and by less than 1 mV at ss_hot, and lowers it by 14 mV at ss_cold and 4 mV at tt. The CMFB pair was widened from 4 to 8 fins, so its tail keeps its margin at ss_cold with the lower reference. hybrid_tb with both waves at full swing gives the following margins.

=========  ===========  ===========  ===========  ===========
corner     pair (mV)    tail (mV)    load (mV)    CMFB (mV)
=========  ===========  ===========  ===========  ===========
tt         67.2         87.0         96.5         107.9
ss_cold    71.4         50.5         94.2         59.8
ss_hot     51.2         57.0         45.5         59.7
ff_hot     55.5         124.8        70.8         67.5
=========  ===========  ===========  ===========  ===========

A copy of the deck with the reference at 11 uA, the current that the constant-gm bias is expected to give at ss_hot, keeps 53.6 mV on the pairs and 52.0 mV on the tails there. The pairs and tails share the headroom evenly at the slow corners, so neither can gain more than a few millivolts from the common mode alone. The load sources keep 45.5 mV at ss_hot (44.6 mV before, 43.5 mV at 11 uA), so the 50 mV row stays open for them.
