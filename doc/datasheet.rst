Tsunagi-duplex datasheet
========================

Tsunagi-duplex is one end of a simultaneous bidirectional PAM4 lane at 16 GBd each way on one differential pair, 32 Gb/s in each direction, for die-to-die links on a silicon interposer. It is designed at transistor level on ASAP7 for 0.7 V ±5 % and 0 to 105 °C. Every figure below names the bench and corner that produced it and whether it comes from transistors, the schematic or the model. Figures marked "unit bench" were taken with ``signoff sim signoff/lane.toml BENCH --corner C`` on the block alone.

Ports
-----

=====================================  =====  ==================================================================
port                                   dir    meaning
=====================================  =====  ==================================================================
vdd, vss                               \      supply, 0.665 to 0.735 V
txrx_p, txrx_n                         inout  line pads, 150 fF each
fclk_p, fclk_n                         in     forwarded 8 GHz clock pads, 150 fF each, terminated in 50 ohm
ck4_0, ck4_90, ck4_180, ck4_270        in     quarter-rate transmit clocks, 4 GHz, rail to rail
txd_msb[7:0], txd_lsb[7:0]             in     transmit data, launched on the rising edge of tx_clk2g; bit 0 is sent first
tx_clk2g, rx_clk2g                     out    2 GHz clocks to the logic
rxd[23:0]                              out    raw decisions; bit 6t + 3p + s is slicer s (0 low, 1 middle, 2 high)
                                              of phase p (0 on clk, 1 on clkb) in time slot t
hyb_w[5:0], hyb_rp[2:0], ctle_long     in     hybrid weight, Vs trim, long-route peaking
fir_c0..fir_c3[5:0]                    in     echo taps at fixed lags of 0 to 3 UI after the weight's cursor,
                                              sign-magnitude (bit 5 = negative)
fir_half                               in     half-UI select, moves all four taps half a UI later
thr0..thr5[7:0]                        in     thresholds, sign-magnitude (bit 7 = negative)
ckdly[6:0]                             in     receive clock delay
txrst, rxrst                           in     asynchronous resets, high active; txrst is synchronised to ck4 in ser2
iref                                   in     10 uA bias reference from the SoC
=====================================  =====  ==================================================================

``vdd`` and ``vss`` lead the lane's port list because ngspice reads a node far down a long port list as a parameter of the same name (design failure note "Lane supply left floating").

Codes are static while the lane runs. PAM4 levels are sent as 2·msb + lsb, so the logic applies the Gray map.

Levels
------

Differential peak-to-peak, long route, typical corner. The far-end launch is the testbench's. The pad and Vs figures are planned values. The slicer-input figures come from the characterisation chain of the lane run named in the Lane section.

=============================  ==========================  ==========================
point                          outbound                    inbound
=============================  ==========================  ==========================
far-end launch into 100 ohm    \                           0.45 V (testbench)
pad V                          0.45 V (planned)            about 0.32 V main cursor (planned)
node Vs                        0.68 V (planned)            half of the pad inbound
slicer input, short peaking    residue after the taps      main cursor 55.3 mV a unit of far-end amplitude at tt
=============================  ==========================  ==========================

Blocks
------

Figures from each block's unit bench (``signoff sim signoff/lane.toml BENCH --corner C``, transistors). The hybrid, CTLE and bias rows come from the signoff run of .ci/run on a clean clone of 2211768, where these benches run at every corner for their goals, and the clock receiver's from working runs on its present delay line. The hybrid and CTLE benches drive the hybrid from the real driver with both waves at the pads and load it with four FIR taps, the CTLE and six slicers.

.. list-table::
   :header-rows: 1
   :widths: 14 38 16 16 16

   * - block
     - figure (unit bench)
     - tt
     - ss_cold
     - ff_hot
   * - ser2, ser4 x2
     - slot widths ps / setup margin ps / input hold ps / power uW (ser_tb)
     - 61.2 to 63.7 / 37.6 / 64.7 / 218
     - 60.8 to 64.0 / 32.8 / 55.9 / 178
     - 61.0 to 63.9 / 40.5 / 68.9 / 280
   * - echo_fir
     - tap-to-cursor skew ps / tap delay with half select ps / mismatched symbols / power uW (echo_fir_tb)
     - 7.2 / 25 to 33 / 0 of 85 per tap / 276
     - 7.9 / 32 to 42 / 0 of 86 per tap / 225
     - 7.2 / 22 to 29 / 0 of 86 per tap / 346
   * - sst_driver
     - pad swing, mVppd / level linearity / output ohm per side / power mW (sst_driver_tb)
     - 453 / 0.994 / 25.1 / 8.72
     - 403 / 0.993 / 30.0 / 6.53
     - 510 / 0.995 / 21.4 / 11.45
   * - hybrid
     - inbound gain pad to CTLE output at DC, 8 GHz / weight a at codes 0, 32, 63 / null code, Vs trim 4 (hybrid_tb)
     - 1.137, 1.932 / 2.614, 3.158, 3.684 / 18.7
     - 1.196, 1.824 / 2.696, 3.256, 3.799 / 22.3
     - 0.845, 1.545 / 2.553, 3.079, 3.587 / 18.0
   * - hybrid
     - output CM V / smallest Vds margin mV (pair, tail, load) / compression V, Vs % / own-symbol residue mV / weight step mV / CMFB phase margin deg / power mW (hybrid_tb)
     - 0.457 / 67.1, 86.6, 97.0 / 1.91, 7.31 / 5.29 / 1.81 / 110.6 / 2.10
     - 0.423 / 68.5, 62.0, 99.3 / 3.10, 6.15 / 3.35 / 1.70 / 109.7 / 1.45
     - 0.504 / 67.1, 99.3, 62.2 / 1.08, 5.76 / 3.95 / 1.51 / 115.8 / 3.63
   * - ctle
     - DC gain dB / peaking long, short dB from the pad / output CM V / level spacing at weight code 0 mV / compression % / power mW (ctle_tb)
     - 5.81 / 4.46, 2.67 / 0.513 / 91.9 / 2.80 / 1.47
     - 5.41 / 3.57, 1.93 / 0.505 / 96.0 / 4.03 / 1.03
     - 5.50 / 5.10, 3.26 / 0.479 / 69.6 / 1.80 / 2.54
   * - ctle
     - smallest Vds margin mV / step linearity short, long % / slicer-input noise short, long mV rms (ctle_tb)
     - 45.4 / 9.67, 16.1 / 5.36, 6.46
     - 44.1 / 13.8, 22.0 / 5.17, 6.19
     - 29.4 / 5.37, 8.51 / 4.90, 5.84
   * - slicer
     - clock to q ps (20 mV) / 5 mV resolved ps / kickback mV (slicer_tb, first lane)
     - 16.5 / 19.4 / 1.78
     - 20.3 / 24.1 / 1.41
     - 14.5 / 16.8 / 1.85
   * - thr_dac
     - step on the threshold pair mV / range at ±127 mV / INL, DNL LSB / settling ps (thr_dac_tb)
     - 2.99 / ±379 / 0.74, 0.06 / 592
     - 3.38 / ±429 / 1.73, 0.49 / 725
     - 2.59 / ±329 / 0.49, 0.01 / 440
   * - clk_rx
     - range / largest step / duty error at code 127, ps (clk_rx_tb)
     - 152.2 / 1.50 / 0.39
     - 205.6 / 2.06 / 0.31
     - 119.1 / 1.23 / 0.23
   * - demux
     - errors in 288 bits / q setup, hold margin about rx_clk2g ps / power uW (demux_tb)
     - 0 / 72, 74 / 49.6
     - 0 / 66, 71 / 44.3
     - 0 / 75, 74 / 60.1
   * - bias
     - constant-gm cell current uA / gm·R of the cell / output current after a supply ramp, against its operating point (bias_tb)
     - 10.08 / 1.063 / 1.000 to 1.010
     - 7.57 / 1.005 / 1.000 to 1.008
     - 16.52 / 1.100 / 1.000 to 1.012

At ss_hot the hybrid keeps 54.8, 48.9 and 42.0 mV of Vds margin on its pairs, tails and load sources, its Vs pair compresses by 5.4 %, and the CTLE keeps 45.9 mV of Vds margin and 72.9 mV of level spacing at weight code 0, with 8.16 % of step linearity (hybrid_tb, ctle_tb, same run). The constant-gm cell carries 10.8 uA there with gm·R at 0.983. The clock receiver keeps every pulse at every code there, with a range of 220.7 ps over codes 0 to 127, a largest step of 2.05 ps and a duty error of 0.73 ps at code 127 (clk_rx_tb, working run on the delay line of 24 nodes). The demultiplexer's outputs change twice a word: slots 0 and 1 change together 109 to 150 ps after a rising edge of rx_clk2g, and slots 2 and 3 together 105 to 132 ps before the next one (demux_tb, every corner).

Misses at the block level are open and held by the goals in ``signoff/lane.toml``, listed in ``signoff/pending``: the CTLE's Vds margin at every corner (worst 29.4 mV at ff_hot on the input pair), its step linearity at every corner, its level spacing at ff_hot and its noise at tt, and the hybrid's load-source and tail margins at ss_hot, its pad pair's compression at ss_cold, its Vs pair's compression at every corner and its own-symbol residue at tt. The hybrid's weight step and range, the CTLE's peaking and its compression at ss_cold are listed there too.


Echo suppression
----------------

The hybrid bench (``hybrid``, schematic) places our driver, the hybrid, the four FIR taps at code 0, the CTLE with short peaking and the six slicers with their DACs at code 0, clocked at 8 GHz, behind pads of 150 fF each into a fixed 50 ohm termination at 0.35 V, with no channel. With the far end silent, three PRBS15 runs give the echo at the slicer input on our symbols at weight codes 32 and 24 with trim code 4 and at trim code 2 with weight code 32, and one run with our driver held at level 1 gives the inbound pulse. These make the bench's pulse set, with the echo's change per weight code and per trim code. The bench has no clock receiver or threshold sweep, so the set carries a linear delay table of 1.25 ps a code with the reset code 64 at the inbound peak, a threshold step of 2.8 mV, no slicer offsets and no tap pulses.

The set's loop timing is the lane's, from runs of the lane's own blocks in the bench's folder. A ser2 clock run and a transmit timing run, as in the lane bench but with txrst released one quarter-rate period earlier at the same clock phase and shorter spans, give the delay from the launching tx_clk2g edge to the driver output. The echo table refers to the driver's input streams, so ``tx_delay`` is that delay less the driver's own delay from its streams, measured on the driver output of the echo run at weight code 32. A receive timing run of the demultiplexer, the same as the lane bench's, gives the capture delay, and ``rx_delay`` is that delay less 3 ps, the chain's clk aperture at tt, which stands in because the bench's few dozen sign decisions leave every aperture of the chain's scan open. ``tx_delay`` is 602.6, 598.5, 597.7 and 604.7 ps and ``rx_delay`` 685.3, 698.5, 704.9 and 677.5 ps at tt, ss_cold, ss_hot and ff_hot, with 37.6 ps from the streams to the driver output at tt. At tt the ser2 clock, transmit timing and receive timing runs cost 15.2, 62.1 and 14.9 CPU s (working run).

The weight and trim of the measurement are the logic's. Its weight-only bring-up (CONTROL bit 12, ``tb/train.py --weight-only``, Icarus through cocotb) trains them on that pulse set with the far end silent, four times side by side with the forwarded clock 0, 2, 4 and 6 UI later against our transmit clock, and a bring-up that ends in a failure code fails the bench with that code. The bench measures at every set of codes that the four bring-ups give, and its figures are those of the set with the least suppression, with each phase's suppression and codes beside them (``suppression_cP_dB``, ``weight_cP``, ``rp_cP``). At each set one PRBS15 run gives the outbound gain, the CTLE output over the outbound wave at the pad, fitted to both driver rails. Four runs with our driver held at each PAM4 level, while the termination's source sends a PRBS7 incident wave of 0.32 Vppd, give the inbound gain, the CTLE output over the incident wave (half the source). Gains are ratios of the spectra of symbol responses fitted by least squares at 16 samples a UI, and the suppression is the smallest inbound-to-outbound ratio over the four levels and DC to 8 GHz. The weight's null is the least-squares null of the outbound residue from DC to 8 GHz at the measured trim. The least-squares codes of the pulse set, over the whole echo table and every trim code, are printed beside the figures for comparison (``standin_weight``, ``standin_rp``).

.. list-table::
   :header-rows: 1

   * - corner
     - suppression dB
     - logic's weight (null)
     - logic's trim
     - least-squares weight, trim
     - worst point
     - inbound gain DC, worst point
     - outbound gain DC, worst point
     - phases 0, 2, 4, 6 UI: weight, trim, dB
   * - tt
     - 30.5
     - 18 (16.0)
     - 4
     - 17, 4
     - DC, level 2
     - 0.892, 0.892
     - 0.0266, 0.0266
     - 18, 4, 30.5 at every phase
   * - ss_cold
     - 28.7
     - 24 (21.3)
     - 5
     - 23, 5
     - 7.25 GHz, level 1
     - 1.003, 1.276
     - 0.032, 0.047
     - 24, 5, 28.7 at every phase
   * - ss_hot
     - 28.8
     - 34 (31.3)
     - 5
     - 33, 5
     - 8 GHz, level 1
     - 0.848, 1.108
     - 0.021, 0.040
     - 33, 5, 30.2 at 0 and 4 UI; 34, 5, 28.8 at 2 and 6 UI
   * - ff_hot
     - 33.5
     - 16 (14.9)
     - 4
     - 16, 4
     - DC, level 2
     - 0.634, 0.634
     - 0.013, 0.013
     - 13, 3, 34.5 at 0 UI; 16, 4, 33.5 at 2, 4 and 6 UI

The limit of 20 dB and the stretch goal of 26 dB are met at every corner on this termination and at every code that the logic trains (signoff run of .ci/run on a clean clone of 77afa06, 505, 517, 641 and 661 CPU s at tt, ss_cold, ss_hot and ff_hot beside the other benches). A working run of ``signoff sim`` on commit e785c28, whose logic changes the lag search, gave the same codes and figures at every phase, in 332, 339, 455 and 457 CPU s beside working runs of the lane and logic benches. The logic trains the least-squares codes at ff_hot from three of the four phases and at ss_hot from two, and a weight one code above them at tt, at ss_cold and at the other two phases of ss_hot. At ff_hot the forwarded clock at 0 UI trains trim 3 with weight 13. A working run at ss_hot with nothing else on the machine took 497 CPU s with its two sets of codes, against the 400 s of the bench's budget (``hybrid-bench-cpu`` in ``signoff/pending``). The Vs trim's fixed resistor and fingers were scaled with the Vs dividers to 300 ohm and 40, 80 and 160 fins, which keeps the earlier network's time constants (design failure note "Vs pole trim best at the end of its range"). The fingers carry much of the Vs path's signal, which costs linearity: hybrid_tb gives the Vs pair's compression as 7.3 % at tt and 5.4 to 6.1 % at the other corners, and the residue tied to our own symbols as 5.3 mV at tt, against 3 % and 4 mV planned. Both stand in ``signoff/pending``. The lane keeps the reset trim code 4.

Noise
-----

ctle_tb runs a .noise of the front end at rest over 1 MHz to 16 GHz on both CTLE settings: our driver at a steady level, pads with the far end's 50 ohm and 150 fF, the hybrid at weight code 0 and Vs trim 4 with the four FIR taps, the CTLE, and the six slicers with their DACs as load. ``bench/ctle_noise.py`` reads the spectra and ranks every contributor by integrating its own spectrum, because ngspice's integrated per-device totals for OSDI devices are wrong. The figures below are differential noise at the slicer input (signoff run of .ci/run on a clean clone of 2211768, schematic).

=======  ==========  =========  ============  ======  ========  ============  ===========
corner   short mVrms long mVrms load sources  tails   dividers  degeneration  CTLE
=======  ==========  =========  ============  ======  ========  ============  ===========
tt       5.36        6.46       29.3 %        19.8 %  18.7 %    13.9 %        10.0 %
ss_cold  5.17        6.19       27.4 %        18.1 %  20.1 %    15.0 %        9.8 %
ss_hot   5.22        6.15       28.4 %        18.4 %  18.6 %    13.3 %        12.4 %
ff_hot   4.90        5.84       30.5 %        21.4 %  16.0 %    11.5 %        13.7 %
=======  ==========  =========  ============  ======  ========  ============  ===========

Shares are of the short setting's mean square. The load sources, tails, dividers and degeneration are the hybrid's, which makes 86 to 90 % of the noise. The dividers went to 210 and 290 ohm at the gates (design failure note "Slicer-input noise from the hybrid"), so the PMOS load sources and the tails, both in weak inversion to keep their Vds margins, now lead. The aim of 4 mV rms at tt on the short setting is held by the goal ``spec.front_end_noise`` and is open (``signoff/pending``).

The lane bench runs the same kind of .noise at its trained codes (``bench/frontend.py``) and prints the noise beside the model's eye at 1e-12 and the model's symbol error rate at that noise (see Lane). These are model estimates at the simulated noise. The specification's ramp rows keep their own assumption of 0.6 mV rms.

Slicer offset
-------------

Every transistor of the six slicers and their threshold DACs carries its own ``delvtrand``, drawn for each of 16 fixed seeds (1 to 16) from a normal distribution with a sigma of 25 mV divided by the root of its fin count (``bench/slicer.py``, run as ``python3 bench/lane.py --part slicer``). Each DAC's output at every code comes from a DC sweep. Each slicer's input-referred trip point at a code comes from a transient with ideal 8 GHz clocks, in which the input follows a binary search with one decision a clock cycle, under a 0.5 ps step cap. The raw offset is the trip point at code 0. The trimmed offset is the trip point at the code that the logic's threshold search sets with inputs at ±36 and ±108 mV, less the middle between the slicer's two levels.

.. list-table::
   :header-rows: 1

   * - figure (slicer bench, 16 seeds, working run at tt)
     - tt
     - limit
   * - largest offset after trim, middle / outer slicers
     - 20.7 / 15.6 mV
     - 5 mV
   * - largest offset before trim / sigma
     - 66.3 / 27.5 mV
     -
   * - threshold step at the slicer input
     - 3.46 mV
     -
   * - CPU of the bench
     - 4725 s
     -

The threshold DAC's mismatch limits the trim. The step at its sign change spreads with a sigma of 6.2 codes and its major carries with up to 4.4 codes, and the midway between two level medians removes neither. The bench costs too much to run at four corners in CI, so it is not registered, and the slow and fast corners are not simulated yet.

Ramps
-----

The model bench (``bench/ramp.py`` with ``model/ramp.py``) characterises the front end of both routes at two ends with the corner's process, 0 °C at 0.735 V and 105 °C at 0.665 V, the diagonal on which the receive clock's temperature and supply drifts add. The logic is brought up on the model at each end, and the model then ramps to the other end and back in 24 steps with every pulse table, the delay table and the transmit offset linear between the ends. Six tracking windows run before each step's statistical eye at 1e-12, which assumes 0.6 mV rms noise and 0.008 UI rms jitter, and the rows take the smallest height and width over both ramps and both routes. The bench is not registered in the sign-off, because a corner costs about 4700 CPU s, and in its working runs (tt, ss_cold, ff_hot) every run stopped in characterisation at one end or more, so no ramp figure exists. The ends that trained gave these eyes at 1e-12 (working runs of the model bench, the tt run with an earlier version of the bench).

=========  ===========  ===============  ====================  =====================
corner     route, end   bring-up         logic's codes         least-squares codes
=========  ===========  ===============  ====================  =====================
tt         long, cold   42.4 us          -36.7 mV, 0 UI        8.4 mV, 0.014 UI
tt         short, hot   26.1 us          -10.7 mV, 0 UI        9.2 mV, 0.074 UI
ss_cold    short, hot   39.2 us          -7.7 mV, 0 UI         8.3 mV, 0.050 UI
ff_hot     long, hot    27.5 us          0.0 mV, 0.077 UI      12.4 mV, 0.108 UI
ff_hot     short, hot   26.1 us          10.6 mV, 0.281 UI     13.9 mV, 0.096 UI
=========  ===========  ===============  ====================  =====================

From the cold end to the hot end, the receive clock arrives later by 0.27, 0.52 and 0.74 UI at delay codes 0, 64 and 127 at tt, and by 0.33, 0.64 and 0.83 UI at ss_cold (clock tables of the same runs), more than the 0.10 to 0.38 UI that the plan allows for.

Crossed corners
---------------

Each block's shortest unit bench was run once outside CI at the crossings of the supply, temperature and passive ranges (``make crossed-corners``, ``bench/crossed.py``, transistors, one ngspice thread a run), and at the locked corners that they leave, with the same script. The 88 runs took 10676 CPU seconds (working run on the constant-gm bias, the hybrid with its lower-impedance dividers, the clock receiver's line of 24 nodes, and the CTLE before its gain pair went to 140 fins and 45 ohm). ss_cold_high is ss at 0 °C and 0.735 V, ff_hot_low is ff at 105 °C and 0.665 V, ss_cold_rc_low and ss_hot_rc_low are ss at 0.665 V with R and C at -15 %, and ff_hot_rc_high is ff at 0.735 V and 105 °C with R and C at +15 %. The targets are the block budgets of the plan. Every block runs and keeps its function there, and return loss keeps 12.4 dB or more. The constant-gm bias starts from a supply ramp at every crossing and lifts the CTLE's level spacing with the passives low at ss_cold from 55.1 to 81.9 mV, but at ss_hot_rc_low it reaches 60.6 mV only. The CTLE's Vds margins fall to 5.4 mV at ss_hot_rc_low and 2.4 mV at ff_hot_rc_high, its long peaking misses 5 dB at every crossing, and the hybrid's tail keeps 27.0 mV at ss_hot_rc_low, its Vs pair compresses by 4.5 to 6.3 % and its weight a at code 0 reads 2.51 to 2.67. hybrid_tb at ss_cold_high and ss_cold_rc_low stopped in operating points of its weight and level sweeps (trouble at iref and the bias cell's nodes), so their figures, in parentheses, are not judged. A copy of the ss_cold_high deck under the sparse solver in place of KLU solved every sweep (622 CPU s) and gave a weight step of 1.98 mV, 7.83 % of Vs pair compression and 70.7 mV of pair margin (working run). The cases are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 16 24 12 10 10 10 10 10

   * - block (bench)
     - figure
     - target
     - ss_cold_high
     - ss_cold_rc_low
     - ss_hot_rc_low
     - ff_hot_low
     - ff_hot_rc_high
   * - ser2, ser4 (ser_tb)
     - errors / setup margin ps
     - 0 / 15 or more
     - 0 / 35.89
     - 0 / 32.77
     - 0 / 30.54
     - 0 / 38.2
     - 0 / 40.52
   * - echo_fir (echo_fir_tb)
     - tap-to-cursor skew ps
     - 10 or less
     - 8.51
     - 7.85
     - 8.603
     - 6.675
     - 7.287
   * - sst_driver (sst_driver_tb)
     - pad swing mVppd / output ohm per side
     - \
     - 445.2 / 28.91
     - 469.4 / 25.95
     - 462.5 / 28.02
     - 461.5 / 22.12
     - 442.8 / 26.03
   * - hybrid (hybrid_tb)
     - smallest Vds margin mV (pair / tail / load)
     - 50 or more
     - (43.88 / 97.09 / 82.0)
     - (42.19 / 41.73 / 61.2)
     - 70.12 / 27.04 / 46.6
     - 58.39 / 66.75 / 55.42
     - 56.24 / 119.0 / 55.07
   * - hybrid (hybrid_tb)
     - compression V, Vs %
     - 3 or less
     - (2.033 / 7.830)
     - (2.434 / 4.212)
     - 1.296 / 4.497
     - 1.263 / 5.903
     - 1.197 / 6.258
   * - hybrid (hybrid_tb)
     - weight step mV / a at codes 0, 63
     - 1.5 or less / 2.45, 3.4
     - (none / 2.613 / 3.682)
     - (0.121 / 2.748 / 3.872)
     - 1.264 / 2.668 / 3.754
     - 1.357 / 2.593 / 3.643
     - 1.584 / 2.511 / 3.525
   * - ctle (ctle_tb)
     - level spacing at weight code 0 mV
     - 72 or more
     - 99.88
     - 81.88
     - 60.55
     - 69.30
     - 81.80
   * - ctle (ctle_tb)
     - peaking long, short dB from the pad
     - 5, 2
     - 4.037 / 2.289
     - 3.931 / 2.330
     - 3.785 / 2.348
     - 4.706 / 2.932
     - 4.851 / 2.955
   * - ctle (ctle_tb)
     - smallest Vds margin mV / step linearity %
     - 50 / 3
     - 31.46 / 13.52
     - 22.24 / 5.793
     - 5.355 / 3.609
     - 43.32 / 5.572
     - 2.405 / 12.82
   * - slicer (slicer_tb)
     - threshold at codes +127, -127 mV / 5 mV resolved ps
     - ±254 / 40 or less
     - 471.7 / -474.6 / 20.34
     - 355.6 / -357.1 / 24.23
     - 355.5 / -349.1 / 25.45
     - 364.8 / -365.4 / 18.92
     - 476.8 / -484.5 / 16.49
   * - thr_dac (thr_dac_tb)
     - step mV at the DAC / DNL LSB
     - \
     - 3.495 / 0.117
     - 2.622 / 0.386
     - 2.593 / 0.360
     - 2.537 / 0.044
     - 3.383 / 0.059
   * - clk_rx (clk_rx_tb)
     - range / largest step / duty error ps
     - 112.5 / 2.5 / 2
     - 183.2 / 1.829 / 0.3687
     - 178.8 / 1.822 / 0.1576
     - 192.9 / 1.856 / 0.5295
     - 131.6 / 1.356 / 0.2153
     - 135.9 / 1.372 / 0.3397
   * - demux (demux_tb)
     - errors in 288 bits / setup, hold ps
     - 0 / positive
     - 0 / 68 / 72
     - 0 / 71 / 72
     - 0 / 69 / 71
     - 0 / 74 / 74
     - 0 / 72 / 75
   * - bias (bias_tb)
     - hybrid output uA / gm·R of the cell / start ratio
     - \
     - 8.446 / 1.056 / 1.00
     - 11.66 / 0.888 / 1.00
     - 15.77 / 0.836 / 1.00
     - 14.80 / 1.049 / 1.00
     - 11.37 / 1.253 / 1.00
   * - termination (termination)
     - return loss dB
     - 10 or more
     - 12.38
     - 15.67
     - 15.48
     - 15.38
     - 12.84

Termination
-----------

The pad's differential return loss with the driver at an inner level, the hybrid at weight 32 and Vs trim 4, and the 150 fF pads (termination bench, schematic) is 14.4 dB at tt, 12.2 dB at ss_cold, 11.8 dB at ss_hot and 15.3 dB at ff_hot, worst at 8 GHz in every case (termination bench in the sign-off run of CI on a clean clone). The limit is 10 dB.

Channels
--------

The lines are described in the document "Interposer channels". The long route loses 3.10 dB and the short route 1.05 dB at 8 GHz between 50 ohm ports (channel bench, ngspice ac of the generated ladders).

.. image:: img/channel_loss.png

.. image:: img/channel_zin.png

Lane
----

The lane (``ip/lane.sp``) holds every block of the data path in transistors, 2687 in all. ``bench/lane.py`` carries PAM4 both ways through the pads and the long ladder: the far end sends PRBS7 and our end PRBS15, with the far end's forwarded clock from the same timebase. Before the lane run it characterises the front end at the same corner (two chain runs, a clock table, a transmit and a receive timing run and two timing runs of the echo FIR), builds the model's pulse set, and runs one bring-up of the logic on the model (``tb/train.py``, Icarus through cocotb), whose trained codes the lane takes (see the README). A bring-up that ends in a failure code is started again, twice at most, as the firmware must do: on the long-route sets 2 of 512 first attempts over the forwarded clock's phases and the far end's alignments ended in 0x76, and both trained at the second (document "Logic", section Failure codes). The lane run starts from the operating point of the characterisation chain at the lane's own codes, with the bias and the FIR taps' references held there through the first 200 ps (design failure note "Bias kicked at the start of every chain and lane run"), and simulates 12 ns. Received symbols are read from rxd at the rising edges of rx_clk2g, and our symbols are decoded at the far end by a reference receiver. Errors count over the whole span after settling, at the latency that the slicer decisions and the sampling instant give, searched three symbols either way.

The pulse set carries the loop timing that the logic closes its echo loops with. ``tx_delay`` runs from the tx_clk2g edge that launches a word (the word changes 60 to 80 ps after it, as from the logic's flop) to the boundary of the word's first symbol at the driver output, half a UI before the centre that the transmit timing run finds. ``rx_delay`` runs from the sampling instant of a received word's first symbol, its clk edge plus the clk slicers' aperture from the chain, to the rx_clk2g edge that captures the word. The receive timing run gives the edge-to-capture delay. It clocks the demultiplexer alone at 8 GHz through 50 ohm with 15 ps edges, drives each slicer output with its own PRBS7 through 200 ohm, each decision 15 or 40 ps after its edge, and keeps the lane's loads (the three slicers' clock gates on each phase, 2 fF on rxd and rx_clk2g). Every word captured after 0.65 ns must repeat the decisions of one run of four clk slots, and all of them at one delay within 5 ps, or the bench fails. On the long route ``tx_delay`` is 640.2, 640.9, 643.6 and 639.9 ps and ``rx_delay`` 685.3, 699.0, 707.4 and 681.0 ps at tt, ss_cold, ss_hot and ff_hot, so a word whose first symbol is sampled just after our word's first symbol reaches the logic about 1.37 ns after its launch. At tt the capture delay is 688.3 ps (demux_tb reports 689 ps) and the aperture 3.0 ps, and the receive run costs 15 CPU s (lane_pulses, working run at tt). The short route's values differ by 1 ps or less. The logic trains on the model with the forwarded clock at the bench's own phase.

The eye is the receiver's. Slicers 0 to 2 sample the even symbols on clk and slicers 3 to 5 the odd ones on clkb, each clock at its own edges in the lane run plus its slicers' aperture. For each clock the height is the largest, over the sampling phase, of the smallest of the three openings at that phase, and the width is the run of phases over which all three are open, interpolated between the 32 scan points. The smaller clock's figures are the eye, and the bench prints each clock's and each eye's own figures beside them, with the trained instant's offset from each clock's eye centre. The model's eye uses the same definition on the same symbols and codes. The energy counts the supply and the power that the bench's clock and data sources deliver into the lane's ports.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure (lane bench, long route, transistors, working run of signoff sim on commit e785c28)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - errors both ways / symbols compared (limit 0 / 127 or more)
     - 2 / 143
     - 1 / 144
     - 0 / 144
     - 3 / 143
   * - received symbols compared, errors
     - 152, 2
     - 152, 1
     - 152, 0
     - 152, 3
   * - receiver's eye, height / width (limit 18 mV / 0.28 UI at ss_cold and ss_hot)
     - 30.9 mV / 0.47 UI
     - 36.8 mV / 0.38 UI
     - 35.2 mV / 0.43 UI
     - 23.9 mV / 0.51 UI
   * - eye on clk, on clkb: height mV / width UI
     - 30.9 / 0.48, 40.7 / 0.47
     - 58.3 / 0.44, 36.8 / 0.38
     - 39.7 / 0.51, 35.2 / 0.43
     - 23.9 / 0.51, 29.4 / 0.59
   * - trained instant from the eye's centre, clk, clkb (UI)
     - -0.002, -0.070
     - 0.023, 0.006
     - -0.040, -0.109
     - -0.012, -0.050
   * - the model's eye on the same symbols and codes / difference (limit 20 %)
     - 66.4 mV / 115.1 %
     - 68.4 mV / 86.0 %
     - 59.9 mV / 69.9 %
     - 39.2 mV / 64.2 %
   * - supply power + port power / energy (limit 0.8 pJ/bit at tt)
     - 13.94 + 0.07 mW / 0.44 pJ/bit
     - 10.28 + 0.07 mW / 0.32 pJ/bit
     - 11.29 + 0.07 mW / 0.36 pJ/bit
     - 20.20 + 0.07 mW / 0.63 pJ/bit
   * - slicer-input noise (mV rms) / the model's 1e-12 eye at it (mV) / log10 of its symbol error rate
     - 5.02 / -37.6 / -5.2
     - 4.88 / -22.2 / -6.2
     - 4.85 / -28.7 / -5.8
     - 4.65 / -36.3 / -4.1
   * - logic's codes: weight / taps, half / delay / upper and lower clk threshold
     - 13 / 9, 3, 0, 1, 1 / 58 / 52, -49
     - 7 / 5, 1, 1, 0, 1 / 73 / 58, -56
     - 25 / 6, 5, 1, 1, 0 / 59 / 46, -50
     - 11 / 7, 5, 0, 1, 1 / 78 / 35, -34
   * - threshold step from the chain (mV a code)
     - 2.43
     - 2.55
     - 2.55
     - 2.94
   * - bring-up cycles, attempts
     - 50292, 1
     - 49764, 1
     - 40128, 1
     - 52404, 1
   * - CPU of the whole bench
     - 1579 s
     - 1597 s
     - 1500 s
     - 1553 s

The short route at tt (lane_short bench, working run on the same commit) carries PRBS both ways with 0 errors in 152 received and 142 of our symbols. Its eye is 64.8 mV and 0.51 UI, the model's 64.6 mV (0.4 %), and it takes 0.44 pJ/bit, with weight 20, taps 6, 0, 0, 0, half 1 and delay 59, in 1602 CPU s. The lane, lane_short, hybrid and logic benches ran at once on the machine, and the CPU figures carry that load. At ss_hot and ff_hot, and on the short route, the logic trains the same codes as before its lag search took the agreement rule, and every figure but the CPU equals that of the signoff run of .ci/run on a clean clone of 77afa06. At tt the codes were weight 36, taps 19, 7, 1, 1, half 0 and delay 55 there, with 1 error, an eye of 35.2 mV over 0.38 UI and the model's 55.7 mV, and at ss_cold weight 7, taps 2, 4, 1, 0, half 0 and delay 73, with 0 errors and an eye of 41.5 mV over 0.38 UI.

All of our symbols decode right at the far end. In the signoff run of .ci/run on a clean clone of 77afa06 every error was a level-3 symbol decided as level 2, on clk at tt and twice on clk and once on clkb at ff_hot (design failure note "Upper slicer errors at tt on the merged front end"); the errors of the runs in the table were not sorted by level. The thresholds are trained on the model, whose eye is 64 to 115 % larger than the lane's, and the pulse set carries one threshold step for all six slicers (2.43 mV a code at tt) where the chain's own measurements show the upper clk slicer stepping 3.32 mV a code between codes 20 and 48, so the model places a trained code of 56 about 30 mV too low. The chain leaves 2.7 to 4.2 mV of echo after the taps at the trained codes (``chain_echo_residue_mV``). The noise figures are model estimates at the noise of the lane's own front end, given beside the specification's rows, which assume 0.6 mV rms. The errors and the model's agreement are open in ``signoff/pending``. The eye below is drawn from the tt waveform of the signoff run of .ci/run on a clean clone of 2211768, after 2.5 ns, with each clock's mean sampling instant marked (``make plots-eye``), and was not redrawn from the runs in the table.

.. image:: img/eye_tt.png

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - block
     - transistors
     - in the lane
   * - ser2
     - 424
     - 1
   * - ser4
     - 244
     - 2
   * - echo_fir (with four fir_tap of 77)
     - 694
     - 1
   * - demux
     - 370
     - 1
   * - clk_rx
     - 236
     - 1
   * - thr_dac
     - 30
     - 6
   * - slicer
     - 25
     - 6
   * - hybrid
     - 80
     - 1
   * - sst_driver
     - 36
     - 1
   * - bias
     - 20
     - 1
   * - ctle
     - 9
     - 1
   * - lane
     - 2687
     - 

The counts come from ``make cost`` (``bench/cost.py``), which reads the built netlists. The same script timed a 1 ns slice of the lane at ss_cold with mid-range codes: 115.8 CPU seconds, 43.1 ms a transistor for each simulated ns under the 2 ps step cap (``make cost``, working run on the present netlists; 98.3 CPU seconds before the constant-gm bias and the clock receiver's longer delay line).
