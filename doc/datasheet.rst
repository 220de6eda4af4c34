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
fir_c0..fir_c3[5:0]                    in     echo taps, sign-magnitude (bit 5 = negative)
fir_lag[2:0], fir_half                 in     first tap's lag after the weight's cursor (0 to 7 UI), half-UI select
thr0..thr5[7:0]                        in     thresholds, sign-magnitude (bit 7 = negative)
ckdly[6:0]                             in     receive clock delay
txrst, rxrst                           in     asynchronous resets, high active; txrst is synchronised to ck4 in ser2
iref                                   in     10 uA bias reference from the SoC
=====================================  =====  ==================================================================

``vdd`` and ``vss`` lead the lane's port list because ngspice reads a node far down a long port list as a parameter of the same name (see ``doc/failures/lane-supply-port.rst``).

Codes are static while the lane runs. PAM4 levels are sent as 2·msb + lsb, so the logic applies the Gray map.

Levels
------

Differential peak-to-peak, long route, typical corner, as planned. The measured figures of the blocks follow.

=============================  ==========================  ==========================
point                          outbound                    inbound
=============================  ==========================  ==========================
far-end launch into 100 ohm    \                           0.45 V (testbench)
pad V                          0.45 V                      about 0.32 V main cursor
node Vs                        0.68 V                      half of the pad inbound
hybrid output                  residue                     about 0 dB from the pad
slicer input                   residue                     outer levels near ±135 mV
=============================  ==========================  ==========================

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 14 38 16 16 16

   * - block
     - figure (unit bench, transistors)
     - tt
     - ss_cold
     - ff_hot
   * - sst_driver
     - pad swing, mVppd / level linearity / output ohm per side / power mW (sst_driver_tb)
     - 453 / 0.994 / 25.1 / 8.72
     - 403 / 0.993 / 30.0 / 6.53
     - 510 / 0.995 / 21.4 / 11.45
   * - hybrid
     - suppression dB at weight 32, Vs trim 4 / inbound gain dB at DC and 8 GHz (hybrid_tb)
     - 43.4 / -0.54, -2.26
     - 23.5 / -0.16, -1.34
     - 21.0 / -1.67, -3.51
   * - hybrid
     - output CM V / smallest Vds margin mV / compression % / power mW (hybrid_tb)
     - 0.451 / 24.9 / 6.6 / 2.09
     - 0.428 / 14.0 / 6.4 / 1.74
     - 0.474 / -4.7 / 6.7 / 2.62
   * - ctle
     - DC gain dB / peaking long, short dB / output CM V / power mW (ctle_tb)
     - -1.68 / 5.12, 2.07 / 0.492 / 1.39
     - -0.91 / 4.45, 1.55 / 0.437 / 1.26
     - -2.50 / 4.93, 2.17 / 0.551 / 1.52
   * - slicer
     - clock to q ps (20 mV) / 5 mV resolved ps / kickback mV (slicer_tb)
     - 16.5 / 19.4 / 1.78
     - 20.3 / 24.1 / 1.41
     - 14.5 / 16.8 / 1.85
   * - thr_dac
     - step at the slicer input mV / range at ±127 mV (slicer_tb)
     - 2.34 / ±300
     - 2.46 / ±329
     - 2.04 / +259, -265
   * - clk_rx
     - delay code 0 / range / largest step / duty error, ps (clk_rx_tb)
     - 123.7 / 170.8 / 1.49 / 1.11
     - 145.7 / 227.3 / 2.00 / 4.57
     - 111.1 / 133.2 / 1.15 / 1.16
   * - demux
     - errors in 96 bits / setup margin ps / power uW (demux_tb)
     - 0 / 70 / 88
     - 0 / 68 / 72
     - 0 / 70 / 113
   * - bias
     - current of each output uA / power uW (bias_tb)
     - 10.005 / 49
     - 9.257 / 44
     - 11.148 / 56

Misses at the block level are open: the hybrid's compression (6.4 to 6.7 % against 1 %) and Vds margin (below 50 mV), the clock receiver's duty error at ss_cold with code 127, and the CTLE's compression of 2.3 % at ss_hot.

Termination
-----------

The pad's differential return loss with the driver at an inner level, the hybrid at weight 32 and Vs trim 4, and the 150 fF pads (termination bench, schematic) is 14.3 dB at tt, 12.2 dB at ss_cold, 11.8 dB at ss_hot and 15.2 dB at ff_hot, worst at 8 GHz in every case. The limit is 10 dB.

Channels
--------

See ``doc/channel.rst``. The long route loses 3.10 dB and the short route 1.05 dB at 8 GHz between 50 ohm ports (channel bench, ngspice ac of the generated ladders).

.. image:: img/channel_loss.png

.. image:: img/channel_zin.png

Lane
----

The lane (``ip/lane.sp``) holds every block of the data path in transistors, about 6100 in all, and ``bench/lane.py`` carries a PRBS7 PAM4 sequence both ways through the pads and the long ladder, with the far end and the forwarded clock from the same timebase. Its measurements are in ``bench/measure.py`` and tested in ``tests/test_measure.py``.

On behavioural stand-ins for every block (``--standin`` with all eleven blocks, tt, a working run of the bench before its threshold-step bank and start state were added), the bench closed with no errors over 166 received symbols and 149 symbols decoded at the far end, an eye of 18.4 mV and 0.47 UI at the slicer input, and codes found by its own search (weight 25, thresholds at ±33 codes, delay code 53). This checks the bench, the far-end decode and the measurements. It is not a transistor figure.

The transistor lane has not produced figures yet. In the CI run the bench ended before its lane run, and in working runs ngspice stopped some runs with "timestep too small" (``doc/failures/lane-start.rst``). A 12 ns run costs about an hour of CPU (``doc/failures/simulation-cost.rst``), so CI simulates the lane at tt only for now.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - block
     - transistors in the lane
   * - echo_fir
     - 3126
   * - demux
     - 916
   * - ser2, ser4 x2
     - 680, 2 x 236
   * - clk_rx
     - 459
   * - thr_dac x6, slicer x6
     - 6 x 30, 6 x 25
   * - hybrid, sst_driver, bias, ctle
     - 79, 36, 13, 5
