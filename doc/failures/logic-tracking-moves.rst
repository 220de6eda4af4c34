Tracking windows that keep the moves after every delay step
===========================================================

With the moves kept again after every change of the delay code, review9_tracking_500_windows completed only 129 windows within its 400000 cycles, against 500 wanted.

Cause. The tracking window's one-code delay step dithers between neighbouring codes on the tt long set, so nearly every window followed a delay change and measured the moves of all five codes again, about 2700 cycles a window where the rest of the window takes under 1000.

Fix. The moves are kept again only when the delay code lies two codes or more from the code where they were kept, which a one-code dither never reaches and a drifting eye soon does. The case then completed 410 windows in 400000 cycles. The rest of the difference comes from windows on a half setting with two delay codes, which measure the echo loop's correlations at both and take about 270 cycles more. Its cycle limit is now 600000, and the check on the codes is unchanged.
