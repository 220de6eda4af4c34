Threshold range short with the passives low at the slow corner
==============================================================

At the crossed corners that pair slow transistors with resistors and capacitors at -15 % (``make crossed-corners``, slicer_tb), threshold codes +127 and -127 reached +251.6 and -251.8 mV at 0 °C and +250.1 and -245.4 mV at 105 °C at the slicer input, against ±254 mV. The same bench gives ±329 mV at ss_cold and +259 and -265 mV at ff_hot. The DAC stays monotonic (largest DNL 0.09 LSB in thr_dac_tb) and its step at the slicer input is 1.90 to 1.92 mV.

Cause. The DAC's swing is its full current times its 1.93 kOhm load, and the current is mirrored from the CTLE's bias, so it does not follow the load. With the load at -15 % the DAC alone swings ±228 mV at 0 °C and ±226.6 mV at 105 °C (thr_dac_tb), about as much as the ±224.5 mV at ff_hot. At ff_hot the threshold pair passes that swing to the slicer input with a gain of 1.15, but slow devices give only 1.10, which leaves the range short.

The levels at the slicer shrink with the same resistors (see "Level spacing lost with the passives low at the slow corner"), so the outer thresholds that the logic needs there are smaller too. The range was still short of the block's own target, and no fix was taken for the crossings themselves. The threshold DAC's code current was later raised for the locked slow corner (design failure note "Threshold DAC too short for the outer level at ss_cold"), and a second run of slicer_tb at the same crossings (``bench/crossed.py --benches hybrid_tb,thr_dac_tb,slicer_tb``) reached +355.6 and -357.1 mV at 0 °C and +355.5 and -349.1 mV at 105 °C, so these cases left ``signoff/pending``.
