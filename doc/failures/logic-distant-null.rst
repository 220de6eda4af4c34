No lag moves when the weight's null is far away
===============================================

A pulse set whose weight null lies 30 codes above the synthetic one (past code 63) ended in failure code 0x65 instead of the weight's failure code. An offline run of the link model at delay code 88 put the cursor's move at -228 counts against -1616 for the unshifted set.

Cause. At the reset weight, 12.5 mV of echo for each unit of our amplitude pins every parked slicer high or low, so 8 codes of weight either way change almost no decision.

Fix. When no lag moves by the floor, the lag search starts again from weight 56 and then from weight 8, where the echo is small enough for the parked slicers to follow it. The shifted set now ends with the weight at its end, in step 5 or step 7.
