Upper slicer errors at tt on the merged front end
=================================================

With the constant-gm bias, the lower-impedance hybrid and the CTLE's 140-fin gain pair, the lane at tt decided 2 of 152 received symbols wrong and the lane at ff_hot 1, where the lane before those changes had none at either corner (signoff run of .ci/run on a clean clone of 2211768; ss_cold and ss_hot gave none, and the short route at tt none). Every error is a level-3 symbol decided as level 2 by the upper slicer on clk, and the same two far-end symbols fail at both corners.

At tt the bench reads those two symbols at 146.5 and 151.7 mV at clk's sampling instants, and the highest level-2 symbol at 109.6 mV. The logic trained the upper clk threshold to code 56, which the chain's threshold step of 2.43 mV a code puts at 136 mV, inside that gap. The slicer nonetheless decided both symbols low, so its trip point or its sampling instant in the lane lies away from what the chain gave the model. The chain measures the step on codes ±20 and ±48, and the outer codes sit in an eye, where a slicer's decisions bound its threshold only to the eye's whole gap. The model's eye is 57.8 mV against the lane's 37.6 mV at tt (``lane:spec:model_agreement``).

slicer_tb at tt gives 3.11 mV a code near zero and 422 mV at code +127 (working run), so code 56 lies at about 174 mV on that bench, above both failing symbols. slicer_tb holds its input at its own common mode while the chain's slicers sit at the CTLE's output, so the two steps need not agree, but a step that grows with the code would put the outer thresholds above the model's.

The trained instants also lie early, 0.08 UI before clk's eye centre and 0.16 UI before clkb's (lane bench, same run), where the upper eye is narrower than at its centre.

No fix is taken yet. A chain run with the outer slicers at codes inside the level-3 cluster, or a threshold search by the logic on the lane's own decisions, would show whether the step or the instant is wrong.
