.subckt clk_rx fclkp fclkn dly0 dly1 dly2 dly3 dly4 dly5 dly6 clk clkb nb_clk vdd vss

* termination and ac coupling
Rtp fclkp ct {50*rspread} $ matches the 50 ohm line
Rtn fclkn ct {50*rspread} $ matches the 50 ohm line
Cct ct vss {2p*cspread} $ centre tap, 10 ohm at 8 GHz
Ccp fclkp ip {20f*cspread} $ large against the amplifier gate
Ccn fclkn in {20f*cspread} $ large against the amplifier gate

* self-biased receiver
Rfp ip ap {50k*rspread} $ holds the input at the trip point, coupling corner far below 8 GHz
Rfn in an {50k*rspread} $ holds the input at the trip point, coupling corner far below 8 GHz
xap ip ap vdd vss clk_inv4
xan in an vdd vss clk_inv4
xbp ap bp vdd vss clk_inv4
xbn an bn vdd vss clk_inv4
* cross-couple, and a dummy so that both sides see the same load
xkp bp bn vdd vss clk_inv1
xkn bn bp vdd vss clk_inv1
xbd bn bd vdd vss clk_inv4
* the leaks give the operating point one defined state instead of a metastable chain
Rlp bp vss {500k*rspread} $ 0.7 uA, small against the stage current
Rln bn vdd {500k*rspread} $ 0.7 uA, small against the stage current

* delay codes
xc0 dly0 dlyb0 vdd vss inv
xc1 dly1 dlyb1 vdd vss inv
xc2 dly2 dlyb2 vdd vss inv
xc3 dly3 dlyb3 vdd vss inv
xc4 dly4 dlyb4 vdd vss inv
xc5 dly5 dlyb5 vdd vss inv
xc6 dly6 dlyb6 vdd vss inv

* binary-weighted line, bits 4 to 6 on every node and each low-bit unit on a node of its own
* low bits sit on even and odd nodes alike so that their rise and fall delays cancel in the duty
xs0 bp s0 vdd vss clk_inv4
xl0_6 s0 dly6 dlyb6 vdd vss clk_load4
xl0_5 s0 dly5 dlyb5 vdd vss clk_load2
xl0_4 s0 dly4 dlyb4 vdd vss clk_load
xl0_3 s0 dly3 dlyb3 vdd vss clk_load
xs1 s0 s1 vdd vss clk_inv4
xl1_6 s1 dly6 dlyb6 vdd vss clk_load4
xl1_5 s1 dly5 dlyb5 vdd vss clk_load2
xl1_4 s1 dly4 dlyb4 vdd vss clk_load
xl1_3 s1 dly3 dlyb3 vdd vss clk_load
xs2 s1 s2 vdd vss clk_inv4
xl2_6 s2 dly6 dlyb6 vdd vss clk_load4
xl2_5 s2 dly5 dlyb5 vdd vss clk_load2
xl2_4 s2 dly4 dlyb4 vdd vss clk_load
xl2_2 s2 dly2 dlyb2 vdd vss clk_load
xs3 s2 s3 vdd vss clk_inv4
xl3_6 s3 dly6 dlyb6 vdd vss clk_load4
xl3_5 s3 dly5 dlyb5 vdd vss clk_load2
xl3_4 s3 dly4 dlyb4 vdd vss clk_load
xl3_2 s3 dly2 dlyb2 vdd vss clk_load
xs4 s3 s4 vdd vss clk_inv4
xl4_6 s4 dly6 dlyb6 vdd vss clk_load4
xl4_5 s4 dly5 dlyb5 vdd vss clk_load2
xl4_4 s4 dly4 dlyb4 vdd vss clk_load
xl4_3 s4 dly3 dlyb3 vdd vss clk_load
xs5 s4 s5 vdd vss clk_inv4
xl5_6 s5 dly6 dlyb6 vdd vss clk_load4
xl5_5 s5 dly5 dlyb5 vdd vss clk_load2
xl5_4 s5 dly4 dlyb4 vdd vss clk_load
xl5_3 s5 dly3 dlyb3 vdd vss clk_load
xs6 s5 s6 vdd vss clk_inv4
xl6_6 s6 dly6 dlyb6 vdd vss clk_load4
xl6_5 s6 dly5 dlyb5 vdd vss clk_load2
xl6_4 s6 dly4 dlyb4 vdd vss clk_load
xl6_1 s6 dly1 dlyb1 vdd vss clk_load
xs7 s6 s7 vdd vss clk_inv4
xl7_6 s7 dly6 dlyb6 vdd vss clk_load4
xl7_5 s7 dly5 dlyb5 vdd vss clk_load2
xl7_4 s7 dly4 dlyb4 vdd vss clk_load
xl7_0 s7 dly0 dlyb0 vdd vss clk_load
xs8 s7 s8 vdd vss clk_inv4
xl8_6 s8 dly6 dlyb6 vdd vss clk_load4
xl8_5 s8 dly5 dlyb5 vdd vss clk_load2
xl8_4 s8 dly4 dlyb4 vdd vss clk_load
xs9 s8 s9 vdd vss clk_inv4
xl9_6 s9 dly6 dlyb6 vdd vss clk_load4
xl9_5 s9 dly5 dlyb5 vdd vss clk_load2
xl9_4 s9 dly4 dlyb4 vdd vss clk_load
xl9_1 s9 dly1 dlyb1 vdd vss clk_load
xs10 s9 s10 vdd vss clk_inv4
xl10_6 s10 dly6 dlyb6 vdd vss clk_load4
xl10_5 s10 dly5 dlyb5 vdd vss clk_load2
xl10_4 s10 dly4 dlyb4 vdd vss clk_load
xl10_3 s10 dly3 dlyb3 vdd vss clk_load
xs11 s10 s11 vdd vss clk_inv4
xl11_6 s11 dly6 dlyb6 vdd vss clk_load4
xl11_5 s11 dly5 dlyb5 vdd vss clk_load2
xl11_4 s11 dly4 dlyb4 vdd vss clk_load
xl11_3 s11 dly3 dlyb3 vdd vss clk_load
xs12 s11 s12 vdd vss clk_inv4
xl12_6 s12 dly6 dlyb6 vdd vss clk_load4
xl12_5 s12 dly5 dlyb5 vdd vss clk_load2
xl12_4 s12 dly4 dlyb4 vdd vss clk_load
xl12_2 s12 dly2 dlyb2 vdd vss clk_load
xs13 s12 s13 vdd vss clk_inv4
xl13_6 s13 dly6 dlyb6 vdd vss clk_load4
xl13_5 s13 dly5 dlyb5 vdd vss clk_load2
xl13_4 s13 dly4 dlyb4 vdd vss clk_load
xl13_2 s13 dly2 dlyb2 vdd vss clk_load
xs14 s13 s14 vdd vss clk_inv4
xl14_6 s14 dly6 dlyb6 vdd vss clk_load4
xl14_5 s14 dly5 dlyb5 vdd vss clk_load2
xl14_4 s14 dly4 dlyb4 vdd vss clk_load
xl14_3 s14 dly3 dlyb3 vdd vss clk_load
xs15 s14 s15 vdd vss clk_inv4
xl15_6 s15 dly6 dlyb6 vdd vss clk_load4
xl15_5 s15 dly5 dlyb5 vdd vss clk_load2
xl15_4 s15 dly4 dlyb4 vdd vss clk_load
xl15_3 s15 dly3 dlyb3 vdd vss clk_load

* phase split and drivers
* the last stage has a low trip point, which gives clk back the high time that the loaded nodes take from it
xs16 s15 s16 vdd vss clk_skew
xsp s16 dp vdd vss clk_inv4
xsn s16 dn vdd vss clk_pass
xkdp dp dn vdd vss clk_keep
xkdn dn dp vdd vss clk_keep
xdp dp clkb vdd vss clk_drv
xdn dn clk vdd vss clk_drv
xkop clk clkb vdd vss clk_keep
xkon clkb clk vdd vss clk_keep

* wire loads
Cw_ct ct vss {cwire}
Cw_ip ip vss {cwire}
Cw_in in vss {cwire}
Cw_ap ap vss {cwire}
Cw_an an vss {cwire}
Cw_bp bp vss {cwire}
Cw_bn bn vss {cwire}
Cw_bd bd vss {cwire}
Cw_dlyb0 dlyb0 vss {cwire}
Cw_dlyb1 dlyb1 vss {cwire}
Cw_dlyb2 dlyb2 vss {cwire}
Cw_dlyb3 dlyb3 vss {cwire}
Cw_dlyb4 dlyb4 vss {cwire}
Cw_dlyb5 dlyb5 vss {cwire}
Cw_dlyb6 dlyb6 vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_s5 s5 vss {cwire}
Cw_s6 s6 vss {cwire}
Cw_s7 s7 vss {cwire}
Cw_s8 s8 vss {cwire}
Cw_s9 s9 vss {cwire}
Cw_s10 s10 vss {cwire}
Cw_s11 s11 vss {cwire}
Cw_s12 s12 vss {cwire}
Cw_s13 s13 vss {cwire}
Cw_s14 s14 vss {cwire}
Cw_s15 s15 vss {cwire}
Cw_s16 s16 vss {cwire}
Cw_dp dp vss {cwire}
Cw_dn dn vss {cwire}
.ends
