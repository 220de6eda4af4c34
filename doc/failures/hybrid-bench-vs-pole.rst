Echo suppression short of 20 dB at 8 GHz
=========================================

The hybrid bench (``signoff sim signoff/lane.toml hybrid``, schematic, Vs trim 4, weight at the bench's own null) gives the suppression below. Every corner is worst at 8 GHz and with our driver at level 3, and the weight's null falls at code 37 at every corner.

=========  ===============  ==================  ===================
corner     suppression dB   inbound gain 8 GHz  outbound gain 8 GHz
=========  ===============  ==================  ===================
tt         18.7             1.011               0.117
ss_cold    17.5             1.129               0.151
ss_hot     17.4             0.781               0.106
ff_hot     20.2             0.760               0.074
=========  ===============  ==================  ===================

At DC the suppression is 41 dB or more at every corner. The outbound gain rises nearly in proportion to frequency, from 0.007 at DC to 0.117 at 8 GHz at tt, and from 2 GHz up the residue at the null lies within 15 degrees of quadrature to the change that a weight step makes. An ac run of the same deck with our driver held at level 3 reads 19.8 dB at tt, so the miss is not an artefact of the transient fit.

Cause. The Vs path's pole is faster than the pad's pole that it must match (r in parallel with the termination, times the pad capacitance, 2.5 ps at tt). The weight scales the V path by a real factor and nulls the residue at DC, but it can't cancel a residue in quadrature. At trim code 4 the PMOS fingers sit beside the 240 ohm resistor and shorten the pole further.

Attempts made without touching the circuit, at tt:

#. The bench as built, with the weight at the least-squares null of the residue from DC to 8 GHz: 18.7 dB.
#. The weight set for the best worst-case ratio over the band (code 39, from the two null runs), measured at that code: 19.1 dB.
#. As attempt 2, with the inbound gain referred to the pad voltage (the incident wave and its reflection) in place of the incident wave: 19.3 dB.

With the Vs trim at code 0, its slowest pole, which departs from the lane's fixed code 4, the bench gives 21.0 dB at tt, 19.7 dB at ss_cold and 19.7 dB at ss_hot. In a scratch ac deck at tt with the trim at code 0 and the weight at 37, a 300 ohm resistor in place of the 240 ohm one gave 26.3 dB and a 360 ohm one 23.6 dB, so the resistor of the pole match, not the weight or the trim, limits the suppression.

Fix. The resistor of the pole match is raised, with the trim left at code 4, where the lane runs it. Working runs of the hybrid bench gave 21.6 dB at tt and 21.0 dB at ss_hot with 300 ohm, and 23.8 dB at ss_hot with 340 ohm, which is taken. The figures at every corner with 340 ohm are those of the sign-off run in CI (datasheet).
