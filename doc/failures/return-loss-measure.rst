Return loss read above its own worst point
==========================================

The first termination run printed a worst-case return loss of 14.8 dB at tt, although the same sweep read 14.3 dB at 8 GHz.

Cause. ngspice's ``meas ac ... min`` did not take the sweep's last point (8 GHz), where this return loss is lowest. Why it left the point out was not looked into.

Fix. The bench takes ``vecmin`` of the whole return-loss vector, whose last point is 8 GHz, and prints the 8 GHz and DC values beside it.
