Lane runs that do not start or do not finish
============================================

Three faults kept the first whole transistor lane from producing a waveform.

Operating point. With every block in transistors, ngspice's operating point fails (dynamic and true gmin stepping, source stepping and the transient fallback all fail), or it converges on a state in which the bias mirror's PMOS diode sits near 0 V and carries almost nothing. A run of the bias block alone solves at once. Fix taken: lane runs start with ``uic`` from the supply and from the bias nodes of a run of the bias block alone at the same corner, because the bias decoupling (1 pF at 10 uA) would not settle inside a run otherwise. With ``.ic v(vdd)`` included, a bias-only check holds its nodes within 1 mV over 2 ns.

Time step too small. Runs with trapezoidal integration and a 4 ps largest step stop at 2.78 ns with "timestep too small", after singular-matrix warnings at internal nodes of stacked devices in the echo FIR's tap-stream multiplexers. ``rshunt`` and a larger ``gmin`` did not help. Gear integration, or a 2 ps largest step, passed the same point in a 3.2 ns probe, so the lane decks use Gear. The CI run then stopped the probe with a FIR tap code (tap 0 at +16) at 81 ps with the same message, after singular-matrix warnings at a stack node inside a tap-stream multiplexer and at a tap stream, so this fault is still open.

Bias start computed three times at once. The three probe runs start side by side, and each asked for the bias state, so three ngspice runs wrote the same deck and log at the same time and the bench ended with "the bias operating point did not solve" (CI run of the lane at tt). Fix taken: the bias state is computed once before the probe runs start. A run of the lane bench at tt afterwards wrote all three probe decks from one bias run.
