Outer thresholds missed after the weight moved
==============================================

The lane on behavioural stand-ins closed with 7 errors out of 166 symbols. Every error was an outer level read as the inner one next to it.

Cause. The search set the thresholds from the inbound cursor of a probe run at the nominal weight, but the weight also scales the V pair's share of the inbound wave. At the trained weight (code 25), the inbound cursor was 16 % smaller than in the probe, so the outer thresholds sat too far out.

Fix. The search takes the change of the inbound cursor and of the offset per weight code from the two probe runs and moves both to the trained weight. The stand-in lane then closed with no errors over 166 and 149 symbols.
