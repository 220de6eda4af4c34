Linear pulse set at the slow corners
====================================

The pulse set was built from one linear least-squares fit per sampling phase of the two chain runs. Every stream had one response, and the four levels sat at -3, -1, 1 and 3 times one cursor. The lane bench at ss_hot measured a transistor eye of 17.0 mV against 44.8 mV from the model on the same symbols and codes, and 22.7 mV against 55.8 mV at ss_cold.

Cause. The fit left 12 % to 15 % of the cursor as rms residue at its worst phase on the long route at all four corners. Most of it is a compression of the slicer input that no linear response can carry. A fit of the chain samples to a linear part followed by a square and a cube of the whole slicer input leaves 1.6 to 2.6 mV rms near the middle of the UI instead of 4.5 to 13 mV. The cube's coefficient there is -1.3 /V² at ss_cold, -1.5 /V² at tt, -1.8 /V² at ss_hot and -2.7 /V² at ff_hot. The same fit on the lane's own samples gives -1.4 /V² at ss_cold and -1.8 to -2.0 /V² at ss_hot, so the compression is that of the lane and not of the chain's test streams. The far symbol's own square and cube terms, their products with the previous symbol and the cursor times our own symbol's square term are each below 0.5 mV and remove little of the residue on their own.

Fix. The chain's fit now carries the far symbol's orthogonal PAM4 terms (q2 = a² - 5, q3 = a³ - 8.2a), their products with the previous far symbol, the far symbol times our own q2 at the echo's largest index, and the square and cube of the slicer input, each per phase. The pulse set carries them with the offset that moves with the weight. The statistical eye, the lane bench's model eye and the symbol-rate engine read them. A pulse set whose fit leaves more than 10 % of the cursor's peak at its worst phase is refused.

Results. The residues below come from the long-route chain runs at each corner. The cursor is the peak over the phases of the fit with the new terms, and each residue is that of the worst phase as a fraction of this cursor.

========  ===========  ==================  =========================
corner    cursor (mV)  linear residue (%)  residue with new terms (%)
========  ===========  ==================  =========================
tt        66.4         13.6                6.2
ss_cold   84.3         15.3                6.0
ss_hot    58.4         12.1                7.3
ff_hot    41.8         13.3                7.7
========  ===========  ==================  =========================

The model eyes below were computed again from one lane run at each slow corner, on the run's own symbols, codes and measured tap delays, with the eye taken at each clock's own edges as the lane bench now takes it. No new simulation was needed for them. The last column adds to the model the part of its difference from the lane that is linear in our own symbols.

========  ===================================  ==============  =========  ==========================
corner    pulse set                            model eye (mV)  error (%)  with the lane's echo (mV)
========  ===================================  ==============  =========  ==========================
ss_cold   linear (lane eye 34.0 mV)            58.5            72         27.8
ss_cold   level terms alone                    59.6            75
ss_cold   level terms and compression          69.0            103        32.9
ss_hot    linear (lane eye 13.8 mV)            44.7            224        15.8
ss_hot    level terms alone                    45.8            232
ss_hot    level terms and compression          50.1            263        21.1
========  ===================================  ==============  =========  ==========================

Open. The new terms do not close the gap, and with the compression the model eye grows. Two differences between the chain and the lane remain, and neither is a level term. After the FIR taps the lane leaves 3.6 to 5.5 mV of echo at the echo's cursor and at the lag after it, where the model leaves at most 1.2 mV, and this accounts for most of the gap at both corners. The lane's small-signal cursor, fitted with its own compression, is 7 % to 8 % smaller than the chain's at the lane's codes (77.5 against 83.1 mV at ss_cold, 53.4 against 57.5 mV at ss_hot). The linear fit hid part of that difference, because the chain's larger swings compress its cursor more than the lane's do. The cause of the gain difference was not traced.

A later look at the lane's own waveform finds a third difference, which no symbol term carries. The slicer input of a working lane run at tt (codes of the logic, 147 far symbols after settling) was sampled at 16 phases of the far UI and fitted at each phase to the far and our symbols with 14 taps each. The fit leaves 6 to 26 mV rms, against 10 to 13 mV for the same fit of that run's first chain run, and the lane's excess sits 0.4 to 0.8 UI after the slicers' clock edges. The trained sampling instant lies where the lane's fit leaves 6 to 7 mV. An older lane run at ss_cold leaves 10 to 26 mV, 17 to 18 mV at its sampling instants, where a term in the slope of the waveform removes most of it. The far symbol's level terms and their products with the previous symbol, our serialiser's two bits as separate streams, our transitions at each quarter-rate phase and a drift in time each remove less than 2 mV. The edges of the lane's sampling clocks move by 0.06 to 0.13 ps rms about a straight line, so clock jitter does not explain it. Where in the lane the excess arises was not traced.
