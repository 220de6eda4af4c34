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

* binary-weighted line on 24 nodes, in triples of nodes a, b and y (s0, s1, s2 and so on)
* bit 6 puts three units on a and b and two on y, bit 5 two on a and one on b and y, and bits 0 to 4 one on a,
* two on b and one on y, so every code from 1 to 127 loads the triples in nearly the same proportions
* and the steps at the carries stay near one unit
* no node carries more than six units, so a pulse keeps its width along the line at ss_hot
* the three-unit loads are written out as devices, with one fin and 0.2 fF a unit as in the load cells
xs0 bp s0 vdd vss clk_inv4
Nl0_6n s0 dly6 c0_6 vss nmos_lvt l=20n nfin=3
Nl0_6p s0 dlyb6 c0_6 vdd pmos_lvt l=20n nfin=3
Cl0_6 c0_6 vss {0.6f*cspread}
Cw_c0_6 c0_6 vss {3*cwire}
Rl0_6 c0_6 vss {333.3k*rspread}
xl0_5 s0 dly5 dlyb5 vdd vss clk_load2
xl0_3 s0 dly3 dlyb3 vdd vss clk_load
xs1 s0 s1 vdd vss clk_inv4
Nl1_6n s1 dly6 c1_6 vss nmos_lvt l=20n nfin=3
Nl1_6p s1 dlyb6 c1_6 vdd pmos_lvt l=20n nfin=3
Cl1_6 c1_6 vss {0.6f*cspread}
Cw_c1_6 c1_6 vss {3*cwire}
Rl1_6 c1_6 vss {333.3k*rspread}
xl1_5 s1 dly5 dlyb5 vdd vss clk_load
xl1_4 s1 dly4 dlyb4 vdd vss clk_load2
xs2 s1 s2 vdd vss clk_inv4
xl2_6 s2 dly6 dlyb6 vdd vss clk_load2
xl2_5 s2 dly5 dlyb5 vdd vss clk_load
xl2_2 s2 dly2 dlyb2 vdd vss clk_load
xs3 s2 s3 vdd vss clk_inv4
Nl3_6n s3 dly6 c3_6 vss nmos_lvt l=20n nfin=3
Nl3_6p s3 dlyb6 c3_6 vdd pmos_lvt l=20n nfin=3
Cl3_6 c3_6 vss {0.6f*cspread}
Cw_c3_6 c3_6 vss {3*cwire}
Rl3_6 c3_6 vss {333.3k*rspread}
xl3_5 s3 dly5 dlyb5 vdd vss clk_load2
xl3_3 s3 dly3 dlyb3 vdd vss clk_load
xs4 s3 s4 vdd vss clk_inv4
Nl4_6n s4 dly6 c4_6 vss nmos_lvt l=20n nfin=3
Nl4_6p s4 dlyb6 c4_6 vdd pmos_lvt l=20n nfin=3
Cl4_6 c4_6 vss {0.6f*cspread}
Cw_c4_6 c4_6 vss {3*cwire}
Rl4_6 c4_6 vss {333.3k*rspread}
xl4_5 s4 dly5 dlyb5 vdd vss clk_load
xl4_4 s4 dly4 dlyb4 vdd vss clk_load2
xs5 s4 s5 vdd vss clk_inv4
xl5_6 s5 dly6 dlyb6 vdd vss clk_load2
xl5_5 s5 dly5 dlyb5 vdd vss clk_load
xl5_2 s5 dly2 dlyb2 vdd vss clk_load
xs6 s5 s6 vdd vss clk_inv4
Nl6_6n s6 dly6 c6_6 vss nmos_lvt l=20n nfin=3
Nl6_6p s6 dlyb6 c6_6 vdd pmos_lvt l=20n nfin=3
Cl6_6 c6_6 vss {0.6f*cspread}
Cw_c6_6 c6_6 vss {3*cwire}
Rl6_6 c6_6 vss {333.3k*rspread}
xl6_5 s6 dly5 dlyb5 vdd vss clk_load2
xl6_3 s6 dly3 dlyb3 vdd vss clk_load
xs7 s6 s7 vdd vss clk_inv4
Nl7_6n s7 dly6 c7_6 vss nmos_lvt l=20n nfin=3
Nl7_6p s7 dlyb6 c7_6 vdd pmos_lvt l=20n nfin=3
Cl7_6 c7_6 vss {0.6f*cspread}
Cw_c7_6 c7_6 vss {3*cwire}
Rl7_6 c7_6 vss {333.3k*rspread}
xl7_5 s7 dly5 dlyb5 vdd vss clk_load
xl7_4 s7 dly4 dlyb4 vdd vss clk_load2
xs8 s7 s8 vdd vss clk_inv4
xl8_6 s8 dly6 dlyb6 vdd vss clk_load2
xl8_5 s8 dly5 dlyb5 vdd vss clk_load
xl8_2 s8 dly2 dlyb2 vdd vss clk_load
xs9 s8 s9 vdd vss clk_inv4
Nl9_6n s9 dly6 c9_6 vss nmos_lvt l=20n nfin=3
Nl9_6p s9 dlyb6 c9_6 vdd pmos_lvt l=20n nfin=3
Cl9_6 c9_6 vss {0.6f*cspread}
Cw_c9_6 c9_6 vss {3*cwire}
Rl9_6 c9_6 vss {333.3k*rspread}
xl9_5 s9 dly5 dlyb5 vdd vss clk_load2
xl9_3 s9 dly3 dlyb3 vdd vss clk_load
xs10 s9 s10 vdd vss clk_inv4
Nl10_6n s10 dly6 c10_6 vss nmos_lvt l=20n nfin=3
Nl10_6p s10 dlyb6 c10_6 vdd pmos_lvt l=20n nfin=3
Cl10_6 c10_6 vss {0.6f*cspread}
Cw_c10_6 c10_6 vss {3*cwire}
Rl10_6 c10_6 vss {333.3k*rspread}
xl10_5 s10 dly5 dlyb5 vdd vss clk_load
xl10_4 s10 dly4 dlyb4 vdd vss clk_load2
xs11 s10 s11 vdd vss clk_inv4
xl11_6 s11 dly6 dlyb6 vdd vss clk_load2
xl11_5 s11 dly5 dlyb5 vdd vss clk_load
xl11_2 s11 dly2 dlyb2 vdd vss clk_load
xs12 s11 s12 vdd vss clk_inv4
Nl12_6n s12 dly6 c12_6 vss nmos_lvt l=20n nfin=3
Nl12_6p s12 dlyb6 c12_6 vdd pmos_lvt l=20n nfin=3
Cl12_6 c12_6 vss {0.6f*cspread}
Cw_c12_6 c12_6 vss {3*cwire}
Rl12_6 c12_6 vss {333.3k*rspread}
xl12_5 s12 dly5 dlyb5 vdd vss clk_load2
xl12_3 s12 dly3 dlyb3 vdd vss clk_load
xs13 s12 s13 vdd vss clk_inv4
Nl13_6n s13 dly6 c13_6 vss nmos_lvt l=20n nfin=3
Nl13_6p s13 dlyb6 c13_6 vdd pmos_lvt l=20n nfin=3
Cl13_6 c13_6 vss {0.6f*cspread}
Cw_c13_6 c13_6 vss {3*cwire}
Rl13_6 c13_6 vss {333.3k*rspread}
xl13_5 s13 dly5 dlyb5 vdd vss clk_load
xl13_4 s13 dly4 dlyb4 vdd vss clk_load2
xs14 s13 s14 vdd vss clk_inv4
xl14_6 s14 dly6 dlyb6 vdd vss clk_load2
xl14_5 s14 dly5 dlyb5 vdd vss clk_load
xl14_1 s14 dly1 dlyb1 vdd vss clk_load
xs15 s14 s15 vdd vss clk_inv4
Nl15_6n s15 dly6 c15_6 vss nmos_lvt l=20n nfin=3
Nl15_6p s15 dlyb6 c15_6 vdd pmos_lvt l=20n nfin=3
Cl15_6 c15_6 vss {0.6f*cspread}
Cw_c15_6 c15_6 vss {3*cwire}
Rl15_6 c15_6 vss {333.3k*rspread}
xl15_5 s15 dly5 dlyb5 vdd vss clk_load2
xl15_3 s15 dly3 dlyb3 vdd vss clk_load
xs16 s15 s16 vdd vss clk_inv4
Nl16_6n s16 dly6 c16_6 vss nmos_lvt l=20n nfin=3
Nl16_6p s16 dlyb6 c16_6 vdd pmos_lvt l=20n nfin=3
Cl16_6 c16_6 vss {0.6f*cspread}
Cw_c16_6 c16_6 vss {3*cwire}
Rl16_6 c16_6 vss {333.3k*rspread}
xl16_5 s16 dly5 dlyb5 vdd vss clk_load
xl16_4 s16 dly4 dlyb4 vdd vss clk_load2
xs17 s16 s17 vdd vss clk_inv4
xl17_6 s17 dly6 dlyb6 vdd vss clk_load2
xl17_5 s17 dly5 dlyb5 vdd vss clk_load
xl17_1 s17 dly1 dlyb1 vdd vss clk_load
xs18 s17 s18 vdd vss clk_inv4
Nl18_6n s18 dly6 c18_6 vss nmos_lvt l=20n nfin=3
Nl18_6p s18 dlyb6 c18_6 vdd pmos_lvt l=20n nfin=3
Cl18_6 c18_6 vss {0.6f*cspread}
Cw_c18_6 c18_6 vss {3*cwire}
Rl18_6 c18_6 vss {333.3k*rspread}
xl18_5 s18 dly5 dlyb5 vdd vss clk_load2
xl18_3 s18 dly3 dlyb3 vdd vss clk_load
xs19 s18 s19 vdd vss clk_inv4
Nl19_6n s19 dly6 c19_6 vss nmos_lvt l=20n nfin=3
Nl19_6p s19 dlyb6 c19_6 vdd pmos_lvt l=20n nfin=3
Cl19_6 c19_6 vss {0.6f*cspread}
Cw_c19_6 c19_6 vss {3*cwire}
Rl19_6 c19_6 vss {333.3k*rspread}
xl19_5 s19 dly5 dlyb5 vdd vss clk_load
xl19_4 s19 dly4 dlyb4 vdd vss clk_load2
xs20 s19 s20 vdd vss clk_inv4
xl20_6 s20 dly6 dlyb6 vdd vss clk_load2
xl20_5 s20 dly5 dlyb5 vdd vss clk_load
xl20_0 s20 dly0 dlyb0 vdd vss clk_load
xs21 s20 s21 vdd vss clk_inv4
Nl21_6n s21 dly6 c21_6 vss nmos_lvt l=20n nfin=3
Nl21_6p s21 dlyb6 c21_6 vdd pmos_lvt l=20n nfin=3
Cl21_6 c21_6 vss {0.6f*cspread}
Cw_c21_6 c21_6 vss {3*cwire}
Rl21_6 c21_6 vss {333.3k*rspread}
xl21_5 s21 dly5 dlyb5 vdd vss clk_load2
xl21_3 s21 dly3 dlyb3 vdd vss clk_load
xs22 s21 s22 vdd vss clk_inv4
Nl22_6n s22 dly6 c22_6 vss nmos_lvt l=20n nfin=3
Nl22_6p s22 dlyb6 c22_6 vdd pmos_lvt l=20n nfin=3
Cl22_6 c22_6 vss {0.6f*cspread}
Cw_c22_6 c22_6 vss {3*cwire}
Rl22_6 c22_6 vss {333.3k*rspread}
xl22_5 s22 dly5 dlyb5 vdd vss clk_load
xl22_4 s22 dly4 dlyb4 vdd vss clk_load2
xs23 s22 s23 vdd vss clk_inv4
xl23_6 s23 dly6 dlyb6 vdd vss clk_load2
xl23_5 s23 dly5 dlyb5 vdd vss clk_load

* phase split and drivers
* the last stage has a low trip point, which gives clk back the high time that the loaded nodes take from it
xs24 s23 s24 vdd vss clk_skew
xsp s24 dp vdd vss clk_inv4
xsn s24 dn vdd vss clk_pass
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
Cw_s17 s17 vss {cwire}
Cw_s18 s18 vss {cwire}
Cw_s19 s19 vss {cwire}
Cw_s20 s20 vss {cwire}
Cw_s21 s21 vss {cwire}
Cw_s22 s22 vss {cwire}
Cw_s23 s23 vss {cwire}
Cw_s24 s24 vss {cwire}
Cw_dp dp vss {cwire}
Cw_dn dn vss {cwire}
.ends
