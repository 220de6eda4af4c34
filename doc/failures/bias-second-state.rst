Operating points lost between the bias cell's two states
========================================================

With the constant-gm cell in ``bias``, the lane bench at tt and ss_cold and lane_short at tt stopped before the lane ran: the operating point of the FIR timing deck (``fir_timing_0``) failed through gmin and source stepping with "trouble with node iref" (signoff sim lane and lane_short, working runs). hybrid_tb at ss_cold stopped the same way in its echo sweep, ``dc vld 0 1 1 vmd 0 1 1``, with "trouble with node nb_fir".

Cause. The cell has a second state with no current, and its start-up device acts only while the gm diode is off, so a deck's op has two answers near the bias and the solver's stepping can lose its way between them. Under KLU the FIR timing deck went further wrong, with nan at iref from its first iteration. In hybrid_tb a whole step of the load swing made the sweep's next point start too far from the last one.

Fix. Every operating point of the chain and the front-end benches now takes a ``.nodeset`` for the bias nodes from the cell alone at the same corner and supply (``bias_nodeset`` in bench/chain.py), which solves at every locked corner. That alone was not enough: under KLU the FIR timing deck at tt failed from its first iteration (nan at iref) with the nodeset too, and passed or failed as its values moved in the fourth digit. The same deck solves under the sparse solver in 19 s, with or without the nodeset, to the same bias point (copies of the deck, run by hand). The op now runs under the sparse solver first and under KLU only when that stops. hybrid_tb sweeps the load in quarter steps, and its ss_cold run completes.
