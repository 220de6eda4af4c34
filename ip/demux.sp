.subckt demux d0 d1 d2 d3 d4 d5 clk clkb rxrst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 clk2g vdd vss

* divide by 4
xrst rxrst rstb vdd vss demux_inv
xj0 p3 clk clkb rxrst rstb j0 vdd vss demux_dffr
xj1 j0 clk clkb rxrst rstb j1 vdd vss demux_dffr

* quarter-rate phases
xn0 j0 n0 vdd vss demux_inv
xm0 n0 m0 vdd vss demux_inv
xp0 n0 p0 vdd vss demux_buf
xp2 m0 p2 vdd vss demux_buf
xn1 j1 n1 vdd vss demux_inv
xm1 n1 m1 vdd vss demux_inv
xp1 n1 p1 vdd vss demux_buf
xp3 m1 p3 vdd vss demux_buf

* word clock
* taken from p2 through three stages, so it rises with p0 but about as far behind it as q is behind its own phase
xg0 p2 g0 vdd vss demux_inv
xg1 g0 g1 vdd vss demux_inv
xclk2g g1 clk2g vdd vss demux_buf

* clk slicers
* each latch holds its decision until the next clkb edge, so both phases of a slot can be captured on one quarter-rate edge
xh0 d0 clk clkb s0 vdd vss demux_lat
xh1 d1 clk clkb s1 vdd vss demux_lat
xh2 d2 clk clkb s2 vdd vss demux_lat

* clkb slicers
xi3 d3 s3 vdd vss demux_inv
xi4 d4 s4 vdd vss demux_inv
xi5 d5 s5 vdd vss demux_inv

* slot flops
* slots 0 and 2 are captured on p0 and p2 but move q one phase later, together with slots 1 and 3,
* so q changes twice a word and clk2g rises 125 ps clear of both changes
xf0_0 s0 p0 p2 p1 p3 q0 vdd vss demux_late
xf0_1 s1 p0 p2 p1 p3 q1 vdd vss demux_late
xf0_2 s2 p0 p2 p1 p3 q2 vdd vss demux_late
xf0_3 s3 p0 p2 p1 p3 q3 vdd vss demux_late
xf0_4 s4 p0 p2 p1 p3 q4 vdd vss demux_late
xf0_5 s5 p0 p2 p1 p3 q5 vdd vss demux_late

xf1_0 s0 p1 p3 q6 vdd vss demux_dff
xf1_1 s1 p1 p3 q7 vdd vss demux_dff
xf1_2 s2 p1 p3 q8 vdd vss demux_dff
xf1_3 s3 p1 p3 q9 vdd vss demux_dff
xf1_4 s4 p1 p3 q10 vdd vss demux_dff
xf1_5 s5 p1 p3 q11 vdd vss demux_dff

xf2_0 s0 p2 p0 p3 p1 q12 vdd vss demux_late
xf2_1 s1 p2 p0 p3 p1 q13 vdd vss demux_late
xf2_2 s2 p2 p0 p3 p1 q14 vdd vss demux_late
xf2_3 s3 p2 p0 p3 p1 q15 vdd vss demux_late
xf2_4 s4 p2 p0 p3 p1 q16 vdd vss demux_late
xf2_5 s5 p2 p0 p3 p1 q17 vdd vss demux_late

xf3_0 s0 p3 p1 q18 vdd vss demux_dff
xf3_1 s1 p3 p1 q19 vdd vss demux_dff
xf3_2 s2 p3 p1 q20 vdd vss demux_dff
xf3_3 s3 p3 p1 q21 vdd vss demux_dff
xf3_4 s4 p3 p1 q22 vdd vss demux_dff
xf3_5 s5 p3 p1 q23 vdd vss demux_dff

* wire loads
Cw_rstb rstb vss {cwire}
Cw_j0 j0 vss {cwire}
Cw_j1 j1 vss {cwire}
Cw_n0 n0 vss {cwire}
Cw_m0 m0 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_g0 g0 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_s5 s5 vss {cwire}
.ends
