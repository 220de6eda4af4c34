Long peaking over-equalises the long route
==========================================

With the CTLE in its long setting, the inbound pulse of the long route at the slicer input had a main cursor of 74 to 78 mV and post-cursors of -14, -7, -4 and -2 mV at 2 to 5 UI, 29 mV of ISI in all, so even with the echo cancelled the lane's eye stayed closed (characterisation chain and lane bench at tt). The same chain with the short setting gave a cursor of 58 mV and 15 mV of ISI.

Cause. The two-stage CTLE's long setting peaks by about 5 dB at 8 GHz from the pad, more than the 3 dB route with its pads needs, and the low-frequency droop that pays for the peaking shows as a negative tail after the cursor.

Fix taken for now. The lane bench runs the short setting on both routes, and the pending list keeps the choice open until the logic trains it and the long setting is redrawn with less peaking.
