Stand-ins replaced blocks that were meant to be transistors
===========================================================

While blocks were swapped in one at a time, a lane run with transistor serialisers showed no data at the driver.

Cause. The lane bench included the whole stand-in file, and ngspice keeps the first definition of a subcircuit, so every block that had a stand-in was simulated as one, whatever the bench was asked for.

Fix. The bench includes only the stand-ins it is asked for (``--standin``), each cut from the file by its ``.subckt`` and ``.ends`` lines.
