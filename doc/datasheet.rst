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

Figures from each block's unit bench (``signoff sim signoff/lane.toml BENCH --corner C``, transistors). The hybrid and CTLE benches drive the hybrid from the real driver with both waves at the pads and load it with four FIR taps, the CTLE and six slicers.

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
     - 0.940, 1.734 / 2.592, 3.130, 3.652 / 17.5
     - 1.173, 1.985 / 2.668, 3.222, 3.759 / 22.0
     - 0.658, 1.220 / 2.537, 3.058, 3.563 / 15.6
   * - hybrid
     - output CM V / smallest Vds margin mV / compression V, Vs % / own-symbol residue mV / weight step mV / CMFB phase margin deg / power mW (hybrid_tb)
     - 0.461 / 61.5 / 2.00, 7.10 / 4.42 / 1.55 / 120.7 / 1.95
     - 0.438 / 26.6 / 2.20, 5.49 / 3.00 / 1.72 / 120.1 / 1.54
     - 0.486 / 63.2 / 1.82, 5.95 / 3.14 / 1.22 / 122.4 / 2.65
   * - ctle
     - DC gain dB / peaking long, short dB from the pad / output CM V / level spacing at weight code 0 mV / compression % / power mW (ctle_tb)
     - 4.08 / 5.16, 1.83 / 0.511 / 75.8 / 1.49 / 1.38
     - 5.38 / 4.36, 1.19 / 0.472 / 94.4 / 2.00 / 1.16
     - 2.15 / 5.25, 2.17 / 0.548 / 53.2 / 1.04 / 1.69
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
     - delay code 0 / range / largest step / duty error, ps (clk_rx_tb)
     - 120.0 / 159.2 / 1.41 / 0.42
     - 141.5 / 211.9 / 1.94 / 0.67
     - 107.9 / 124.0 / 1.08 / 0.23
   * - demux
     - errors in 288 bits / q setup, hold margin about rx_clk2g ps / power uW (demux_tb)
     - 0 / 72, 74 / 49.6
     - 0 / 66, 71 / 44.3
     - 0 / 75, 74 / 60.1
   * - bias
     - current of each output uA / power uW (bias_tb)
     - 10.005 / 49
     - 9.257 / 44
     - 11.148 / 56

At ss_hot the hybrid keeps 33.8 mV of Vds margin, its Vs pair compresses by 5.5 %, and the CTLE 64.4 mV of level spacing at weight code 0 (hybrid_tb, ctle_tb). The hybrid and CTLE rows come from runs with the re-centred Vs trim. The clock receiver keeps every pulse at every code there, with a range of 220.7 ps over codes 0 to 127, a largest step of 2.05 ps and a duty error of 0.73 ps at code 127 (clk_rx_tb, working run on the delay line of 24 nodes). The demultiplexer's outputs change twice a word: slots 0 and 1 change together 109 to 150 ps after a rising edge of rx_clk2g, and slots 2 and 3 together 105 to 132 ps before the next one (demux_tb, every corner).

Misses at the block level are open and listed in ``signoff/pending``: the hybrid's Vds margin at the slow corners, its Vs pair's compression and its own-symbol residue at tt since the Vs trim was re-centred, its weight step at tt and ss_cold, the CTLE's level spacing at ss_hot and its peaking at the slow corners, and the clock receiver's top codes at ss_hot.

Echo suppression
----------------

The hybrid bench (``hybrid``, schematic) places our driver, the hybrid, the four FIR taps at code 0, the CTLE with short peaking and the six slicers with their DACs at code 0, clocked at 8 GHz, behind pads of 150 fF each into a fixed 50 ohm termination, with no channel. With the far end silent, three PRBS15 runs give the echo at the slicer input on our symbols at weight codes 32 and 24 with trim code 4 and at trim code 2 with weight code 32, and one run with our driver held at level 1 gives the inbound pulse. These make the bench's pulse set, with the echo's change per weight code and per trim code. The bench has no clock receiver or threshold sweep, so the set carries a linear delay table of 1.25 ps a code with the reset code 64 at the inbound peak, a threshold step of 2.8 mV, no slicer offsets and no tap pulses.

The weight and trim of the measurement are the logic's. Its weight-only bring-up (CONTROL bit 12, ``tb/train.py --weight-only``, Icarus through cocotb) trains them on that pulse set with the far end silent, and a bring-up that ends in a failure code fails the bench with that code. At those codes one PRBS15 run gives the outbound gain, the CTLE output over the outbound wave at the pad, fitted to both driver rails. Four runs with our driver held at each PAM4 level, while the termination's source sends a PRBS7 incident wave of 0.32 Vppd, give the inbound gain, the CTLE output over the incident wave (half the source). Gains are ratios of the spectra of symbol responses fitted by least squares at 16 samples a UI, and the suppression is the smallest inbound-to-outbound ratio over the four levels and DC to 8 GHz. The weight's null is the least-squares null of the outbound residue from DC to 8 GHz at the measured trim. The least-squares codes of the pulse set, over the whole echo table and every trim code, are printed beside the figures for comparison (``standin_weight``, ``standin_rp``).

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
   * - tt
     - 33.0
     - 16 (14.6)
     - 3
     - 15, 3
     - 8 GHz, level 1
     - 0.786, 0.946
     - 0.0125, 0.021
   * - ss_cold
     - 29.7
     - 22 (20.6)
     - 4
     - 22, 4
     - 7.25 GHz, level 1
     - 1.060, 1.248
     - 0.017, 0.041
   * - ss_hot
     - 28.9
     - 30 (28.5)
     - 4
     - 29, 4
     - 8 GHz, level 1
     - 0.788, 0.858
     - 0.0125, 0.031
   * - ff_hot
     - 34.6
     - 12 (11.8)
     - 3
     - 12, 3
     - 8 GHz, level 2
     - 0.503, 0.627
     - 0.0044, 0.012

The limit of 20 dB and the stretch goal of 26 dB are met at every corner (signoff run of .ci/run on a clean clone of e33b157, 182 to 218 CPU s a corner; the working runs before it gave the same codes and figures). The logic trains the least-squares trim at every corner and a weight within one code of the least-squares weight. At tt and ss_hot its weight lies one code above. That costs 0.5 dB at ss_hot against the 29.4 dB measured at the least-squares codes (signoff run of .ci/run on a clean clone of f73cba2), and at tt the suppression stays within 0.1 dB of the 32.9 dB measured there. The Vs trim's fixed resistor is 1 kohm with fingers of 12, 24 and 48 fins, so that the best trim code lies at 3 to 5 over the corners (design failure note "Vs pole trim best at the end of its range"). The fingers now carry much of the Vs path's signal, which costs linearity: hybrid_tb gives the Vs pair's compression as 7.1 % at tt and 5.5 % at ss_cold (2.0 % before), and the residue tied to our own symbols as 4.4 mV at tt and 3.0 mV at ss_cold, against 3 % and 4 mV planned. Both stand in ``signoff/pending``. The trim also moves the weight's null by 15 to 20 codes over its range. The lane keeps the reset trim code 4.

Noise
-----

A .noise run of the front end (``bench/frontend.py``: driver at a steady level, pads with the long route and the far end's 50 ohm and 150 fF, hybrid with the FIR taps, CTLE on the short setting, six slicers held in reset with their DACs as load) gives the differential noise at the slicer input over 1 MHz to 16 GHz. Contributors are ranked by integrating each device's own spectrum, because ngspice's integrated per-device totals for OSDI devices are wrong. The figures below are at the chain's reference codes (weight 32, tap 0 at 20, working runs of the run alone on the lane's netlists). The lane bench runs the same deck at its trained codes and prints the noise beside the model's eye at 1e-12 and the model's symbol error rate at that noise. These are model estimates at the simulated noise. The specification's ramp rows keep their own assumption of 0.6 mV rms.

=======  ===========  ========  ============  ======  ======  ============
corner   noise mVrms  dividers  load sources  CTLE    tails   degeneration
=======  ===========  ========  ============  ======  ======  ============
tt       5.22         38.2 %    19.2 %        14.3 %  11.9 %  8.3 %
ss_cold  5.95         39.6 %    19.7 %        11.4 %  12.1 %  8.5 %
ss_hot   4.98         37.7 %    18.2 %        16.1 %  10.4 %  8.2 %
ff_hot   4.11         35.6 %    18.1 %        19.5 %  10.8 %  7.8 %
=======  ===========  ========  ============  ======  ======  ============

The dividers, load sources, tails and degeneration are the hybrid's, which makes 84 to 88 % of the noise. At 5.2 mV rms a 1e-12 eye loses far more than the noiseless eyes hold: the lane bench at tt prints 5.23 mV, a model eye of -40.8 mV at 1e-12 and a model error rate of 10^-4.5 per symbol at its trained codes (working run). The aim of 4 mV rms at tt on the short setting is open (``noise`` in ``signoff/pending``).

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

Each block's shortest unit bench was run once outside CI at the crossings of the supply, temperature and passive ranges (``make crossed-corners``, ``bench/crossed.py``, transistors), and at the locked corners that they leave, with the same script. The 88 runs took 14479 CPU seconds. ss_cold_high is ss at 0 °C and 0.735 V, ff_hot_low is ff at 105 °C and 0.665 V, ss_cold_rc_low and ss_hot_rc_low are ss at 0.665 V with R and C at -15 %, and ff_hot_rc_high is ff at 0.735 V and 105 °C with R and C at +15 %. The targets are the block budgets of the plan. Every block runs and keeps its function there, and return loss keeps 12.4 dB or more. With the passives low at the slow corner the CTLE's level spacing and the hybrid's compression miss their targets (design failure notes "Level spacing lost with the passives low at the slow corner" and "Hybrid pairs compress with the passives low at the slow corner"), and the cases are listed in ``signoff/pending``. The hybrid, thr_dac and slicer rows come from a second run of the same script on those three benches alone, after the threshold DAC and the hybrid's Vs resistor changed (24 runs, 7035 CPU seconds, ``bench/crossed.py --benches hybrid_tb,thr_dac_tb,slicer_tb``). The threshold range, short with the first DAC (design failure note "Threshold range short with the passives low at the slow corner"), now reaches ±349 mV or more at every case. hybrid_tb at ss_cold_high stopped in an operating point of its weight sweep (trouble at iref, as at the locked corners now and then), so its figures, in parentheses, are not judged. The weight a at code 0 reads 2.47 to 2.49 at every case, above the plan's 2.45, since the Vs resistor went to 340 ohm.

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
     - smallest Vds margin mV
     - 50 or more
     - (61.2)
     - 31.73
     - 38.49
     - 63.25
     - 55.63
   * - hybrid (hybrid_tb)
     - compression V, Vs %
     - 3 or less
     - (1.537 / 1.455)
     - 3.991 / 3.579
     - 3.069 / 3.031
     - 2.299 / 2.298
     - 1.111 / 1.442
   * - hybrid (hybrid_tb)
     - weight step mV / a at codes 0, 63
     - 1.5 or less / 2.45, 3.4
     - (1.458 / 2.481 / none)
     - 1.361 / 2.490 / 3.508
     - 0.945 / 2.482 / 3.492
     - 1.099 / 2.481 / 3.485
     - 1.453 / 2.471 / 3.468
   * - ctle (ctle_tb)
     - level spacing at weight code 0 mV
     - 72 or more at ss
     - 83.81
     - 55.06
     - 38.09
     - 49.76
     - 70.03
   * - ctle (ctle_tb)
     - peaking long, short dB from the pad
     - 5, 2
     - 5.123 / 1.68
     - 4.039 / 1.431
     - 3.512 / 1.21
     - 4.665 / 1.729
     - 5.253 / 1.558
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
     - 191.2 / 1.741 / 0.3737
     - 185.6 / 1.641 / 0.2376
     - 196.6 / 1.908 / 1.14
     - 136.7 / 1.178 / 0.2986
     - 141.7 / 1.249 / 0.3841
   * - demux (demux_tb)
     - errors in 288 bits / setup, hold ps
     - 0 / positive
     - 0 / 68 / 72
     - 0 / 71 / 72
     - 0 / 69 / 71
     - 0 / 74 / 74
     - 0 / 72 / 75
   * - bias (bias_tb)
     - current of each output uA
     - \
     - 9.857
     - 9.257
     - 9.56
     - 10.48
     - 11.15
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

The lane (``ip/lane.sp``) holds every block of the data path in transistors, 2687 in all. ``bench/lane.py`` carries PAM4 both ways through the pads and the long ladder: the far end sends PRBS7 and our end PRBS15, with the far end's forwarded clock from the same timebase. Before the lane run it characterises the front end at the same corner (two chain runs, a clock table, a transmit timing run and two timing runs of the echo FIR), builds the model's pulse set, and runs one bring-up of the logic on the model (``tb/train.py``, Icarus through cocotb), whose trained codes the lane takes (see the README). The lane run starts from the operating point of the characterisation chain at the lane's own codes, with the bias and the FIR taps' references held there through the first 200 ps (design failure note "Bias kicked at the start of every chain and lane run"), and simulates 12 ns. Received symbols are read from rxd at the rising edges of rx_clk2g, and our symbols are decoded at the far end by a reference receiver. Errors count over the whole span after settling, at the latency that the slicer decisions and the sampling instant give, searched three symbols either way.

The eye is the receiver's. Slicers 0 to 2 sample the even symbols on clk and slicers 3 to 5 the odd ones on clkb, each clock at its own edges in the lane run plus its slicers' aperture. For each clock the height is the largest, over the sampling phase, of the smallest of the three openings at that phase, and the width is the run of phases over which all three are open, interpolated between the 32 scan points. The smaller clock's figures are the eye, and the bench prints each clock's and each eye's own figures beside them, with the trained instant's offset from each clock's eye centre. The model's eye uses the same definition on the same symbols and codes. The energy counts the supply and the power that the bench's clock and data sources deliver into the lane's ports.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure (lane bench, long route, transistors, signoff run of .ci/run on a clean clone of e33b157)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - errors both ways / symbols compared (limit 0 / 127 or more)
     - 0 / 143
     - 2 / 144
     - 0 / 144
     - 0 / 143
   * - received symbols compared, errors
     - 152, 0
     - 152, 2
     - 152, 0
     - 152, 0
   * - receiver's eye, height / width (limit 18 mV / 0.28 UI at ss_cold and ss_hot)
     - 41.8 mV / 0.31 UI
     - 28.2 mV / 0.24 UI
     - 26.4 mV / 0.31 UI
     - 27.4 mV / 0.42 UI
   * - eye on clk, on clkb: height mV / width UI
     - 41.8 / 0.37, 42.2 / 0.31
     - 28.2 / 0.24, 31.7 / 0.33
     - 34.8 / 0.33, 26.4 / 0.31
     - 27.4 / 0.48, 29.2 / 0.42
   * - trained instant from the eye's centre, clk, clkb (UI)
     - -0.059, -0.073
     - -0.069, -0.021
     - +0.017, +0.009
     - -0.050, -0.055
   * - the model's eye on the same symbols and codes / difference (limit 20 %)
     - 53.7 mV / 28.6 %
     - 64.0 mV / 127 %
     - 46.0 mV / 74 %
     - 33.9 mV / 23.6 %
   * - supply power + port power / energy (limit 0.8 pJ/bit at tt)
     - 13.75 + 0.07 mW / 0.43 pJ/bit
     - 10.68 + 0.07 mW / 0.34 pJ/bit
     - 10.69 + 0.07 mW / 0.34 pJ/bit
     - 17.88 + 0.07 mW / 0.56 pJ/bit
   * - slicer-input noise (mV rms) / the model's 1e-12 eye at it (mV) / log10 of its symbol error rate
     - 5.23 / -40.8 / -4.5
     - 6.21 / -58.7 / -3.9
     - 5.20 / -44.1 / -4.1
     - 4.16 / -33.6 / -4.2
   * - logic's codes: weight / taps, half / delay
     - 19 / 10, 7, 1, 0, 0 / 31
     - 8 / 3, 4, 1, 0, 0 / 53
     - 14 / 6, 1, 0, 0, 1 / 78
     - 19 / 11, 4, 0, 0, 1 / 46
   * - bring-up cycles, attempts
     - 51612, 1
     - 46200, 1
     - 42768, 1
     - 46860, 1
   * - CPU of the whole bench
     - 1508 s
     - 1454 s
     - 1401 s
     - 1456 s

The short route at tt (lane_short bench, same run) carries PRBS both ways with 0 errors in 152 received and 142 of our symbols. Its eye is 41.1 mV and 0.36 UI, the model's 61.7 mV (49.9 %), and it takes 0.44 pJ/bit, with weight 20, taps 7, 0, 0, 0, half 1 and delay 79, in 1490 CPU s.

Every bring-up trained at its first attempt, with the Vs trim at code 4. Both errors at ss_cold are received symbols, and all of our symbols decode right at the far end. At ss_cold the eye on clk is 0.24 UI wide, and the trained instant lies 0.069 UI before its centre. The model misses the transistor eye at every corner, most at the slow ones. The lane leaves 3.6 to 5.5 mV of echo after the taps where the model leaves 1.2 mV or less, the chain's cursor is 7 to 8 % larger than the lane's, and the lane's slicer input carries 6 to 26 mV rms that no fit in the far and our symbols removes, against 10 to 13 mV for the chain's own run (design failure note "Linear pulse set at the slow corners"). The echo that the chain leaves at the trained codes, with the taps at their measured delays, is 4.1, 8.4, 1.9 and 3.0 mV at tt, ss_cold, ss_hot and ff_hot (``chain_echo_residue_mV``). The noise figures are model estimates at the noise of the lane's own front end, given beside the specification's rows, which assume 0.6 mV rms. These rows are open in ``signoff/pending``. The eye below is drawn from the tt waveform of the run in the table after 2.5 ns, with each clock's mean sampling instant marked (``make plots-eye``).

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
