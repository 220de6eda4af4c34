Coarse delay result at code 0 on the short ss_hot set
=====================================================

With each coarse delay code scored by its own and both neighbours' checker flags, every bring-up on the lane bench's short-route ss_hot set failed at once with 0x54.

Cause. Before the echo loops the eye of this set is closed at every code, and each 16-cycle window counted 58 to 250 flags. The first version scored an end code with its own flags twice in place of the missing neighbour. Code 0 had the fewest flags (58) and a quiet neighbour, so it scored 208 against at least 213 elsewhere and won as a run of one code, which places the delay at an end.

Fix. The missing neighbour of an end code now counts as 65535 flags, so an end code wins only when every code does as badly. The same bring-up then chose code 116 and trained at the first attempt (``tb/train.py --ctle-long 0`` at seed 1), and all eight short ss_hot cases trained in the next full bench run.
