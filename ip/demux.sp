.subckt demux d0 d1 d2 d3 d4 d5 clk clkb rxrst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 clk2g vdd vss

* divide by 4 on clkb
xrst rxrst rstb vdd vss inv
xj0 j1b clkb clk rxrst rstb j0 vdd vss demux_dffr
xj1 j0 clkb clk rxrst rstb j1 vdd vss demux_dffr
xj1b j1 j1b vdd vss inv
xj1c j1b j1c vdd vss inv
xck4 j1b ck4 vdd vss demux_buf
xck4b ck4 ck4b vdd vss demux_buf
xclk2g j1c clk2g vdd vss demux_buf

* clk slicers, five flops on clk
xa0_0 d0 clk clkb a0_0 vdd vss demux_dff
xa0_1 a0_0 clk clkb a0_1 vdd vss demux_dff
xa0_2 a0_1 clk clkb a0_2 vdd vss demux_dff
xa0_3 a0_2 clk clkb a0_3 vdd vss demux_dff
xa0_4 a0_3 clk clkb a0_4 vdd vss demux_dff
xa1_0 d1 clk clkb a1_0 vdd vss demux_dff
xa1_1 a1_0 clk clkb a1_1 vdd vss demux_dff
xa1_2 a1_1 clk clkb a1_2 vdd vss demux_dff
xa1_3 a1_2 clk clkb a1_3 vdd vss demux_dff
xa1_4 a1_3 clk clkb a1_4 vdd vss demux_dff
xa2_0 d2 clk clkb a2_0 vdd vss demux_dff
xa2_1 a2_0 clk clkb a2_1 vdd vss demux_dff
xa2_2 a2_1 clk clkb a2_2 vdd vss demux_dff
xa2_3 a2_2 clk clkb a2_3 vdd vss demux_dff
xa2_4 a2_3 clk clkb a2_4 vdd vss demux_dff

* clkb slicers, one flop on clkb then four on clk
xb0 d3 clkb clk b0 vdd vss demux_dff
xc0_0 b0 clk clkb c0_0 vdd vss demux_dff
xc0_1 c0_0 clk clkb c0_1 vdd vss demux_dff
xc0_2 c0_1 clk clkb c0_2 vdd vss demux_dff
xc0_3 c0_2 clk clkb c0_3 vdd vss demux_dff
xb1 d4 clkb clk b1 vdd vss demux_dff
xc1_0 b1 clk clkb c1_0 vdd vss demux_dff
xc1_1 c1_0 clk clkb c1_1 vdd vss demux_dff
xc1_2 c1_1 clk clkb c1_2 vdd vss demux_dff
xc1_3 c1_2 clk clkb c1_3 vdd vss demux_dff
xb2 d5 clkb clk b2 vdd vss demux_dff
xc2_0 b2 clk clkb c2_0 vdd vss demux_dff
xc2_1 c2_0 clk clkb c2_1 vdd vss demux_dff
xc2_2 c2_1 clk clkb c2_2 vdd vss demux_dff
xc2_3 c2_2 clk clkb c2_3 vdd vss demux_dff

* word register, slot 0 is the earliest
* it loads just after a clkb edge, half a clk period clear of the shift registers, and clk2g
* rises two clkb periods later, so q is settled on both sides of that edge
xq0 a0_4 ck4 ck4b q0 vdd vss demux_dff
xq1 a1_4 ck4 ck4b q1 vdd vss demux_dff
xq2 a2_4 ck4 ck4b q2 vdd vss demux_dff
xq3 c0_3 ck4 ck4b q3 vdd vss demux_dff
xq4 c1_3 ck4 ck4b q4 vdd vss demux_dff
xq5 c2_3 ck4 ck4b q5 vdd vss demux_dff
xq6 a0_3 ck4 ck4b q6 vdd vss demux_dff
xq7 a1_3 ck4 ck4b q7 vdd vss demux_dff
xq8 a2_3 ck4 ck4b q8 vdd vss demux_dff
xq9 c0_2 ck4 ck4b q9 vdd vss demux_dff
xq10 c1_2 ck4 ck4b q10 vdd vss demux_dff
xq11 c2_2 ck4 ck4b q11 vdd vss demux_dff
xq12 a0_2 ck4 ck4b q12 vdd vss demux_dff
xq13 a1_2 ck4 ck4b q13 vdd vss demux_dff
xq14 a2_2 ck4 ck4b q14 vdd vss demux_dff
xq15 c0_1 ck4 ck4b q15 vdd vss demux_dff
xq16 c1_1 ck4 ck4b q16 vdd vss demux_dff
xq17 c2_1 ck4 ck4b q17 vdd vss demux_dff
xq18 a0_1 ck4 ck4b q18 vdd vss demux_dff
xq19 a1_1 ck4 ck4b q19 vdd vss demux_dff
xq20 a2_1 ck4 ck4b q20 vdd vss demux_dff
xq21 c0_0 ck4 ck4b q21 vdd vss demux_dff
xq22 c1_0 ck4 ck4b q22 vdd vss demux_dff
xq23 c2_0 ck4 ck4b q23 vdd vss demux_dff

* wire loads
Cw_rstb rstb vss {cwire}
Cw_j0 j0 vss {cwire}
Cw_j1 j1 vss {cwire}
Cw_j1b j1b vss {cwire}
Cw_j1c j1c vss {cwire}
Cw_ck4 ck4 vss {cwire}
Cw_ck4b ck4b vss {cwire}
Cw_a0_0 a0_0 vss {cwire}
Cw_a0_1 a0_1 vss {cwire}
Cw_a0_2 a0_2 vss {cwire}
Cw_a0_3 a0_3 vss {cwire}
Cw_a0_4 a0_4 vss {cwire}
Cw_a1_0 a1_0 vss {cwire}
Cw_a1_1 a1_1 vss {cwire}
Cw_a1_2 a1_2 vss {cwire}
Cw_a1_3 a1_3 vss {cwire}
Cw_a1_4 a1_4 vss {cwire}
Cw_a2_0 a2_0 vss {cwire}
Cw_a2_1 a2_1 vss {cwire}
Cw_a2_2 a2_2 vss {cwire}
Cw_a2_3 a2_3 vss {cwire}
Cw_a2_4 a2_4 vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_c0_0 c0_0 vss {cwire}
Cw_c0_1 c0_1 vss {cwire}
Cw_c0_2 c0_2 vss {cwire}
Cw_c0_3 c0_3 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_c1_0 c1_0 vss {cwire}
Cw_c1_1 c1_1 vss {cwire}
Cw_c1_2 c1_2 vss {cwire}
Cw_c1_3 c1_3 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_c2_0 c2_0 vss {cwire}
Cw_c2_1 c2_1 vss {cwire}
Cw_c2_2 c2_2 vss {cwire}
Cw_c2_3 c2_3 vss {cwire}
.ends
