Slicer decisions flipped by the integration step
================================================

The first slicer bench runs at tt used the chain's 2 ps step cap. Seed 1's slicer 0 at code 0, held at a static input between -0.3 and 3 mV, decided low in every cycle except the third, which was high at each of those inputs. Its binary search therefore read a trip point of -0.06 mV, and about one slicer in twenty read one within 0.07 mV of where its search started.

Cause. The slicer's pairs discharge the drain nodes within about 15 ps of the clock edge and hand the latch only a small imbalance, so a decision near the trip point rests on a few time steps of that phase. With 2 ps steps the integration error is worth millivolts at the input. The same six trip points of seed 1 at code 0, searched under caps of 2, 1, 0.5, 0.25 and 0.125 ps, read -0.06, 6.69, 8.06, 8.31 and 8.31 mV for slicer 0, and the other five moved by up to 2.6 mV between 2 ps and 0.125 ps. The flipped third decision disappears at 0.25 ps with the default tolerances, and does not disappear at 2 ps with reltol tightened to 1e-4.

Fix. The bench's transients run under a 0.5 ps cap, which kept every trip point of that check within 0.9 mV of the 0.125 ps result at about 1.1 times the CPU of a 1 ps cap. Breakpoints every 0.25 ps around each clock edge gave the 0.25 ps result too but cost twice as much as a uniform 0.25 ps cap. Each search also starts with two warm-up cycles whose decisions are left out, because the first decision after the operating point has no kickback history on the DAC outputs.
