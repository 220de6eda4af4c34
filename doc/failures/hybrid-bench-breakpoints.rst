Hybrid bench slowed by staggered source corners
===============================================

The first deck of the hybrid bench took the stimulus timing of the characterisation chain: our streams started at 212 ps with 12 ps edges, the termination's source at 200 ps with 0.3 UI edges, and the slicer clocks at 30 ps with 15 ps edges. One run of 1.5 ns at tt took 1975 time points and 6352 Newton iterations (ngspice ``rusage``), about 30 CPU seconds for each simulated ns, so the seven runs of a corner would have cost about 8 CPU minutes.

Cause. ngspice stops on every corner of a PWL source and restarts with a step of a tenth of the gap to the next corner. The three timings put six corners in each UI, two of them 1.25 ps apart, so the step fell well under the 2 ps cap and stayed there. The transistor count (about 800, half of them in the idle FIR taps and threshold DACs) was not the cause.

Fix. Every source of the bench, the slicer clocks included, steps at 100 ps + n UI with a 12 ps edge, so a UI holds two corners 12 ps and 50.5 ps apart. The same 1.5 ns run took 880 time points and 2968 iterations. The 1 ps start-up cap of the chain is left out, because the bench starts from its operating point and not from initial conditions. A 4 ps cap was tried and stopped with "timestep too small" at the first edge, so the cap stays at 2 ps. A test on the deck checks that every corner of its sources falls on an edge's start or end.
