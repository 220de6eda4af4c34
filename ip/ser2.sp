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
Npk clk2g k1 vdd vdd pmos_lvt l=20n nfin=6 $ drives the logic and the tap block
Nnk clk2g k1 vss vss nmos_lvt l=20n nfin=6 $ drives the logic and the tap block
xsl div sl1 vdd vss inv
Nps sel sl1 vdd vdd pmos_lvt l=20n nfin=4 $ selects eight muxes
Nns sel sl1 vss vss nmos_lvt l=20n nfin=4 $ selects eight muxes
xg1 divb g1 vdd vss inv
Npg cap g1 vdd vdd pmos_lvt l=20n nfin=6 $ clocks sixteen flops
Nng cap g1 vss vss nmos_lvt l=20n nfin=6 $ clocks sixteen flops

* capture on the falling edge of clk2g, mid-way through the input word
xrm0 dm0 cap rm0 rm0b vdd vss ser_dff
xrm1 dm1 cap rm1 rm1b vdd vss ser_dff
xrm2 dm2 cap rm2 rm2b vdd vss ser_dff
xrm3 dm3 cap rm3 rm3b vdd vss ser_dff
xrm4 dm4 cap rm4 rm4b vdd vss ser_dff
xrm5 dm5 cap rm5 rm5b vdd vss ser_dff
xrm6 dm6 cap rm6 rm6b vdd vss ser_dff
xrm7 dm7 cap rm7 rm7b vdd vss ser_dff
xrl0 dl0 cap rl0 rl0b vdd vss ser_dff
xrl1 dl1 cap rl1 rl1b vdd vss ser_dff
xrl2 dl2 cap rl2 rl2b vdd vss ser_dff
xrl3 dl3 cap rl3 rl3b vdd vss ser_dff
xrl4 dl4 cap rl4 rl4b vdd vss ser_dff
xrl5 dl5 cap rl5 rl5b vdd vss ser_dff
xrl6 dl6 cap rl6 rl6b vdd vss ser_dff
xrl7 dl7 cap rl7 rl7b vdd vss ser_dff

* first half while clk2g is low, then second half, launched on ck4_270
xwm0 rm0 rm4 sel wm0 vdd vss ser_mux2
xqm0 wm0 c270 qm0 qm0b vdd vss ser_dff
xwm1 rm1 rm5 sel wm1 vdd vss ser_mux2
xqm1 wm1 c270 qm1 qm1b vdd vss ser_dff
xwm2 rm2 rm6 sel wm2 vdd vss ser_mux2
xqm2 wm2 c270 qm2 qm2b vdd vss ser_dff
xwm3 rm3 rm7 sel wm3 vdd vss ser_mux2
xqm3 wm3 c270 qm3 qm3b vdd vss ser_dff
xwl0 rl0 rl4 sel wl0 vdd vss ser_mux2
xql0 wl0 c270 ql0 ql0b vdd vss ser_dff
xwl1 rl1 rl5 sel wl1 vdd vss ser_mux2
xql1 wl1 c270 ql1 ql1b vdd vss ser_dff
xwl2 rl2 rl6 sel wl2 vdd vss ser_mux2
xql2 wl2 c270 ql2 ql2b vdd vss ser_dff
xwl3 rl3 rl7 sel wl3 vdd vss ser_mux2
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
Cw_rm0 rm0 vss {cwire}
Cw_rm1 rm1 vss {cwire}
Cw_rm2 rm2 vss {cwire}
Cw_rm3 rm3 vss {cwire}
Cw_rm4 rm4 vss {cwire}
Cw_rm5 rm5 vss {cwire}
Cw_rm6 rm6 vss {cwire}
Cw_rm7 rm7 vss {cwire}
Cw_rm0b rm0b vss {cwire}
Cw_rm1b rm1b vss {cwire}
Cw_rm2b rm2b vss {cwire}
Cw_rm3b rm3b vss {cwire}
Cw_rm4b rm4b vss {cwire}
Cw_rm5b rm5b vss {cwire}
Cw_rm6b rm6b vss {cwire}
Cw_rm7b rm7b vss {cwire}
Cw_wm0 wm0 vss {cwire}
Cw_wm1 wm1 vss {cwire}
Cw_wm2 wm2 vss {cwire}
Cw_wm3 wm3 vss {cwire}
Cw_qm0b qm0b vss {cwire}
Cw_qm1b qm1b vss {cwire}
Cw_qm2b qm2b vss {cwire}
Cw_qm3b qm3b vss {cwire}
Cw_rl0 rl0 vss {cwire}
Cw_rl1 rl1 vss {cwire}
Cw_rl2 rl2 vss {cwire}
Cw_rl3 rl3 vss {cwire}
Cw_rl4 rl4 vss {cwire}
Cw_rl5 rl5 vss {cwire}
Cw_rl6 rl6 vss {cwire}
Cw_rl7 rl7 vss {cwire}
Cw_rl0b rl0b vss {cwire}
Cw_rl1b rl1b vss {cwire}
Cw_rl2b rl2b vss {cwire}
Cw_rl3b rl3b vss {cwire}
Cw_rl4b rl4b vss {cwire}
Cw_rl5b rl5b vss {cwire}
Cw_rl6b rl6b vss {cwire}
Cw_rl7b rl7b vss {cwire}
Cw_wl0 wl0 vss {cwire}
Cw_wl1 wl1 vss {cwire}
Cw_wl2 wl2 vss {cwire}
Cw_wl3 wl3 vss {cwire}
Cw_ql0b ql0b vss {cwire}
Cw_ql1b ql1b vss {cwire}
Cw_ql2b ql2b vss {cwire}
Cw_ql3b ql3b vss {cwire}
.ends
