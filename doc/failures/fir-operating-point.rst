Echo FIR bench without an operating point at ss_cold
====================================================

The echo FIR bench with the slim serialisers, the driver and the FIR stopped before its first time point at ss_cold. Dynamic gmin stepping, true gmin stepping, source stepping and the transient fallback all failed, after singular-matrix warnings at internal nodes of a serialiser (a retimed-bit buffer and a flop keeper), and ngspice named ``ck4_0``. The same deck solved at tt and ff_hot.

Cause. Not isolated. One candidate was found and removed: the FIR's stream nodes are joined to the retimed bits only through switches, and the bench started all four quarter-rate clocks low, a state that never occurs in operation, in which no slot is open and every stream node floats.

Fix. The bench starts ck4_180 and ck4_270 high, as their phases require, so one slot is open at the operating point. That alone did not solve ss_cold. With gmin lowered from 1e-12 to 1e-15 the operating point solves at tt, ss_cold, ss_hot and ff_hot. A lane deck that starts from an operating point should also start its quarter-rate clocks in phase.
