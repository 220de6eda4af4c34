Level spacing lost with the passives low at the slow corner
===========================================================

At the crossed corners that pair slow transistors with resistors and capacitors at -15 % (``make crossed-corners``, ctle_tb), the level spacing at weight code 0 fell to 55.1 mV at 0 °C and 38.1 mV at 105 °C, against 72 mV. The same bench gives 87.4 mV at ss_cold and 60.8 mV at ss_hot, where the passives are at +15 %. The gain from the pad to the slicer input at DC fell from 0.819 to 0.516 at 0 °C and from 0.570 to 0.357 at 105 °C. The bench still runs cleanly there and the CTLE keeps its operating point (output common mode 0.517 and 0.511 V).

Cause. Every gain in the path is a transconductance times an ideal load resistor, and the tail currents come from the 10 uA reference through mirrors, so they do not follow the resistors. Going from +15 % to -15 % cuts every load by 26 %. The CTLE's peaking stage lost 13 % (0.706 to 0.613 at 0 °C), its gain stage 21 %, and the hybrid about 8 %. The locked slow corners always carry the passives at +15 %, which props the gain up exactly where the transistors are weakest, so the budget never met this case.

The same crossings also move the peaking from the pad at 8 GHz. At the fast corner with the supply at 0.665 V it is 4.67 dB long and 1.73 dB short (5.20 and 2.12 dB at ff_hot), and with the passives at +15 % the short setting gives 1.56 dB.

No fix is taken here. A bias whose current scales inversely with the same resistors (a replica resistor in ``bias``) would hold each stage's gain near its typical value at every passive spread. The cases are listed in ``signoff/pending`` until the CTLE and the hybrid are redrawn.
