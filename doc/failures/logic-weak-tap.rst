Weak tap walked away from its null
==================================

In the full bench run after the half-setting fix, sweep_long_ss_cold_p08 trained with tap 3 at 8 and a residue of 12.1 mV against 12 mV. With tap 3 at 0 the same codes leave 6.3 mV.

Cause. At that sampling phase tap 3 moves the echo by only 0.2 mV a code, so stepping it by 8 codes each way moved its correlation by about three times the noise of a 128-cycle window. Its polarity was read with the wrong sign, and the last echo loop moved it by the full 8 codes that its steps allow, away from its null.

Fix. The tap lag search measures over 256 cycles and holds a tap whose largest move is under 700. In a run of 24 cases it then trained with a residue of 4.2 mV. A bring-up takes 26136 cycles in place of 22044.
