Lane too large to simulate in the CPU budget
============================================

The first cuts put about 6100 transistors in the lane. The echo FIR held 3126, the serialisers 680 and 2 x 236, the demultiplexer 916, and each of the six threshold DACs 258. With BSIM-CMG through OSDI, one step of a device costs the same whether it switches or not, so a 12 ns lane run would have taken several CPU hours against the 13 minutes budgeted.

Cause. The blocks were sized for function alone. The threshold DAC built its small unit current from stacks of ten devices, and the FIR built each tap stream with its own copy of the 4:1 multiplexer.

Fix. The threshold DAC was redrawn with long single devices for its unit currents, 30 transistors in place of 258, at a step of 2.34 mV at the slicer input. Transient runs use KLU and a 4 ps largest step, which cut a serialiser run by 2.6 times.
