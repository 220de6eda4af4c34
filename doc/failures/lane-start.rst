Lane runs that do not start or do not finish
============================================

Four faults kept transistor runs of the lane and its characterisation from producing a waveform.

Operating point. With every block in transistors, ngspice finds no operating point for the whole lane: dynamic and true gmin stepping, source stepping and the transient fallback all fail, also with every analog node given a ``.nodeset`` from the characterisation chain's own operating point (first slim lane, tt). The chain alone (driver, hybrid, taps, equaliser, six slicers with their DACs, bias) solves at once, and a deck of clock receivers solves by source stepping. Fix taken: the chain's transient starts from its own operating point. The lane starts with ``uic`` from initial conditions taken from the blocks' operating points (the bias, hybrid, equaliser, threshold DACs and the FIR taps' local references from the chain, the clock receiver from the clock table's first receiver), with the supply up from the first step and a 1 ps step cap through the first 200 ps. An all-zero ``uic`` start is never used.

Initial conditions under KLU. A deck with ``.ic`` on every node of the clock receivers stopped with "out of memory" before its first step. The log showed the cause: KLU can't give an initial condition to a node that has no matrix entry of its own, such as a node held by a voltage source. Fix taken: initial conditions are set only on nodes inside blocks and lines, and ``.ic`` is written a few nodes a line.

Time step too small. Several decks stop with "timestep too small" and a collapse of the step to 5e-24 s under a 4 ps cap. The characterisation chain stopped at 0.21 ns under the trapezoidal rule with 15 ps clock edges through 50 ohm into the slicers, and at 2.7 ns under Gear's method. The transmit-timing deck (ser2, both ser4 and the driver) stopped at 1.85 ns and 2.28 ns under both methods, with the first slim serialisers. Each of these passed with Gear's method and a 2 ps cap, and the chain also passed under the trapezoidal rule with its bench clocks behind 200 ohm, which gives edges near those of the clock receiver. Fix taken: every transistor run of the lane bench uses Gear's method with a 2 ps cap after the first 200 ps. A run that still stops this way is repeated once under the trapezoidal rule, and a second stop fails the bench. The 2 ps cap costs more CPU than the 4 ps of the plan, and the lane's CPU figure in the datasheet is taken with it.

Bias start computed three times at once. The first bench's three probe runs started side by side and each asked for the bias state, so three ngspice runs wrote the same deck and log at once. The probe runs are gone. The characterisation runs that now run side by side each write decks of their own names.
