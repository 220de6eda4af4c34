Echo loop arithmetic eight times the logic's size
=================================================

The first version of the echo loop that keeps each code's moves mapped the logic to 219431 generic cells in Yosys (``synth -flatten -noabc``), 6702 of them flip-flops, where the logic before it took 25640.

Cause. The loop's errors, the Gram matrix of the kept moves, the test for parallel pairs and the tracking dead band each had multipliers of their own, about fifteen of them 32 x 32 bits and the comparisons 48 and 64 bits wide, while every operand is a 16-bit move or correlation. The five codes were served in parallel, and the ten Gram entries below the diagonal were stored though nothing read them.

Fix. Every product is 16 x 16 signed and every sum is as wide as eight of them need. The ten loop multipliers also form the Gram products, the pair test (one pair a cycle, in rows of the move pass that add no cycles) and the dead band's squares, and only the read half of the Gram matrix is stored. The logic then maps to 85138 cells, 6178 of them flip-flops, and every one of the 230 logic cases gives the same codes, cycle counts and failure codes as before the change. Most of what is left is the ten multipliers and the 2560 flip-flops of kept moves.
