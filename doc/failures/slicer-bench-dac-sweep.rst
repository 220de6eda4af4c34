DC sweep of the threshold DACs stops under KLU
==============================================

The slicer bench reads each DAC's output at every code from one DC sweep of a seed's six DACs over codes -127 to 127. Under ``.options klu`` the sweep of seed 1 at tt stopped at code 126 with "timestep too small" (trouble at ``thn0``) after dynamic gmin, true gmin and source stepping had failed. With ``rshunt=1e9`` added it stopped at code 22. With the bias block inside the sweep it had stopped at code 42, with the trouble at ``iref``.

Cause. A code step switches several bits at once, and near full scale one bus carries almost no current, so Newton has to move nodes that hang on sub-microampere currents. Under KLU the iterations diverge there. The bias block adds its own hard start at every step.

Fix. The sweep runs without KLU, with ``nb_thr`` held by a source at the bias block's own operating point (the DACs' gates draw no current from it). The same deck then reaches all 255 codes, in about 25 CPU seconds a seed at tt, and agrees with the KLU points within 0.03 mV where both ran.
