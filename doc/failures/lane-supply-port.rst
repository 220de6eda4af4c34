Lane supply left floating
=========================

Every block inside the first transistor lane ran without a supply. The bias mirror's PMOS diode sat at 3 mV, the serialiser outputs stayed low, and the equaliser output sat at 0.21 V. The operating point converged all the same, so nothing failed until the waveforms were read.

Cause. The lane's ``vdd`` port stood 148th in its port list. ngspice read the node in that position of the ``xlane`` instance as the parameter ``vdd``, which every corner defines, and connected the blocks to a new node named ``{vdd}``. A test deck shows the change between 80 and 100 ports. Line continuations do not help.

Fix. ``vdd`` and ``vss`` lead the lane's port list, with a comment beside the port list. Blocks keep their supplies last, since none has more than 50 ports.
