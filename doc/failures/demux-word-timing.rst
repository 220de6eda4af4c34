Demultiplexer outputs too close to the word clock
=================================================

The first slim demultiplexer captured each slicer into four flops on the quarter-rate phases and took clk2g from a latch on the clkb edge after slot 3. It counted no errors over 288 bits, but the last bits of a word settled only 29 ps before the rising edge of clk2g, against the 40 ps that the logic needs (demux_tb at tt, setup margin -11 ps, hold margin 40 ps).

Cause. The outputs moved four times a word, once for each slot, so the quiet time around any clk2g edge could not exceed one clk period (125 ps) less the spread of the flops. The word clock was also about 33 ps early, because it came through a latch and two inverters while the slot flops sat behind the divider, the phase drivers and their own slave stage.

Fix. The flops of slots 0 and 2 keep their capture edge but open their slave stage only while the next phase is high as well, so their outputs move together with slots 1 and 3 and q changes twice a word. clk2g is taken from p2 through three inverters and rises about 125 ps from either change. The bench's second reset was also moved 250 ps later, because asserting rxrst 59 ps after a read edge moved q inside the hold window of that edge. The bench then read a setup margin of 72 ps and a hold margin of 74 ps at tt, with no errors over 288 bits.
