Demultiplexer bench without an operating point
==============================================

The first run of the slim demultiplexer's testbench stopped before its transient. Dynamic and true gmin stepping, source stepping and the transient fallback all failed ("timestep too small"), and every net of the block was left at nan (demux_tb at tt). With static inputs, or in the bench with either the data or the reset held constant, gmin and source stepping failed in the same way but the transient fallback found a solution, so the failure hangs on small changes in the starting conditions rather than on a wrong connection.

Cause. Not proven. The block holds many clocked-inverter stacks, whose middle nodes see only off devices at DC, and a bistable keeper in every static latch, which leaves Newton without a good starting point.

Fix. The bench starts with ``uic`` and ramps the block's own supply over the first 100 ps, while rxrst is asserted. Every run since has reached its end. The lane must give the demultiplexer the same kind of start, or list its nodes in its initial conditions.
