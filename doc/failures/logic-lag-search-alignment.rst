Lag search placed by the far end's data at some phases and alignments
=====================================================================

On the lane bench's long-route tt set, with the lane's measured loop, bring-up trained at every forwarded-clock phase of a word at the bench's own far-end alignment, but not at every alignment. At far-end offset 96 and a forwarded clock 6 UI later it ended in 0x76.

Observation. The logic bench's case align_tt_c6_o96 on the earlier logic: the reset weight 32 moved no lag by 1000, and the first retry, from weight 56, scanned its largest move at lag 41 and refined the cursor to lag 36, where the other phases of the same offset put it 7 lags earlier. The loop then ran on the wrong lags with every tap held at zero, the weight ran to 59 to 63, and no error-free window was left. A working run of the logic bench with 512 more bring-ups (the long-route lane sets of the four corners, the forwarded clock 0 to 7 UI later, far-end offsets 0 to 112 in steps of 16, both receive pairings, not kept as cases) gave 8 failures: at tt 0x76 once and weight 1 twice, at ss_cold 0x76 four times, at ff_hot 0x76 once. The trained weights at tt spread from 4 to 43 in two groups.

Cause. Traces of the lag search (Icarus) showed two things.

* With the taps at zero the long-route sets have the weight's null at the cursor near codes 0 to 16. At the reset weight the echo pins the parked slicers, and the cursor's move was 600 to 770 at tt and ss_cold, under the floor of 1000. The first retry, at 56, lay further from the null, where the cursor moved by 350 to 1600 and the far end's data correlating with ours moved other lags by up to 1064 in one refine window. Nothing tied the refine's lag to the scan's.
* The echo loop starts at the weight whose search found the cursor. The weight and tap 0 trade against each other, and the loop ends where it first meets that direction: from 56 the tt bring-ups ended at weight 16 to 43 with tap 0 at 16 to 23 (the model's 1e-12 eye at weight 36, taps 19, 7, 1, 1, half 0 is -8.1 mV), and from 8 at weight 1 to 9.

Fix. The refine's cursor counts only on the scan's lag or the one before it, with the same sign, and the retries start from weight 16 and then 56. In step 7 a code that never turned while held at its end fails as short of range (cause 0x3), since that loop starts from converged codes. Without that rule weight_null_past_63 ended in 0x97 on the new retries. The same 512 bring-ups, run before that rule, which changes only the cause that a dropped half setting reports, gave 2 failures, ss_cold at 5 UI, offset 32, pairing 1 and ff_hot at 0 UI, offset 64, pairing 1, both 0x76 in every version tried. The tt weights lay at 4 to 27, 99 of 128 at 8 to 15. The 13 alignment cases trained, 11 of them at weight 10 to 16 with tap 0 at 6 to 10, near the model's reference codes (weight 14, taps 10, 2, 0, 0, half 1).

Tried and dropped, each on the same 512 bring-ups:

==========================================================================  ========  =====================================
change                                                                      failures  why dropped
==========================================================================  ========  =====================================
lag agreement, loop always from the reset weight                            5         from 32 the pinned moves sent the loop
                                                                                      up to weight 50 at ss_cold
the same with retries from 8, then 56                                       5         as above
that, with the weight and tap 0 stepped through the inverse of their        29        weight 60 to 62 with tap 0 at 30 at
2 x 2 Gram block                                                                      tt, time-outs at ff_hot
lag agreement, retries from 8, then 56                                      3         weight 3 at tt; weight_null_past_63
                                                                                      ended in 0x97
lag agreement alone                                                         5         weight 1 at tt from the retry at 8
==========================================================================  ========  =====================================

The full logic bench keeps every other case, but four of the lane cases at ss_cold now trail the reference codes' eye by more than 1 mV, and one that trailed it now passes. On that set a one-code step of a tap moves the model's 1e-12 eye by several millivolts: at weight 7, taps 5, 1, 0, 0, half 1 and delay 73 it is 17.1 mV, and with tap 2 at 1 it is 7.8 mV.

The transistor lane with the new codes (working runs of ``signoff sim`` on the commit of the fix) decided 2 received symbols wrong at tt and 1 at ss_cold, against 1 and 0 at the earlier codes, with eyes of 30.9 and 36.8 mV against 35.2 and 41.5 mV, while the model's eye at the tt codes grew from 55.7 to 66.4 mV. The codes at ss_hot and ff_hot and on the short route did not change. The model's distance from the lane stays open (``lane:spec:model_agreement``).
