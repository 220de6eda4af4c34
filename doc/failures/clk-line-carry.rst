Carry step of the 24-node delay line
====================================

The first 24-node line put bit 6 as four units on every third node and two on the others, bit 5 as two units on those others, and bits 0 to 4 on single nodes. The clk_rx testbench at ss_hot gave a step of 5.11 ps from code 95 to 96 and 0.85 ps from 63 to 64, and a run of codes 63, 64, 95 and 96 at ss_cold gave 4.41 ps and 1.00 ps, against 2.5 ps.

Cause. The delay of a code depends on how its load is shared among the nodes, not only on its sum. Code 95 loaded the triples of nodes six, three and three units, and code 96 four, four and four. The even share was 3.4 ps slower than one unit more would explain, on both clock edges, so the step was no duty effect. A carry moves the low bits' units to the nodes of the bit that turns on, and wherever those two sets of nodes are loaded in different proportions the step jumps.

Fix. The bits are nested by triple (nodes a, b and y): bit 6 puts three units on a and b and two on y, bit 5 two, one and one, and bits 0 to 4 together one, two and one. Bit 5 and bits 0 to 4 then load a and b the other way round, which the even bit-6 load on a and b makes equal, and bit 5 with bits 0 to 4 matches bit 6. The three-unit loads are written out as devices in the block, with three fins and 0.6 fF so that their switch resistance times capacitance is that of the unit load. The block keeps 236 transistors. A run of 22 codes on both sides of every carry from bit 3 upwards at ss_cold gave steps of 0.16 to 2.06 ps. The smallest steps are at the bit-4 carries with bit 6 set (0.34 ps from 79 to 80 and 0.16 ps from 103 to 104), where two units on b replace one unit on a and one on y.
