Upper slicer errors at tt on the merged front end
=================================================

With the constant-gm bias, the lower-impedance hybrid and the CTLE's 140-fin gain pair, the lane at tt decided 2 of 152 received symbols wrong and the lane at ff_hot 1, where the lane before those changes had none at either corner (signoff run of .ci/run on a clean clone of 2211768; ss_cold and ss_hot gave none, and the short route at tt none). Every error is a level-3 symbol decided as level 2 by the upper slicer on clk, and the same two far-end symbols fail at both corners.

At tt the bench reads those two symbols at 146.5 and 151.7 mV at clk's sampling instants, and the highest level-2 symbol at 109.6 mV. The logic trained the upper clk threshold to code 56, which the chain's threshold step of 2.43 mV a code puts at 136 mV, inside that gap. The slicer nonetheless decided both symbols low, so its trip point or its sampling instant in the lane lies away from what the chain gave the model. The chain measures the step on codes ±20 and ±48, and the outer codes sit in an eye, where a slicer's decisions bound its threshold only to the eye's whole gap. The model's eye is 57.8 mV against the lane's 37.6 mV at tt (``lane:spec:model_agreement``).

slicer_tb at tt gives 3.11 mV a code near zero and 422 mV at code +127 (working run), so code 56 lies at about 174 mV on that bench, above both failing symbols. slicer_tb holds its input at its own common mode while the chain's slicers sit at the CTLE's output, so the two steps need not agree, but a step that grows with the code would put the outer thresholds above the model's.

The trained instants also lie early, 0.08 UI before clk's eye centre and 0.16 UI before clkb's (lane bench, same run), where the upper eye is narrower than at its centre.

The chain's own threshold measurements at tt (``slicer_thresholds`` on the two chain runs of the same lane bench) show that the step bends. Each slicer is measured at two codes:

=======  ===========  ==================  ==============
slicer   codes        thresholds (mV)     step (mV/code)
=======  ===========  ==================  ==============
0        -48, -20     -130.0, -69.2       2.17
1        -20, 20      -38.0, 49.2         2.18
2        20, 48       45.9, 138.8         3.32
3        -48, -20     -133.8, -60.2       2.63
4        20, -20      44.7, -45.9         2.27
5        48, 20       137.4, 57.7         2.85
=======  ===========  ==================  ==============

The pulse set carries one step for all six slicers and an offset for each, fitted with every threshold weighted by the narrowness of its gap, so the step of 2.43 mV a code comes mostly from codes ±20. Slicer 2's own line puts code 56 at about 165 mV, above the two failing symbols, while the model puts it at 136 mV. The logic then trains the upper threshold about 10 codes too high.

No fix is taken yet. A threshold table with each slicer's own step (or a step that grows with the code, as slicer_tb's 422 mV at code 127 shows), carried by the pulse set, the model and the logic's training, should move the trained code to the eye's centre.
