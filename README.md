# Tsunagi-duplex

Tsunagi-duplex is one end of a simultaneous bidirectional die-to-die lane for chiplets on a silicon interposer. It sends and receives PAM4 at 16 GBd at the same time on one differential pair, 32 Gb/s each way, over a short (1 dB) or a long (3 dB) route. The design is pre-layout, at transistor level on the ASAP7 predictive FinFET kit, for 0.7 V ±5 % and 0 to 105 °C. A resistor-transconductor hybrid separates the two directions: it forms aV − 2Vs from the pad voltage V and the driver-side voltage Vs, so that our own outbound wave cancels and the inbound wave passes. A four-tap echo FIR from our own symbols removes what the line and the far end reflect back.

```
 txd_msb/lsb[7:0] @ 2 GHz                                            far end (testbench)
   v                                                                0.45 Vppd PAM4, PRBS7
 ser2 (2:1, one divide-by-2) -> ser4 x2 (4:1 on ck4 0/90/180/270)   50 ohm + 150 fF per pin
   v                                 \--> retimed bits                      ^
 sst_driver (PAM4, 25 ohm per side)            |                            |
   v Vs                                        v                            |
 r = 25 ohm -- V (pad, 150 fF) ====== channel (RLGC ladder, 1 or 3 dB) =====+
   |           |                               |
   v           v                               v
 hybrid: dividers, V and Vs pairs, shared load <-- echo_fir (4 taps at lags 0..3 UI, half-UI select)
   v
 ctle (short / long peaking, two stages)
   v
 6 x slicer (StrongARM) <- thr_dac x6       clk_rx (8 GHz forwarded clock, 7-bit binary switched-load delay)
   v
 demux (1:4 per slicer, four 2 GHz phases) -> rxd[23:0] @ 2 GHz
```

## Results

"Transistors", "schematic" and "model" name what was simulated. Each figure names the bench that made it. Figures of the lane, lane_short and hybrid benches come from working runs of `signoff sim` on commit e785c28, run at once on the machine, and those of the logic bench from a working run of `python3 tb/run.py` on the same commit beside them. Figures of the termination and channel benches and of the front-end unit benches come from the `signoff run` of `.ci/run` on a clean clone of commit 77afa06, whose sources differ from the present ones in the logic's lag search and echo loop (`rtl/tsu_train.sv`), the logic bench's cases (`tb/cases.py`), documents, `signoff/pending` and the help text of `tb/train.py`, none of which those benches read. The slicer bench's figure comes from a working run, because that bench is not registered, and the other block figures come from the unit benches listed in the datasheet.

| figure | result | limit | source |
|---|---|---|---|
| PRBS both ways, long route, logic's codes | errors: 2 at tt, 1 at ss_cold, 0 at ss_hot, 3 at ff_hot, all in received symbols (152 compared); none in our 143 or 144 symbols decoded at the far end | 0 errors in 127 symbols or more | transistors, lane bench |
| PRBS both ways, short route, logic's codes, tt | 0 errors in 152 received and 142 of our symbols | 0 errors in 127 symbols or more | transistors, lane_short bench |
| receiver's slicer-input eye, long route, height / width (the smaller clock's common opening of the three eyes) | 30.9 mV / 0.47 UI at tt, 36.8 mV / 0.38 UI at ss_cold, 35.2 mV / 0.43 UI at ss_hot, 23.9 mV / 0.51 UI at ff_hot | 18 mV and 0.28 UI at ss_cold and ss_hot | transistors, lane bench |
| energy at tt | 0.44 pJ/bit (13.94 mW from the supply and 0.07 mW into the clock and data ports) | 0.8 pJ/bit | transistors, lane bench |
| model against transistors, receiver's eye height | 115.1 % at tt, 86.0 % at ss_cold, 69.9 % at ss_hot, 64.2 % at ff_hot (0.4 % on the short route at tt) | 20 % | model (pulses from the chain) and transistors, lane bench |
| slicer-input noise, 1 MHz to 16 GHz, short setting | 5.36 mV rms at tt (5.17, 5.22 and 4.90 at ss_cold, ss_hot and ff_hot), 86 to 90 % from the hybrid; at the lane's trained codes 5.02 mV rms at tt, where the model's 1e-12 eye is -37.6 mV | 0.6 mV assumed by the ramp rows; 4 mV aimed at | .noise of the front end (ctle_tb, schematic) and model, lane bench |
| front-end unit benches: CTLE Vds margin / step linearity / level spacing; hybrid Vds margin on pairs, tails, loads | CTLE 29.4 mV (ff_hot) / 13.8 % (ss_cold) / 69.6 mV (ff_hot); hybrid 54.8, 48.9 and 42.0 mV (ss_hot) | 50 mV / 3 % / 72 mV; 50 mV | schematic, ctle_tb and hybrid_tb at every corner, held by goals |
| lane size | 2687 transistors | 3000 or fewer, 2500 aimed at | `bench/cost.py` |
| channel loss at 8 GHz, long / short route | 3.10 / 1.05 dB | 3.0 to 3.2 / 1.0 to 1.1 dB | ngspice ac of the generated ladders, channel bench |
| pad return loss, worst DC to 8 GHz | 14.2 (tt), 12.3 (ss_cold), 12.0 (ss_hot), 14.6 (ff_hot) dB | 10 dB or more | schematic, termination bench |
| echo suppression, worst DC to 8 GHz and over the four outbound levels, fixed 50 ohm at 0.35 V | 30.5 (tt), 28.7 (ss_cold), 28.8 (ss_hot), 33.5 (ff_hot) dB | 20 dB (26 dB stretch) | schematic, hybrid bench, the least over the weights and Vs trims that the logic's weight-only bring-up trains on the bench's own pulse set with the forwarded clock at 0, 2, 4 and 6 UI |
| slicer offset after trim, 16 seeds | 20.7 mV at tt (raw 66.3 mV); other corners not run | 5 mV | transistors, slicer bench, working run (not registered: 4725 CPU s a corner) |
| logic bench | 323 cases, 0 failures, 59 listed misses, 0 unknown output bits after reset, 715 CPU s beside working runs of the lane and hybrid benches; on the lane's measured loop the cursor lies at lags 29 to 45 of the searched 13 to 60, and the lane's tt set trains with the forwarded clock at every UI of a word and at six far-end offsets | 0 failures, 4 cases or more, 0 unknown bits | logic on the model |
| ramps | failing where measured: at four of the five ramp ends that trained, the logic's codes gave 1e-12 eyes of -36.7 to 0.0 mV (0 to 0.077 UI), and at the fifth 10.6 mV (0.281 UI); no whole ramp has run, because the model bench stopped in characterisation at one end or more in every run (tt, ss_cold and ff_hot; ss_hot not run), and it is not registered | 4 mV and 0.08 UI at 1e-12 | model, working runs of the model bench (the tt run with an earlier version of it), datasheet, Ramps |
| flow | not built | see `signoff/pending` | logic |

Every figure that fails stands in `signoff/pending` with its reason, so the verdict of the sign-off run is `SIGNOFF OPEN`. Nothing is signed off yet.

## Sign-off

The project needs the machine's `signoff` command, the sign-off tool: it runs the benches at the locked corners and holds each figure to the specification's limits, and its last line is the verdict. Only `SIGNOFF PASS` from `signoff run` is signed off. Everything that is not met yet, and every part that is not built, is listed with its reason in `signoff/pending`, which CI prints.

## Set-up and use

The project needs `signoff`, ngspice 45 with OSDI, xschem, Icarus Verilog, the ASAP7 kit in `$PDK_ROOT/asap7`, GNU make and Python 3.11 with a shared libpython, which cocotb loads. Before anything else, `make` creates a virtual environment in `build/venv` with the host's `python3` and installs the Python packages that the project uses (NumPy, SciPy, scikit-rf, matplotlib, pytest, cocotb) into it from the package registry by name. Every recipe runs with `build/venv/bin` first on PATH, so the `python3` of a bench command is the environment's.

| command | what it does |
|---|---|
| `make lane-tt` | sets up, builds the netlists and channel ladders, and runs the transistor lane at the typical corner |
| `make test` | sets up, builds, and runs the project's own tests (measurements, chain identification, model, channel model, bench command line) |

`bash .ci/run` runs as root and needs nothing in HOME. It installs the distribution packages whose tools are not on PATH (make, rsync, Icarus Verilog, Verilator, g++), so that builds already on the machine are used first, and it stops with a one-line message where signoff, xschem, ngspice with OSDI or the kit is missing. It then does both of the above, runs `signoff run` on every configuration in `signoff/`, prints after each run a table of every bench's CPU seconds as the bench printed them and its wall seconds from its log, and prints `signoff/pending`. `make cost` prints the transistors of each block and times a 1 ns slice of the lane at ss_cold.

## How the lane bench finds its codes

`bench/lane.py` characterises the front end at the bench's own corner, builds the model's pulse set from it, trains the logic on that model and runs the transistor lane with the logic's codes. Two PRBS runs of the front-end chain (driver, hybrid with four FIR taps, CTLE, six slicers with their DACs clocked by the clock receiver behind the forwarded clock's route, pads, channel and far end) at two weight codes give the inbound, echo, weight and tap pulses by least squares, with each far level's own cursor and first post-cursor, the compression of the slicer input and the offset that moves with the weight, and the six slicers' own decisions give the threshold step and each slicer's offset. Two short runs of the real echo FIR give each tap's delay with the half select off and on. A clock-table run gives how the sampling instant moves with the delay code, anchored to the chain's own clock edges, a run of the transmit path gives the timing of our symbols, and a run of the demultiplexer that of the received words, so that the link model closes the logic's loops with the lane's own loop latency. `tb/train.py` then runs one bring-up of the logic (`rtl/`) in Icarus through cocotb on the link model with that pulse set, and the lane takes the weight, taps, half select, thresholds and delay that the logic reports as trained. A bring-up that ends in a failure code is started again through the control register, twice at most, as the link's firmware does; the bench prints the attempts, and a third failure, or a code at a DAC end, fails the bench with its codes. Beside the lane run a .noise run of the front end at the trained codes gives the slicer-input noise, printed with the model's 1e-12 eye and error rate at that noise. The Vs trim is fixed at code 4, and both routes run the CTLE's short peaking (see `ctle-long-setting` in `signoff/pending`). While the bench runs it writes a line to stderr as each run starts and ends, and the lane run's simulated time every nanosecond, which signoff keeps in the run's `command.log` (for `make lane-tt`, `build/signoff/lane/spec/lane/tt/command.log`).

## Tree

| folder | contents |
|---|---|
| `ip/` | blocks as hand-written SPICE, one block a file, and `lane.sp` above them |
| `ip/leaf/` | leaf cells as xschem schematics, with the project's nfet and pfet symbols |
| `bench/` | unit testbenches (ngspice decks), the lane bench `lane.py`, its characterisation chain `chain.py`, the FIR timing and noise runs `frontend.py`, the hybrid bench `hybrid.py`, measurements `measure.py`, the cost script `cost.py` |
| `model/` | `channel.py`, the interposer lines as RLGC ladders; `pulses.py`, pulse sets and their files; `stateye.py`, the statistical eye; `link.py`, the symbol-rate engine that the logic bench drives |
| `rtl/`, `tb/` | the logic in SystemVerilog and its cocotb bench |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and `pending` |
| `tests/` | pytest tests; `cases/` holds inputs written for them, `faults/` the planted test bugs |
| `doc/` | datasheet, design review table, channel and logic documents, design failure notes, plots |

## Documents

- `doc/datasheet.rst`: ports, levels, block figures and results.
- `doc/design_review.rst`: each finding of the design reviews, its fix and the run that covers it.
- `doc/channel.rst`: the interposer line model.
- `doc/logic.rst`: the logic, its bring-up and its bench.
- `doc/failures/`: one note for each design failure met, with its cause and fix.

No reference document or outside data set is kept in the tree. The two papers that the design starts from are "A 20Gb/s Bidirectional Transceiver Using a Resistor-Transconductor Hybrid" (ISSCC Digest of Technical Papers, paper 28.4) and "Energy Efficient Voltage-Mode Simultaneous Bidirectional Transceiver for Serial Links".
