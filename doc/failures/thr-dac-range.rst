Threshold DAC too short for the outer level at ss_cold
======================================================

At ss_cold the logic's bring-up on the chain's pulse set ended in failure code 0x25 (threshold search at a DAC end) after 2640 cycles (lane bench at ss_cold). The CTLE gives its largest gain there, so the outer level's median lay near 221 mV at the slicer input, while 127 codes of 1.40 mV reached only 178 mV. The least-squares codes had not shown it, because they set each threshold midway between levels and never asked a slicer for the outer median.

Cause. The DAC gave 2.0 to 2.4 mV a code on the threshold pair, and the slicer turns that into 0.6 to 0.8 of it at the input, least at the slow corners where the pair's common mode is lowest. The plan asks for 2 mV a code at the slicer input and ±254 mV of range.

Fix. The code current is raised by the length of its sources, 200 nm in place of 300 nm (0.76 µA a fin), and the fixed current that sets the common mode falls from 70 to 18 fins, so that the common mode stays at 0.48 V at tt and 0.41 V at ss_cold. The step on the pair is now 3.0 mV at tt, 3.4 at ss_cold and 2.6 at ff_hot (thr_dac_tb). The chain's measuring codes move from ±34 and ±110 to ±20 and ±48, because code 64 already left a slicer deciding one way only in the ff_hot chain. The chain then gives 2.12 mV a code at the slicer input at tt, ss_cold and ss_hot and 2.36 mV at ff_hot (lane bench).

Later finding. The chain runs behind these figures started with the bias kicked by the uic start (design failure note "Bias kicked at the start of every chain and lane run"), which moved the DAC's output common mode and the threshold pair's gain as well as its current. With the mended start the step at the slicer input is 2.80 mV at tt and 2.56 mV at ss_cold with the present DAC (lane bench, working runs), so code 127 reaches about 325 mV at ss_cold, and the present DAC is larger than the outer levels need. The plan's 2 mV step is not met, and the DAC is left as it is until the slicer offset work (``slicer_offset``) sets its step.
