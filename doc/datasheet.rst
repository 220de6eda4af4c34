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
slicer input, short peaking    residue after the taps      main cursor 57.9 mV a unit of far-end amplitude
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
     - inbound gain pad to CTLE output at DC, 8 GHz / weight a at codes 0, 32, 63 / null code (hybrid_tb)
     - 0.905, 1.656 / 2.429, 2.934, 3.423 / 37.4
     - 1.112, 1.846 / 2.435, 2.941, 3.431 / 46.2
     - 0.643, 1.187 / 2.430, 2.929, 3.413 / 28.5
   * - hybrid
     - output CM V / smallest Vds margin mV / compression V, Vs % / own-symbol residue mV / weight step mV / CMFB phase margin deg / power mW (hybrid_tb)
     - 0.461 / 61.9 / 2.00, 1.99 / 1.67 / 1.60 / 120.6 / 1.95
     - 0.438 / 27.0 / 2.20, 2.01 / not measured / 1.78 / 120.0 / 1.54
     - 0.486 / 62.4 / 1.81, 1.97 / 1.32 / 1.25 / 122.3 / 2.65
   * - ctle
     - DC gain dB / peaking long, short dB from the pad / output CM V / level spacing at weight code 0 mV / compression % / power mW (ctle_tb)
     - 4.07 / 5.04, 1.71 / 0.511 / 71.8 / 1.33 / 1.38
     - 5.37 / 4.11, 0.93 / 0.472 / 87.4 / 1.72 / 1.16
     - 2.15 / 5.20, 2.12 / 0.548 / 51.4 / 0.96 / 1.69
   * - slicer
     - clock to q ps (20 mV) / 5 mV resolved ps / kickback mV (slicer_tb, first lane)
     - 16.5 / 19.4 / 1.78
     - 20.3 / 24.1 / 1.41
     - 14.5 / 16.8 / 1.85
   * - thr_dac
     - step at the slicer input mV / range at ±127 mV (slicer_tb, first lane)
     - 2.34 / ±300
     - 2.46 / ±329
     - 2.04 / +259, -265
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

At ss_hot the hybrid keeps 34.1 mV of Vds margin and the CTLE 60.8 mV of level spacing at weight code 0 (hybrid_tb, ctle_tb). The clock receiver's delay there is 150.6 ps at code 0 and its largest measured step 1.96 ps; codes 126 and 127 lose clock pulses while the line starts and are not measured (clk_rx_tb). The demultiplexer's outputs change twice a word: slots 0 and 1 change together 109 to 150 ps after a rising edge of rx_clk2g, and slots 2 and 3 together 105 to 132 ps before the next one (demux_tb, every corner).

Misses at the block level are open and listed in ``signoff/pending``: the hybrid's Vds margin at the slow corners, its weight step at tt and ss_cold, the CTLE's level spacing at ss_hot and its peaking at the slow corners, and the clock receiver's top codes at ss_hot.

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

The lane (``ip/lane.sp``) holds every block of the data path in transistors, 2647 in all. ``bench/lane.py`` carries PAM4 both ways through the pads and the long ladder: the far end sends PRBS7 and our end PRBS15, with the far end's forwarded clock from the same timebase. Before the lane run it characterises the front end at the same corner (two chain runs, a clock table and a transmit timing run) and sets every code by a least-squares solve on the chain's pulses (see the README). The lane run starts from the blocks' operating points and simulates 12 ns. Received symbols are read from rxd at the rising edges of rx_clk2g, and our symbols are decoded at the far end by a reference receiver. Errors count over the whole span after settling, at the latency that the slicer decisions and the sampling instant give, searched three symbols either way.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure (lane bench at tt, long route, transistors, in the sign-off run of CI on a clean clone)
     - result
     - limit
   * - errors both ways / symbols compared
     - 0 / 143
     - 0 / 127 or more
   * - received symbols compared, errors
     - 152, 0
     -
   * - our symbols decoded at the far end, errors
     - 143, 0
     -
   * - smallest slicer-input eye, height / width
     - 46.0 mV / 0.31 UI
     - 18 mV / 0.28 UI at ss_cold and ss_hot
   * - the pulse model's eye on the same symbols and codes / difference
     - 49.3 mV / 7.1 %
     - 20 %
   * - supply power / energy
     - 14.0 mW / 0.44 pJ/bit
     - 0.8 pJ/bit
   * - CPU of the whole bench
     - 1308 s
     -

The codes of that run were weight 27, taps 2, 6, 0, -1 with the half select off, thresholds -71, -1, 69, -77, -6, 64, delay code 79, Vs trim 4 and the CTLE's short peaking. The slow and fast corners are not simulated in transistors yet, so the eye rows, which the specification holds at ss_cold and ss_hot, are open. The eye below is drawn from the waveform of that run after 2.5 ns (``make plots-eye``); the small bumps near 38 ps and 100 ps are the slicers' kickback right after their sampling instants.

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
     - 204
     - 1
   * - thr_dac
     - 30
     - 6
   * - slicer
     - 25
     - 6
   * - hybrid
     - 79
     - 1
   * - sst_driver
     - 36
     - 1
   * - bias
     - 13
     - 1
   * - ctle
     - 9
     - 1
   * - lane
     - 2647
     - 

The counts come from ``make cost`` (``bench/cost.py``), which reads the built netlists. The same script timed a 1 ns slice of the lane at ss_cold with mid-range codes: 98.3 CPU seconds, 37.1 ms a transistor for each simulated ns under the 2 ps step cap.
