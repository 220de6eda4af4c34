Small lowest eye at ss_hot
=========================

The lane at ss_hot opens its lowest eye least. In the signoff run of .ci/run on a clean clone of e33b157 the eyes on ``clkb`` were 26.4 mV (low), 30.9 mV (middle) and 35.4 mV (high), and an earlier lane run gave 17 mV against 41 mV for the upper eye. The DC levels of the driver, hybrid and CTLE are symmetric at ss_hot, so a static compression does not explain the difference.

The lane bench was run once more at ss_hot with the far end's symbols negated (``bench/lane.py --far-negated``: each PRBS7 level l sent as 3 - l, our PRBS15 unchanged). Characterisation and training are those of the bench, so the codes were identical to the first run (weight 14, taps 6, 1, 0, 0 with the half select on, delay 78, thresholds -42, -1, 41, -42, -2, 40). If the small eye stayed with a slicer, its DAC or the kickback, it would stay low. If it came from the pattern, it would move.

=================  ==========  ========  ===========  ========  ==========  ===========  ===========
far symbols        clk low     clk mid   clk high     clkb low  clkb mid    clkb high    model eye
=================  ==========  ========  ===========  ========  ==========  ===========  ===========
as sent            44.2        64.9      35.3         26.4      30.9        35.4         46.0
negated            45.6        44.8      42.6         35.2      45.6        37.1         51.5
=================  ==========  ========  ===========  ========  ==========  ===========  ===========

Heights in mV, each eye at its own best phase. The receiver's eye went from 26.4 mV over 0.31 UI to 35.2 mV over 0.34 UI, with no errors either way.

Cause. The eyes move with the pattern. The middle eye on ``clkb`` opened by 14.7 mV, and under a mirrored pattern a threshold or slicer offset moves the middle eye's two halves against each other but leaves its height alone. The low and high eyes did not swap either, which a front end that is odd in the far symbols would give. What does not change sign with the far symbols is our own echo, so the worst case is set by the far pattern and the echo left after the taps together, and by the late outer transitions of the slow front end. The model's eye on the same symbols moved the same way (46.0 to 51.5 mV), less than the lane's, which agrees with the model's smaller echo after the taps (design failure note "Linear pulse set at the slow corners").

Fix. No slicer, DAC or kickback mend is called for. The front end at the slow corners gets its Vds margins, a degenerated gain stage and a constant-gm bias, so the outer transitions are no longer late. The echo left after the taps stays open under ``lane:spec:model_agreement``.
