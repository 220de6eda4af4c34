CTLE tails out of saturation at the slow corners
================================================

With the inbound at its outer levels and our outbound at ±3, the CTLE's first-stage tails kept -8.6 mV of Vds - Vdsat at ss_hot and 36.6 mV at tt (ctle_tb, worst over the four inbound levels, weight codes 0 and 20). The tail in triode shunts the degeneration, so the short peaking from the pad fell to 0.96 dB at ss_hot.

Cause. The input common mode is the hybrid's CMFB point, 0.655 vdd (0.44 V at ss). The slvt pair at 80 fins needed about 0.3 V of Vgs at 5.6 µA a fin, and the tails at 5 µA a fin needed about 0.1 V of Vdsat.

Fix. The ``nb_ctle`` diode in ``bias`` has 4 fins, so the tails run at 2.5 µA a fin (180 and 240 fins), and the input pair has 160 fins. The constant-gm bias then raises the current by 1.1 times at ss_hot and 1.65 times at ff_hot, so the first-stage loads came down to 410 ohm to keep the input pair and the gain stage in saturation at the hot corners, and the degeneration came down (700 ohm, 60 ohm in the gain stage) to restore the gain. The worst margins are now 39.1 mV (tt), 34.7 mV (ss_hot), 40.0 mV (ss_cold) and 44.9 mV (ff_hot), all on the gain pair except at ff_hot, where the input pair sets it. They stay below the 50 mV aimed at. A gain pair with more fins lowers its tail's margin by as much as it raises its own, and a lower gain-stage load costs the level spacing at ss_hot and ff_hot, which is 75.1 and 74.4 mV against 72.
