Replica tail diode without headroom
===================================

To mirror the hybrid's tails like for like, the tail diode was first placed under a replica of a pair device whose gate sat at the pairs' common mode, so that the diode ran at the tails' own Vds. In hybrid_tb at tt the replica device had 32 mV of Vds margin at the quiet operating point, the smallest of the block.

Cause. The replica's Vds is the sum of two gate-source voltages less the gate common mode. Both gate-source voltages fall by about 50 mV at ff_hot while the gate common mode rises with the supply, so the replica would have left saturation there.

Fix. The replica was removed. The tail diode is a plain diode of 7 fins at the same density and length as every tail (1.07 uA per fin), so the weight, which is a ratio of tails at the same Vds, does not depend on the diode. The diode's higher Vds moves only the absolute tail current, which the CMFB absorbs at the load.
