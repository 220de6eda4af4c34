# Tsunagi-duplex

Tsunagi-duplex is one end of a simultaneous bidirectional die-to-die lane for chiplets on a silicon interposer. It sends and receives PAM4 at 16 GBd at the same time on one differential pair, 32 Gb/s each way, over a short (1 dB) or a long (3 dB) route. The design is pre-layout, at transistor level on the ASAP7 predictive FinFET kit, for 0.7 V ±5 % and 0 to 105 °C. A resistor-transconductor hybrid separates the two directions: it forms 3V − 2Vs from the pad voltage V and the driver-side voltage Vs, so that our own outbound wave cancels and the inbound wave passes at twice its pad level. A four-tap echo FIR from our own symbols removes what the line and the far end reflect back.

```
 txd_msb/lsb[7:0] @ 2 GHz                                           far end (testbench)
   v                                                               0.45 Vppd PAM4, PRBS7
 ser2 (2:1, one divide-by-2) -> ser4 x2 (4:1 on ck4 0/90/180/270)  50 ohm + 150 fF per pin
   v                                   \--> echo_fir tap streams           ^
 sst_driver (PAM4, 25 ohm per side)                  |                     |
   v Vs                                              |                     |
 r = 25 ohm -- V (pad, 150 fF) ===== channel (RLGC ladder, 1 or 3 dB) =====+
   |           |                                     |
   v           v                                     v
 hybrid: dividers, V and Vs pairs 3:2, shared load <-- echo_fir (4 taps, lag 0..7, half-UI select)
   v
 ctle (short / long)
   v
 6 x slicer (StrongARM) <- thr_dac x6       clk_rx (8 GHz forwarded clock, 7-bit switched-load delay)
   v
 demux (1:4 per slicer) -> rxd[23:0] @ 2 GHz
```

## Results

All figures come from the `signoff run` of `.ci/run` on a clean clone unless the row names a unit bench (`signoff sim signoff/lane.toml BENCH --corner C`). "Transistors" and "schematic" name what was simulated; no model figure exists yet.

| figure | result | limit | source |
|---|---|---|---|
| channel loss at 8 GHz, long / short route | 3.10 / 1.05 dB | 3.0 to 3.2 / 1.0 to 1.1 dB | ngspice ac of the generated ladders, channel bench |
| pad return loss, worst DC to 8 GHz | 14.3 (tt), 12.2 (ss_cold), 11.8 (ss_hot), 15.2 (ff_hot) dB | 10 dB or more | schematic, termination bench |
| echo suppression with the hybrid's tt codes | 43.4 (tt), 23.5 (ss_cold), 22.9 (ss_hot), 21.0 (ff_hot) dB | 20 dB with the logic's weight | schematic, hybrid_tb; the row waits for the logic |
| PRBS both ways, long route, tt | not measured: the lane bench ends before its lane run | 0 errors in 127 symbols or more | transistors, lane bench |
| slicer-input eye, ss_cold and ss_hot | not measured | 18 mV and 0.28 UI | transistors, lane bench |
| energy at tt | not measured; the blocks' unit benches add up to about 14.7 mW (0.46 pJ/bit), a sum and not a lane figure | 0.8 pJ/bit | transistors, lane bench |
| slicer offset after trim | not built | 5 mV | transistors |
| model agreement, ramps, logic, flow | not built | see `signoff/pending` | model, logic |

The verdict of that run is `SIGNOFF OPEN`: every figure that fails stands in `signoff/pending` with its reason. Nothing is signed off yet.

Only `SIGNOFF PASS` from `signoff run` is signed off. Everything that is not met yet, and every part that is not built, is listed with its reason in `signoff/pending`, which CI prints.

## Set-up and use

The project needs the machine's `signoff` command (the sign-off tool: it runs the benches at the locked corners and holds each figure to the specification's limits; its last line is the verdict), ngspice 45 with OSDI, xschem, the ASAP7 kit in `$PDK_ROOT/asap7`, GNU make and Python 3.11 with NumPy, SciPy, scikit-rf, matplotlib and pytest. `.ci/run` installs the packages and runs everything.

| command | what it does |
|---|---|
| `make && signoff sim signoff/lane.toml lane --corner tt` | builds the netlists and channel ladders and runs the transistor lane at the typical corner |
| `make test` | runs the project's own tests (measurements, channel model, bench command line) |

`bash .ci/run` does both, then `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## How the lane bench finds its codes

The logic that trains the lane is not built yet. Until it is, `bench/lane.py` finds the hybrid weight, the Vs trim, the FIR taps and lag, the six thresholds and the clock delay by a search on block runs at the same corner inside the same bench run: three short probe runs of the lane at different weight, tap and delay codes, a least-squares fit of the inbound and echo responses at the slicer input, a bank of slicers that measures the threshold step, and the clock edge of the probe runs against the eye centre. `signoff/pending` keeps this open as `lane-codes-from-logic`.

## Tree

| folder | contents |
|---|---|
| `ip/` | blocks as hand-written SPICE, one block a file, and `lane.sp` above them |
| `ip/leaf/` | leaf cells as xschem schematics, with the project's nfet and pfet symbols |
| `bench/` | unit testbenches (ngspice decks), the lane bench `lane.py`, its measurements `measure.py` and code search `search.py`, behavioural stand-ins |
| `model/` | `channel.py`, the interposer lines as RLGC ladders |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and `pending` |
| `tests/` | pytest tests; `cases/` holds inputs written for them |
| `doc/` | datasheet, design review table, logic rules, design failure notes, plots |

## Documents

- `doc/datasheet.rst`: ports, levels, block figures and results.
- `doc/design_review.rst`: each finding of the design reviews, its fix and the run that covers it.
- `doc/channel.rst`: the interposer line model.
- `doc/logic.rst`: rules for the logic that is still to be built.
- `doc/failures/`: one note for each design failure met, with its cause and fix.

scikit-rf, NumPy, SciPy, matplotlib and pytest are taken from the Python package registry by name. No reference document or outside data set is kept in the tree. The two papers that the design starts from are "A 20Gb/s Bidirectional Transceiver Using a Resistor-Transconductor Hybrid" (ISSCC Digest of Technical Papers, paper 28.4) and "Energy Efficient Voltage-Mode Simultaneous Bidirectional Transceiver for Serial Links".
