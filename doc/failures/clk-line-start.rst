Clock pulses lost along the delay line at ss_hot
================================================

At ss_hot the clk_rx testbench found no 25th rising edge at codes 126 and 127 within its 3.7 ns run, so at least three clock pulses were lost while the receiver started. The line then had 16 nodes, each carrying eight units of load at code 127.

Cause. Two runs of codes 0 and 127 alone (4 ns, 1 ps cap, ss_hot) traced the pulses node by node. A loaded node at code 127 swung only from 0.02 to 0.62 V within a half period, so the start of each edge depended on how long the node had dwelt before it. A longer high time left the node nearer its rail, so the next edge came later and the pulse grew longer again at the next node. Each node multiplied a pulse-width error by about 1.2, and the line by about 14: a source with a 1 ps longer high time moved the settled high time of the last line node by 4.2 ps at code 127, against 0.3 ps at the line's input and 0.2 ps at the last node at code 0. The start fed this gain with two errors. The receiver's self-biased input settles over about a nanosecond, so the high time at the line's input began 2.9 ps long and took some ten periods to settle to 0.8 ps short. The first pulse also met every node at rest on a full rail, which made its leading edge late at each node. At code 127 the first pulse narrowed from 65.4 ps at the line's input to 28.0 ps at the 15th node and was lost at the 16th. The third pulse grew to 108 ps at the 14th node, which swallowed the low time between the pulses that followed.

Tried. A 10k input feedback resistor in place of 50k settled the input within two periods and kept every later pulse, but the first pulse was still lost at code 127. With that resistor, line stages of slvt devices shortened the range at ff_hot to 102.7 ps, and stages with only the PMOS in slvt to 111.6 ps, both below 1.8 UI. With four slvt PMOS fins in place of five the high time of clk at code 127 at ss_hot settled 22.6 ps long and pulses were again lost.

Fix. The line has 24 nodes, and the same 127 units of load are spread so that no node carries more than six (the placement is described under "Carry step of the 24-node delay line"). In the two-code run at ss_hot the first pulse leaves the last node 60.7 ps wide, and an error in the high time grows only about twofold along the whole line (1.8 ps at its input became 5.5 ps at its last node in the second period). The receiver keeps its 50k feedback resistors. The block grows from 204 to 236 transistors, and the eight added stages lengthen the delay at every code. The testbench's source stops after its 26th pulse, so every code must show exactly 26 rising edges. A lost pulse leaves a 26th edge unmeasured, which fails the testbench, and an extra one shows in ``extra_rise_ps``.
