A tap runs to its end at one half setting
=========================================

In the full bench run, sweep_long_ss_cold at phases 11, 12 and 13 and sweep_long_ff_hot at phase 6 ended in failure code 0x45, a tap at its end in step 5. The same links trained at the other half setting.

Cause. At these phases the half-UI select splits a tap's pulse over two lags. The tap is trained on one of them while the weight or another tap controls the other, and the two sign-sign loops pull the shared echo in opposite directions until the tap reaches its end.

Fix. A half setting whose loop leaves the weight or a tap at its end is dropped, its starting codes come back, and the other setting is kept. Bring-up fails only when both settings are dropped or the forced one is.
