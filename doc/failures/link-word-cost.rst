Symbol-rate link too slow for the logic bench
=============================================

A bring-up through the cocotb bench calls the link engine about 100 000 times, once for each 2 GHz word, so a call must cost a few tens of microseconds. The first engine took 145 µs of CPU a word over 4000 words on the synthetic tt long pulse set with least-squares codes.

Cause. Every call interpolated both pulse tables at eight jittered instants, read the far PRBS, drew its noise and jitter and added the offsets, about thirty small NumPy operations of a few microseconds each. Only the echo depends on the symbols given in that call.

Fix. Everything that does not depend on our own symbols (the inbound sum, offsets, noise, jitter and drift, the echo rows and where they read) is computed ahead for a run of words, and a call adds the echo and slices. The run is dropped when a weight, tap, half select, delay or Vs trim code changes, while threshold codes apply at once. Noise and jitter are drawn in fixed blocks of 1024 words, so a seed gives the same decisions whenever the codes change. A call now costs about 18 µs (25 µs with an external far end), and a weight change on every word about 220 µs.

Whole bench
-----------

With the faster call the whole bench still took 3348 s of CPU for its 131 cases. The driver woke at every 2 GHz edge and called the engine once for each end, and Icarus simulated all 16 ends at every edge. A cProfile run of four sweep bring-ups on that bench (52 s of CPU for 40 µs of simulated time) counted 18 s in the driver, 11 s of it in 323 000 link calls, and left the remainder to Icarus.

Cause. The cost grew with the number of wake-ups and with the number of ends, and the simulator's own share was larger than the engine's.

Fix. The bench wakes once a clk1g cycle and exchanges two words an end each way through a shim in tsu_bench, with the logic's own 2:1 stages and FIFO still in the simulated path.

* The shim keeps the last two tx words of every end and raises ``exchange`` at the tx_clk2g falling edge after clk1g rises, when none of its signals change. The bench reads the pair and writes the next two rx words, and the shim presents the first at the next tx_clk2g rising edge and the second one edge later, where the former driver wrote them.
* Our word launched at the edge before a wake-up is not yet known when the second decision is due. The engine therefore takes our words one call late, which leaves every symbol on the line where it was, because with the bench's latencies (2 words out, 4 words back) the decisions read our symbols several words behind the newest. The engine checks this on every decision and stops if a decision would read a symbol that has not been sent. The word before the first one after a new set of links is dropped.
* The ``Links`` group holds the history and prepared words of every end in shared arrays and decides a pair of words for all ends in one NumPy pass. Each end keeps its own seed, codes and prepared runs, and with pulse sets of equal length the decisions are exactly those of its own ``Link`` called alone.
* The cases run under Verilator and the reset test stays on Icarus, which keeps unknown bits that a two-state simulator would hide. The cocotb runner makes every signal public (``--public-flat-rw``), which cost 114 µs a clk1g cycle with one end out of reset. With only the top level public the model takes 10 µs a cycle with one end running and 32 µs with all 16. Procedural loops are kept as loops (``--unroll-count 1``). On the version of the logic with the larger training block this cut the build from 211 s to 78 s of CPU, and a cycle of 16 ends out of reset from 102 µs to 83 µs. One Verilator warning is waived (WIDTHEXPAND in the occupancy counter's lag index), and the build is limited to two jobs.
* A wait of many clk1g cycles is one timer to half a cycle before the last edge, so the bench does not wake for every edge in between.

The trained codes, cycle counts and judged details of trained_tt_long, sweep_long_tt_p05 and review9_tracking_500_windows were the same before and after, down to every character of their results. A whole run gave the same figures as before (131 cases passed, bring-up within 38544 cycles alone, 26004 with the half select forced, 76164 for two joined ends, and the tracking case's weight at 38 with tap 1 moving from -12 to -13). The case results of the whole run before the change were not kept, so the other cases were compared through these figures only. ``tb/train.py`` gave the same record on the synthetic tt long set before and after.

=====================================================  ==============  ==============
run (``python3 tb/run.py``)                            CPU before (s)  CPU after (s)
=====================================================  ==============  ==============
trained_tt_long, sweep_long_tt_p05 and tracking        180             108
every case (131)                                       3348            262
=====================================================  ==============  ==============

The figures after the change include the Verilator build, about 45 s of CPU, which a run always repeats. A later version of the logic with 230 cases and a larger training block took 577 s, 78 s of it the build. ``tb/run.py`` prints its own CPU time and that of every simulator and compiler it started as ``cpu_s``.

On that version a batch of 16 bring-ups (47 000 cycles) took 26 s of CPU. cProfile counted 17 s of it in the bench's exchange, 7 s of that in preparing runs of words, which happens about every 60 words an end because the training moves the weight, taps or delay often.

The 230 cases
-------------

The 230 cases took 771 to 881 s of CPU against their budget of 600 s (865 s in a working run before the change below, about 80 s of it the Verilator build).

Cause. Two runs were profiled with cProfile and perf, one simulator process each: trained_tt_long alone (one end, 46 000 cycles) and the batch sweep_long_tt_p00 to p15 (16 ends, 51 000 cycles). Verilator's model of the 16 ends, VPI included, took about 5 % of the process and cocotb's GPI libraries under 1 %, so nearly all of the time was Python and NumPy.

* In the batch the link engine took three quarters of the Python time. Preparing runs of words took more than half of that, because it interpolated nine per-phase tables one at a time and built the level terms, which are zero in every pulse set that the bench uses. The rest went into NumPy calls on arrays of a few hundred values (take_along_axis, moveaxis, range checks, a loop over the ends a call).
* With one end the engine's fixed cost a call set the pace, and the tracking case runs about 490 000 cycles that way.
* Every simulator process spent 5 s before its first case, because cocotb's default asks pytest to rewrite the assertions of every module that the tests import, NumPy and SciPy among them.
* The idle threads of OpenBLAS spun for 2 to 6 % of the process.

Fix. The exchange between the links and the logic is unchanged, so every decision is made at the same call with the same codes, and every sample is computed as the earlier engine computed it, less terms that add exact zeros.

* The engine interpolates the per-phase tables in one pass at the positions that the inbound rows already found, looks up the far levels' q2 and q3, and leaves out level terms whose tables are all zero. The clip to the turning points is left out where no cube gain is negative, and the square and cube terms where both gains are zero. Each of these gives the same bits as the functions of ``model/pulses.py`` or adds an exact zero.
* A prepared run starts at 32 words and stops growing at 256 words, since a word cost twice as much in runs of 512 or more. Its rows and reads are written straight into the rings.
* The group keeps one count of calls and the end of every end's prepared run, caches the history positions of our words, and holds each word's reach and floor counted from our newest symbol before the first call, so that a call runs no loop over the ends.
* The bench fetches its signal handles once, takes the usual ends 0 to n - 1 as a slice, delays only the ends that have a symbol delay, and decodes an end's codes only when its field of the code vector changed. The tracking and joined cases read their watched ports through handles fetched once.
* ``tb/run.py`` starts the simulators with ``COCOTB_REWRITE_ASSERTION_FILES`` empty and ``OPENBLAS_NUM_THREADS=1``, and the cases start after ``gc.freeze()``.

Every case gave the same result, cycle count and detail (trained codes, eyes, residue and PRBS counts) as the run before the change, 230 of 230, compared entry by entry. ``tb/train.py`` gave the same record on ``lane_pulses_long_tt.json`` before and after (46 860 cycles, 21.6 s and 15.3 s of CPU). ``tests/test_link.py`` holds a digest of the decisions of a group of six ends with moving codes, taken from the earlier engine, and checks the engine's interpolation and level terms bit for bit against ``model/pulses.py``, with and without folds.

=====================================================  ==============  ==============
run                                                    CPU before (s)  CPU after (s)
=====================================================  ==============  ==============
a simulator process with no case                       5.5             1.0
trained_tt_long alone, one simulator process           19.4            7.0
sweep_long_tt_p00 to p15, one simulator process        43.5            17.6
every case (230), ``tb/run.py``                        865             503 to 541
=====================================================  ==============  ==============

Four runs of the whole bench in the last stage of the change gave 503 to 541 s, all with the same 230 results. The larger figures came with other jobs on the machine, under which the Verilation step alone took 5.3 to 5.7 s of CPU in place of 3.5 s.

Where the time goes now. In the batch perf puts 37 % of the process in NumPy, 31 % in the Python interpreter, 13 % in Verilator's model and 9 % in the C library. cProfile counts 37 % of the Python time in preparing runs of words, 47 % in the rest of the engine and the bench's exchange, and the remainder in cocotb. The whole run splits into the Verilator build (about 85 s), 15 batches of 16 bring-ups (about 18 s each), the tracking case (about 65 s alone), the lane cases' eye judging (``model/stateye.py``, 0.6 to 0.8 s an eye, about 50 s over the 64 lane cases and their eight references) and the retrain and joined cases.

Two changes to the build were tried and left out. A Verilator configuration that keeps ``tsu_logic`` out of line still writes a function for every instance (13.6 MB of C++) and took 83 s of CPU to build, and the model's C++ at ``-O1`` took 86 s. The eye judging was not changed.

Later. The lane's measured loop is too short for a second decision made before its own word exists, so the shim now trades each pair once both words are launched, and the engine's latencies come from the pulse set's loop timing (design failure note "Lag window placed on the model's loop instead of the lane's").
