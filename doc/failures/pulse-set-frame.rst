Pulse set read the wrong symbol and the wrong sampling phase
============================================================

The first time the logic trained on a pulse set measured by the chain (lane bench at tt), it chose delay code 42 where the least-squares solve had chosen 79, and the statistical eye of that pulse set was closed by more than 450 mV at every set of codes, including the least-squares codes with which the transistor lane had run without errors.

Cause. Two framing errors in the chain's pulse set. The clock table and the chain's edges are already measured from the far end's first symbol boundary, and the pulse set took that instant off a second time, which moved every delay code's sampling instant 200 ps early, or 12.5 ps modulo a UI. Besides, the inbound pulse through the long route peaks one UI later than the identification's grid expects, so the cursor lay at index 3 while the pulse set said 2. The link engine reads symbols by lag and was only retimed, but the statistical eye takes the symbol at `pre` as the one decided, so it weighed the ISI of the wrong symbol against the eye.

Fix. The pulse set takes its instants from the anchored clock table as they are, sets `pre` to the cursor's index at the inbound peak, and moves every instant back by as many UI as `pre` moved, so that each sample reads the same symbols as before. A test on a front end whose cursor falls one symbol late checks both.
