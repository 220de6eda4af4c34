Weight and tap 0 along one valley on the lane's sets
====================================================

On the lane bench's own pulse sets the least-squares echo loop trains codes whose 1e-12 model eye falls well short of the reference codes' eye at most corners. In the full bench run only 18 of the 64 lane cases came within 1 mV, with long-route ss_cold and ss_hot at 0 of 8 each.

Cause. On these sets a tap's pulse is a full UI wide, so at the half select's off setting tap 0 acts on the cursor's lag with nearly the weight's own shape. Over the pulse set's lags the cosine between the two is -0.998 on the long ff_hot set at delay code 44, and -0.97 to -0.98 with the select on at tt and ff_hot. The kept moves then mark the pair as parallel, and the loop measures a second delay code a quarter UI away, but a trace at step 7 gave a cosine of 0.956 over both delay codes together, so the pair still shares nearly one error. The loop's fixed point along that valley is set by noise and by the parked slicers' small departures from linear, not by the echo. On the long ff_hot set at seed 1 the loop trained weight 24 and taps 8 6 0 -1, an eye of -2.9 mV, where the least-squares codes at the same delay and half setting are weight 8.3 and taps -0.8 4.8 0.2 -0.4, an eye of 4.4 mV. The weight and tap 0 had moved 16 and 9 codes together along the valley.

Not fixed. Two changes were tried and dropped because they did not help on seeds 1 and 2 of every corner: moving each code by 4 in place of 8 to keep its moves, and dropping moves under a quarter of a code's largest. The lane cases stay as listed misses. A second delay code that separates the two pulses better, or a loop that holds one code of a pair that stays parallel over both delay codes, are the next candidates.
