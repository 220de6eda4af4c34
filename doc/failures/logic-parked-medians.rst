Parked slicers off their medians after the delay moved
======================================================

With the threshold search run only at the reset delay code, the lag search on the synthetic tt long pulse set saw almost no move of the conditioned occupancy. The parked thresholds were those found at delay code 64, while the coarse search had moved the sampling point to code 88.

Cause. A parked slicer measures our echo only while it sits on a level median. At another sampling phase the levels move by the inbound wave's slope, so the slicers sat between levels, where a few millivolts of echo change no decision.

Fix. The threshold search runs again after the coarse delay search and again after the final delay search, each time before an echo pass. This costs about 700 cycles a search.
