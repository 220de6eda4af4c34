Interposer channels
===================

The lane is characterised over two routes of the same line, a long one and a short one. Each
route is a copper microstrip in the oxide of the silicon interposer, drawn over a ground plane
on a lower metal. The two routes differ only in length. The differential pair is modelled as
two identical uncoupled lines, each referenced to ground, so the differential figures equal
the single-ended ones per line. These are the project's own models, and no compliance with a
standard is claimed. Pads are not part of the channel. A bench that needs them adds 150 fF per
pin at each end.

Geometry
--------

=============================  ===========
Parameter                      Value
=============================  ===========
Line width                     3.5 um
Line thickness                 0.65 um
Oxide height, line to ground   1.4 um
Ground plane thickness         2.0 um
Oxide relative permittivity    3.9
Oxide loss tangent             0.002
Copper resistivity             17.2 nohm m
=============================  ===========

Line model
----------

The capacitance and the external inductance follow from the quasi-static impedance and
effective permittivity of the microstrip, with the strip thickness included (Hammerstad and
Jensen, "Accurate Models for Microstrip Computer-Aided Design", IEEE MTT-S 1980). The line
alone gives 41.3 ohm and an effective permittivity of 2.89.

The series impedance is the DC resistance of the strip plus two skin terms. The strip is
treated as a slab that carries its current on the face toward the plane. The plane is a slab
of its own thickness over a return width of 10.6 um, which is the width that would carry the
image current of the strip uniformly. Only the rise of the plane's resistance above DC is
kept, because the DC return spreads across the whole plane. The internal inductance of both
slabs is part of the line's inductance, and it is large for a strip this thin, so the
characteristic impedance falls toward 50 ohm only above 8 GHz.

The shunt admittance is the capacitance with a constant loss tangent. Part of the field is in
air, so the wave sees an effective loss tangent of 0.00176.

The per-unit-length values of the continuous line are listed below. At 1 MHz the skin depth
is a hundred times the strip thickness, so R and L there are their DC values, and G is zero at
DC.

==============================  =========  =========  =========
Quantity                        1 MHz      8 GHz      24 GHz
==============================  =========  =========  =========
R (ohm/mm)                      7.560      9.344      13.59
L (pH/mm)                       391.1      355.2      328.5
G (uS/mm)                       0.0015     12.15      36.46
C (fF/mm)                       137.4      137.4      137.4
Characteristic impedance (ohm)  2960       54.0       49.8
==============================  =========  =========  =========

These values come from the model's ``rlgc`` function.

Ladder
------

Each line is written for ngspice as a ladder of symmetric sections made of plain R, L and C
elements. A series arm holds the DC resistance, the external inductance and three parallel
R-L branches for the skin terms. A shunt arm holds the capacitance and three series R-C
branches for the dielectric loss. The branch corners and values are fitted together to the
continuous line from 100 MHz to 24 GHz. The R-L corners are 5.4, 35.8 and 213 GHz and match
the series impedance within 0.05 %. The R-C corners are 0.15, 1.5 and 15.8 GHz and match the
conductance within 10 %, which moves the loss by less than 0.01 dB. Each section is at most a
tenth of a wavelength at 24 GHz, which gives 7 sections for the long route and 3 for the
short one. The ladder is not finer than that, to keep the transistor lane cheap. LTRA is not
used because it stalls, and TXL and CPL are not used because their ac analysis is invalid.

The channel carries no process corner, so its elements are never multiplied by ``rspread``
or ``cspread``.

``make channels`` writes ``build/channel/channel_long.sp`` and ``build/channel/channel_short.sp``.
Each defines ``channel_long_line`` (or ``channel_short_line``) for one line and the
differential subcircuit below.

=========  ===============================
Pin        Function
=========  ===============================
``inp``    positive input, near end
``inn``    negative input, near end
``outp``   positive output, far end
``outn``   negative output, far end
=========  ===============================

``make plots-channel`` draws the insertion loss (``doc/img/channel_loss.png``) and the
input impedance (``doc/img/channel_zin.png``) of both routes, continuous line and ladder.

Routes
------

Loss and input impedance are taken between 50 ohm ports without pads. The input impedance is
the magnitude per pin with the far end in 50 ohm. The delay is the phase delay of the line at
8 GHz, from the imaginary part of its propagation constant.

=================================  =========  =========  ================================================
Figure                             Long       Short      Run
=================================  =========  =========  ================================================
Length (mm)                        4.18       1.36       model constants
Ladder sections                    7          3          ``make channels``
Delay at 8 GHz (ps)                30.1       9.8        continuous line in scikit-rf
Insertion loss at DC (dB)          2.39       0.85       continuous line in scikit-rf
Insertion loss at 8 GHz (dB)       3.084      1.045      continuous line in scikit-rf
Insertion loss at 8 GHz (dB)       3.100      1.051      ngspice ac of the generated ladder, channel bench
Input impedance at DC (ohm)        81.6       60.3       ngspice operating point of the ladder, channel bench
Input impedance at 8 GHz (ohm)     57.3       61.3       ngspice ac of the generated ladder, channel bench
Input impedance at 8 GHz (ohm)     56.8       61.1       continuous line in scikit-rf
=================================  =========  =========  ================================================

The round trip of the long route is 60.2 ps, or 0.96 UI at 16 GBd.

Verification
------------

The ``channel`` bench of the ``lane`` configuration (``signoff sim signoff/lane.toml channel
--corner tt``) runs the ladders in ngspice and prints the figures below. The loss rows hold the
long route to 3.0 to 3.2 dB and the short route to 1.0 to 1.1 dB at 8 GHz.

======================  =============================================
Figure                  Meaning
======================  =============================================
``long_loss_dB``        insertion loss at 8 GHz, long route
``short_loss_dB``       insertion loss at 8 GHz, short route
``long_zin_dc_ohm``     input impedance at DC, long route
``long_zin_8g_ohm``     input impedance at 8 GHz, long route
``short_zin_dc_ohm``    input impedance at DC, short route
``short_zin_8g_ohm``    input impedance at 8 GHz, short route
======================  =============================================

The channel tests compare the ladder's response to a one-UI pulse of 1 V with 15 ps linear
edges, from a transient in ngspice, with an inverse FFT of the continuous line's S21. The peak
must agree within 5 % and the peak time within 3 ps. The top of the pulse is nearly flat, so
the peak time is taken midway between the half-height crossings. A line with twice the loss
in dB must fail the same comparison.

=======================  ==========  ==========
Pulse response           Long        Short
=======================  ==========  ==========
Peak, ladder (mV)        375.2       451.5
Peak, line (mV)          376.4       451.7
Peak, twice the loss     276.0       405.6
Peak time, ladder (ps)   88.07       68.06
Peak time, line (ps)     87.83       68.13
=======================  ==========  ==========

The tests also check the reflection of 50 ohm in parallel with 150 fF against 50 ohm, which
must read 0.185 at 8 GHz, and the bench's own measurement on a resistive attenuator of
6.02 dB.
