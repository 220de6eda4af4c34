Slicer-input noise from the hybrid
==================================

The ``noise`` analysis of ctle_tb at tt, with the weight at code 0 and the Vs trim at code 4, gave 5.55 mV rms at the slicer input on the short setting (a copy of the deck with ``long`` low) and 7.63 mV rms on the long one over 1 MHz to 16 GHz, against the project goal of 4 mV on the short setting. The hybrid made 85 % of it on the short setting.

Cause. Ranked from each device's integrated spectrum (ngspice's own per-device totals of OSDI devices are wrong), the short setting's noise came from the dividers (37.6 %), the PMOS load sources (19.8 %), the tails (12.8 %) and the degeneration resistors (9.0 %), with the CTLE at 14.4 %. The dividers put 700 ohm (V) and 970 ohm (Vs) behind the pair gates, and each gate passes its resistors' noise at the pair's full gain.

Fix. The dividers were cut to 210 ohm (V) and 290 ohm (Vs) at the gates, k held at 0.35. Rails on both legs would have cost about 0.8 mW more at that impedance, so each gate's low leg returns to a shared node ``vr``. The legs of a differential pair carry opposite signal currents into ``vr``, so the node needs no low impedance, and the noise of its feed ``Rvr`` reaches both gates alike and is rejected as common mode. A 1 pF capacitor holds ``vr`` against common-mode steps at the pads. The dividers now draw 0.5 mW against 0.4 mW before. The Vs pole network (``Rmp``, ``Cmp`` and the trim fingers) was scaled by the same factor as the Vs dividers, to 300 ohm, 31 fF and 40, 80 and 160 fins, which keeps its time constants. The trim code that the hybrid bench trains was not measured again.

The load sources and tails stay in weak inversion. A load source at 0.8 mA has 102 mV of Vdsat with 900 fins and 175 mV with 150 fins (a single device at tt), which would halve its noise but cost 73 mV of a margin that is 45.5 mV at ss_hot. A tail at 494 uA gains 21 mV of Vdsat from 462 to 154 fins for a third less noise, and the tails keep only about 50 mV at ss_cold. Lower degeneration would raise the pairs' compression, which is already above 3 % on Vs.

================================  ============  ============
ctle_tb noise at tt               before        after
================================  ============  ============
short setting (mV rms)            5.55          4.87
long setting (mV rms)             7.63          6.61
pad-to-slicer gain at dc, short   0.711         0.711
pad-to-slicer gain at 8 GHz       0.877         0.991
================================  ============  ============

After the fix the short setting's noise comes from the load sources (26.5 %), the CTLE (18.7 %), the tails (17.8 %), the dividers (17.0 %) and the degeneration (12.6 %). The dividers' lower impedance also moved the gate pole up, so the hybrid's roll-off at 8 GHz fell from 3.2 to 2.1 dB at tt, and part of the noise saved was spent on the higher gain at the top of the band. The 4 mV goal is not met by the hybrid alone within its headroom and power.
