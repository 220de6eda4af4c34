Bias kicked at the start of every chain and lane run
=====================================================

With the logic's codes the lane at tt made two errors in the lowest eye, and its lower slicers tripped 15 to 30 mV further out than the chain's slicer table put them. A probe of the lane's first 3 ns (same deck, bias and threshold DAC outputs saved) showed ``nb_thr`` at 0.355 V within the first 20 ps, where the operating point of the same blocks at the same codes gives 0.337 V, relaxing by about 1.7 mV a ns. The threshold DACs carried 22 % more current than at their operating point, so code -52 put 196 mV on the DAC pair instead of 157 mV. ``nb_ctle`` was 1.4 mV high. The chain's own runs showed the same kick.

Cause. The chain and the lane started their transients with ``uic`` from node voltages of an operating point. ngspice gives initial conditions to circuit nodes only, so every transistor's internal drain and source nodes started at 0 V. In the first picoseconds they charged to their operating values through the gate-drain capacitance of the threshold DACs' 200 nm sources, all hung on ``nb_thr``, and the 1 pF filter of each bias diode then held the error with a time constant of about 10 ns, longer than either run.

Fix. The chain's transients now solve their own operating point, with the separate operating point as ``.nodeset``, so they start where the circuit rests. The lane, whose whole operating point does not solve, still starts from initial conditions, now taken from the chain's operating point at the lane's own codes (weight, taps, thresholds and delay code), and the bench holds the bias outputs, the reference diode, the mirror gate and the FIR taps' references at those values through ideal switches for the first 200 ps, then opens them. In the probe ``nb_thr`` stays at 0.3372 V over 3 ns and the DAC pair at code -52 reads 157 mV. The clock table keeps its ``uic`` start, because ``nb_clk`` does not move there (0.3371 V over 3.5 ns).
