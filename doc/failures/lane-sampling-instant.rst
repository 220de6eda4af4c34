Lane sampled off the eye centre and with shrunken thresholds
=============================================================

With the echo cancelled, the slicer-input eye of the lane at tt was open by 43.6 to 47.2 mV, yet the lane bench still counted 13 to 16 received errors in 152 symbols (working runs of the lane bench at tt). All our symbols decoded at the far end were right.

Cause. Two characterisation figures did not hold in the lane. First, the clock edges in the lane came 8 ps earlier than the clock table put them, because the table's receivers drove a 12 fF load, about twice the gate load of three slicers and the demultiplexer, and were read before their delay line had settled (it takes about 3 ns at the slow corners). Second, the chain clocked its slicers from bench sources, and the outer thresholds that it measured held only 70 to 85 % of their value when the clock receiver clocked the same slicers in the lane, so the outer levels were decided against thresholds 20 to 30 mV too close to the middle.

Fix. The clock table's receivers now drive the gates that a clock phase drives in the lane and are read after 3 ns, and the chain clocks its slicers from its own clock receiver behind the forwarded clock's pads and route. The chain's edges at delay code 64 anchor the clock table, which then gives only how the edge moves with the code. The slicers' thresholds and apertures are measured under that clock. That left one error in 152 (working run at tt), because the outer thresholds still sat 10 to 20 mV outside the middle of their eyes: each slicer had been measured at codes whose thresholds fell between the level clusters, where few samples bound a threshold, and the fit gave a decision set that no threshold explains the most weight. The chain now measures each slicer once inside the inner levels' spread and once inside the outer levels', weights every threshold by the width of its gap whatever its sign, and takes its second weight code below the reference, where the trained weights fall. The lane at tt then decided every symbol right both ways.
