Echo codes and delay off their null on the chain pulse sets
===========================================================

The pulse sets that the lane bench characterises from the transistor chain (tt and ss_hot, long route) were each given one bring-up with ``tb/train.py --ctle-long 0`` at seed 1. The trained codes left the 1e-12 model eye closed, while the least-squares reference codes of the same sets open it.

=========  ===================================  ======================================  ======
set        codes                                source                                  eye
=========  ===================================  ======================================  ======
tt long    weight 17, taps 0 7 -1 0, delay 83   bring-up                                -25.4
tt long    weight 24, taps 4 6 -1 0, delay 31   reference                               9.6
ss_hot     weight 31, taps 9 0 -1 0, delay 78   bring-up                                -18.6
ss_hot     weight 33, taps 7 3 -1 0, delay 7    reference                               8.8
=========  ===================================  ======================================  ======

Both sets kept the half select on, and eye heights are in millivolts. Over seeds 1 to 6 the bring-up gave -31 to 3 mV on tt and -22 to -1 mV on ss_hot. A trace of the training state at the end of every measurement window showed each loop against the least-squares value of the same instant.

=====================  ===========================  ===========================
code                   tt at delay 83               ss_hot at delay 78
=====================  ===========================  ===========================
weight                 17 (least squares 22.8)      31 (33.5)
tap 0                  0, held (4.2)                9 (7.8)
tap 1                  7 (4.9)                      0, held (2.7)
tap 2                  -1 (-0.5)                    -1 (-1.1)
tap 3                  0 (-0.3)                     0 (0.2)
=====================  ===========================  ===========================

An offline correlation of the link engine's decisions over 160000 symbols on ss_hot, at codes near the null, followed the pulse set's echo at each lag within its noise, so the engine reads the pulse set as written.

Cause. Four faults added up.

1. The taps' pulses on the chain sets are a full UI wide, so on tt the half-UI select leaves tap 0 on the cursor's lag (1.245 mV a code there and 0.06 mV one symbol later). Tap 0 was held, and the weight alone nulled the cursor at 17. The least-squares split puts tap 0 at 4 and the weight at 23, and this split is worth about 4 mV of eye. The weight also sets the inbound gain (0.6 % a code), and tap 0's later pulse follows the echo's rising edge at the sampling instant, which the weight's pulse cannot.
2. A held tap still claimed the lag of its largest move off the cursor. On ss_hot the held tap 0 blocked tap 1 at half 0, and at half 1 tap 1 lost its lag to tap 0 and was held. The echo at the cursor plus 2 was then left to no loop.
3. The second pass trained the half-0 setting first and started the half-1 setting from its codes, in which the held taps were zero. With steps of 2 twice and 1 six times, tap 0 (0 to 9) and the weight (26 to 31) still moved by a code in every iteration at the end, and the cursor's correlation was still -462.
4. The final delay search ran before the second pass. On these sets the 1e-12 eye is about 3 codes wide and its centre moves with the echo codes. On tt the retrained codes were centred at code 80 while the delay stayed at 83, where even the reference codes give -21.6 mV.

Behind all four, a 128-cycle window measures a lag to about 1.2 mV, while one code of a tap is worth 0.6 to 1.2 mV at its lag and 3 to 8 mV of the eye on these sets.

Fix. A tap takes its lag among those not taken by the weight or a lower free tap, and a held tap claims none. The second pass starts each half setting from the codes that setting reached in the first pass. With the select on, a tap 0 whose largest move is on the cursor's lag shares that lag with the weight in the second pass. The pair starts from the reset weight and tap 0 at zero, and their equal steps split the cursor's echo between them. With the select off, tap 0 follows the weight's own pulse and stays held, so a weight null past code 63 still ends with cause 0x3. The second pass runs 2 twice and 1 ten times, the steps of one code over 512-cycle windows, and ends on the mean of the last eight codes. Its residue is measured over 512 cycles. In the first full bench run with these changes, sweep_long_tt_p09 kept the select on with tap 0 at -29 (residue 1.0 mV), because its second pass now started from the first pass's -26 and reached the null. A half setting whose loop leaves a code within 4 codes of an end now loses the choice to one that does not, and that case keeps the select off with tap 0 held and 1.2 mV of residue. After the half setting is chosen, a local delay search steps by one code over 16 codes either side of the current delay and moves each end of the error-free window inward until 256 cycles pass without a flag. A bring-up now takes 38544 cycles in place of 26136.

=========  ===================================  ======  =================
set        codes at seed 1                      eye     seeds 1 to 8
=========  ===================================  ======  =================
tt long    weight 26, taps 6 5 0 -1, delay 81   5.8     -0.9 to 9.9
ss_hot     weight 34, taps 9 2 -1 0, delay 78   5.5     -5.9 to 6.3
=========  ===================================  ======  =================

The remaining spread comes from the half choice and from one code of delay or tap either way, which the measurement windows cannot resolve at the 1e-12 level. On ss_hot the first attempt at seed 4 fails with code 0x54 in the old and the new logic alike, and the bring-up is counted from the second attempt.
