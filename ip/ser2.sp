.subckt ser2 dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 ck4_0 ck4_90 ck4_180 ck4_270 txrst
+ qm0 qm1 qm2 qm3 ql0 ql1 ql2 ql3 clk2g vdd vss

* clock buffers, one input gate on every phase
xc0a ck4_0 c0b vdd vss inv
xc0b c0b c0 vdd vss inv
xc90 ck4_90 c90b vdd vss inv
xc180 ck4_180 c180b vdd vss inv
xc270a ck4_270 c270b vdd vss inv
Np270 c270 c270b vdd vdd pmos_lvt l=20n nfin=4 $ clocks eight flops
Nn270 c270 c270b vss vss nmos_lvt l=20n nfin=4 $ clocks eight flops

* reset synchroniser
xs1 txrst c0 rs1 rs1b vdd vss ser_dff
xs2 rs1 c0 rst rstb vdd vss ser_dff

* divide by 2, held low in reset
xdn div rst divd vdd vss ser_nor2
xdiv divd c0 div divb vdd vss ser_dff
xk1 div k1 vdd vss inv
Npk clk2g k1 vdd vdd pmos_lvt l=20n nfin=6 $ drives the logic and its wire
Nnk clk2g k1 vss vss nmos_lvt l=20n nfin=6 $ drives the logic and its wire
xsl div sl1 vdd vss inv
Nps sel sl1 vdd vdd pmos_lvt l=20n nfin=4 $ selects eight muxes, closes eight latches
Nns sel sl1 vss vss nmos_lvt l=20n nfin=4 $ selects eight muxes, closes eight latches
xg1 divb g1 vdd vss inv
Npg cap g1 vdd vdd pmos_lvt l=20n nfin=2 $ opens eight latches
Nng cap g1 vss vss nmos_lvt l=20n nfin=2 $ opens eight latches

* the first half of a word goes straight to the muxes because the logic holds it until
* 60 ps after the next rising clk2g, and the second half is latched while clk2g is low
xhm4 dm4 cap sel hm4 vdd vss ser_latch
xhm5 dm5 cap sel hm5 vdd vss ser_latch
xhm6 dm6 cap sel hm6 vdd vss ser_latch
xhm7 dm7 cap sel hm7 vdd vss ser_latch
xhl4 dl4 cap sel hl4 vdd vss ser_latch
xhl5 dl5 cap sel hl5 vdd vss ser_latch
xhl6 dl6 cap sel hl6 vdd vss ser_latch
xhl7 dl7 cap sel hl7 vdd vss ser_latch

* first half while clk2g is low, then second half, launched on ck4_270
xwm0 dm0 hm4 sel wm0 vdd vss ser_mux2
xqm0 wm0 c270 qm0 qm0b vdd vss ser_dff
xwm1 dm1 hm5 sel wm1 vdd vss ser_mux2
xqm1 wm1 c270 qm1 qm1b vdd vss ser_dff
xwm2 dm2 hm6 sel wm2 vdd vss ser_mux2
xqm2 wm2 c270 qm2 qm2b vdd vss ser_dff
xwm3 dm3 hm7 sel wm3 vdd vss ser_mux2
xqm3 wm3 c270 qm3 qm3b vdd vss ser_dff
xwl0 dl0 hl4 sel wl0 vdd vss ser_mux2
xql0 wl0 c270 ql0 ql0b vdd vss ser_dff
xwl1 dl1 hl5 sel wl1 vdd vss ser_mux2
xql1 wl1 c270 ql1 ql1b vdd vss ser_dff
xwl2 dl2 hl6 sel wl2 vdd vss ser_mux2
xql2 wl2 c270 ql2 ql2b vdd vss ser_dff
xwl3 dl3 hl7 sel wl3 vdd vss ser_mux2
xql3 wl3 c270 ql3 ql3b vdd vss ser_dff

Cw_c0b c0b vss {cwire}
Cw_c0 c0 vss {cwire}
Cw_c90b c90b vss {cwire}
Cw_c180b c180b vss {cwire}
Cw_c270b c270b vss {cwire}
Cw_c270 c270 vss {cwire}
Cw_rs1 rs1 vss {cwire}
Cw_rs1b rs1b vss {cwire}
Cw_rst rst vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_div div vss {cwire}
Cw_divb divb vss {cwire}
Cw_divd divd vss {cwire}
Cw_k1 k1 vss {cwire}
Cw_sl1 sl1 vss {cwire}
Cw_sel sel vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_cap cap vss {cwire}
Cw_hm4 hm4 vss {cwire}
Cw_hm5 hm5 vss {cwire}
Cw_hm6 hm6 vss {cwire}
Cw_hm7 hm7 vss {cwire}
Cw_hl4 hl4 vss {cwire}
Cw_hl5 hl5 vss {cwire}
Cw_hl6 hl6 vss {cwire}
Cw_hl7 hl7 vss {cwire}
Cw_wm0 wm0 vss {cwire}
Cw_wm1 wm1 vss {cwire}
Cw_wm2 wm2 vss {cwire}
Cw_wm3 wm3 vss {cwire}
Cw_wl0 wl0 vss {cwire}
Cw_wl1 wl1 vss {cwire}
Cw_wl2 wl2 vss {cwire}
Cw_wl3 wl3 vss {cwire}
Cw_qm0b qm0b vss {cwire}
Cw_qm1b qm1b vss {cwire}
Cw_qm2b qm2b vss {cwire}
Cw_qm3b qm3b vss {cwire}
Cw_ql0b ql0b vss {cwire}
Cw_ql1b ql1b vss {cwire}
Cw_ql2b ql2b vss {cwire}
Cw_ql3b ql3b vss {cwire}
.ends
