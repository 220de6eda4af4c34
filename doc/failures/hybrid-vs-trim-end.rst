Vs pole trim best at the end of its range
=========================================

With the 340 ohm Vs resistor and trim fingers of 4, 8 and 16 fins, the hybrid bench on a fixed 50 ohm termination gave its best echo suppression at trim code 0 at every corner, so the best setting may lie beyond the range. The figures below are in dB, with the weight at the code nearest the least-squares null of the outbound residue at each trim code. They come from working sweeps of the bench's runs: one outbound PRBS run at weight code 32 for each trim code, the residue's change per weight code from runs at codes 32 and 24, and the inbound gains at trim code 4, which move by less than 0.1 dB between trim codes 0 and 7.

=========  =====  =====  =====  =====  =====  =====  =====  =====
corner     0      1      2      3      4      5      6      7
=========  =====  =====  =====  =====  =====  =====  =====  =====
tt         33.3   29.8   26.9   24.9   23.4   22.3   21.4   20.7
ss_cold    38.3   35.3   32.0   28.5   26.2   24.5   23.2   22.2
ss_hot     38.7   37.6   31.1   27.7   25.5   24.2   22.9   21.9
ff_hot     28.6   26.0   24.5   23.2   22.1   21.3   20.8   20.2
=========  =====  =====  =====  =====  =====  =====  =====  =====

Cause. The 340 ohm resistor alone already made the Vs pole faster than the pad's pole, and every finger shortens it further. The fingers' on-resistance also spreads far more than the resistor. A 4-fin finger between two nodes at half the supply reads 5.2 kohm at tt, 7.7 kohm at ss_cold, 7.2 kohm at ss_hot and 3.7 kohm at ff_hot, while the resistor moves by 15 %. A resistor of 500 ohm with the same fingers put the best code at 4 (tt), 2 (ff_hot) and 7 (ss_cold), and 750 ohm with fingers of 8, 16 and 32 fins put it at 3 (ff_hot), 4 (tt) and 6 (ss_hot).

Fix. The resistor is 1 kohm and the fingers have 12, 24 and 48 fins. The best code is now 3 at tt and ff_hot and 5 at the slow corners. The sweeps below reuse the weight slope and the inbound gains of the 340 ohm runs. The full bench at the least-squares codes on its own pulse set reads 32.9 dB at tt (weight 15, trim 3), 29.7 dB at ss_cold (22, 4), 29.4 dB at ss_hot (29, 4) and 34.6 dB at ff_hot (12, 3), up to 1.4 dB below the sweeps.

=========  =====  =====  =====  =====  =====  =====  =====  =====
corner     0      1      2      3      4      5      6      7
=========  =====  =====  =====  =====  =====  =====  =====  =====
tt         9.8    15.7   22.5   34.0   33.1   26.4   23.1   21.2
ss_cold    7.7    12.2   16.8   22.2   31.1   41.8   28.9   24.7
ss_hot     7.7    11.9   16.4   21.8   30.0   40.9   27.7   23.9
ff_hot     11.9   20.0   31.3   34.6   26.2   23.1   21.1   20.0
=========  =====  =====  =====  =====  =====  =====  =====  =====

At ff_hot and trim code 0 the null lies below weight code 0, so that entry is taken at code 0. The best code differs between corners, and the reset code 4 gives 26.2 dB (ff_hot) to 33.1 dB (tt). The fingers now also set much of the Vs path's gain at DC, and the weight's null moves with the trim code: from 4.5 to 20.0 at tt, from -2.1 to 18.6 at ff_hot and from 9.5 to 24.0 at ss_cold over codes 0 to 7, against less than one code with the 340 ohm resistor. The logic's trim search must let the weight settle at each trim code before it compares them.
