Tracking windows let a tap walk
===============================

In the full bench run with the skipped cursor lag, review9_tracking_500_windows missed. After 501 windows with no drift, tap 2 had moved from 2 to -1, against the 2 codes allowed.

Cause. Every window moved the weight and every free tap by one code on the sign of its correlation alone. Tap 2 sat at a lag with almost no echo, so its correlation was noise and its code made a random walk with little pull back toward its null.

Fix. A tracking window moves a code only when its correlation exceeds 300 counts, about twice the noise of a 256-cycle window. Bring-up keeps its plain sign-sign steps.
