Symbol-rate link too slow for the logic bench
=============================================

A bring-up through the cocotb bench calls the link engine about 100 000 times, once for each 2 GHz word, so a call must cost a few tens of microseconds. The first engine took 145 µs of CPU a word over 4000 words on the synthetic tt long pulse set with least-squares codes.

Cause. Every call interpolated both pulse tables at eight jittered instants, read the far PRBS, drew its noise and jitter and added the offsets, about thirty small NumPy operations of a few microseconds each. Only the echo depends on the symbols given in that call.

Fix. Everything that does not depend on our own symbols (the inbound sum, offsets, noise, jitter and drift, the echo rows and where they read) is computed ahead for a run of words, and a call adds the echo and slices. The run is dropped when a weight, tap, half select or delay code changes, while threshold codes apply at once. Noise and jitter are drawn in fixed blocks of 1024 words, so a seed gives the same decisions whenever the codes change. A call now costs about 18 µs (25 µs with an external far end), and a weight change on every word about 220 µs.
