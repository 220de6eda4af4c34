Tap held at zero where it was needed
====================================

In the full bench run with 256-cycle tap windows, sweep_long_tt_p11 trained with a residue of 12.2 mV (tap 1 at -20) and sweep_short_ss_cold_p06 with 15.7 mV, both against 12 mV. A least-squares fit of weight and taps to the same pulse set leaves 0.3 and 0.5 mV with the half select on.

Cause. With the select on, tap 0 acts 0.105 mV a code on the weight's cursor and 0.148 mV a code one symbol later. The earliest lag with half the largest move was the cursor itself, and a tap on the cursor's lag was held at zero. Tap 1 then nulled the next lag with its weaker side and pushed the rest of the echo one symbol on, where tap 2 could not follow within its steps.

Fix. Leaving the cursor's lag out of the earliest-lag rule was tried first. It put tap 0 one lag later but tap 1 on the same lag, where the lower-tap rule held it, and sweep_long_tt_p12 then trained with 18.6 mV in the next full run. A tap now takes the lag of its own largest move, leaving out the cursor's lag, and is held when that move is under half its largest. In a run of 22 cases that covered every tt long phase, the residues were 10.7 mV or less.
