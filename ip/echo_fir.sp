.subckt echo_fir rm0 rm1 rm2 rm3 rl0 rl1 rl2 rl3 ck4_0 ck4_90 ck4_180 ck4_270
+ c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5
+ half outp outn nb_fir vdd vss

xh half halfb vdd vss inv

* previous-word flops, one UI after each retimed bit
xpc0 ck4_90 pc0 vdd vss inv
xpc1 ck4_180 pc1 vdd vss inv
xpc2 ck4_270 pc2 vdd vss inv
xpc3 ck4_0 pc3 vdd vss inv
xpm0 rm0 pc0 pm0 pm0b vdd vss ser_dff
xpm1 rm1 pc1 pm1 pm1b vdd vss ser_dff
xpm2 rm2 pc2 pm2 pm2b vdd vss ser_dff
xpm3 rm3 pc3 pm3 pm3b vdd vss ser_dff
xpl0 rl0 pc0 pl0 pl0b vdd vss ser_dff
xpl1 rl1 pc1 pl1 pl1b vdd vss ser_dff
xpl2 rl2 pc2 pl2 pl2b vdd vss ser_dff
xpl3 rl3 pc3 pl3 pl3b vdd vss ser_dff

* tap clocks, direct or half a UI late
xa0 ck4_0 ab0 vdd vss inv
xb0 ab0 dr0 vdd vss inv
xd0 ck4_0 dl0 vdd vss fir_delay
xa90 ck4_90 ab90 vdd vss inv
xb90 ab90 dr90 vdd vss inv
xd90 ck4_90 dl90 vdd vss fir_delay
xa180 ck4_180 ab180 vdd vss inv
xb180 ab180 dr180 vdd vss inv
xd180 ck4_180 dl180 vdd vss fir_delay
xa270 ck4_270 ab270 vdd vss inv
xb270 ab270 dr270 vdd vss inv
xd270 ck4_270 dl270 vdd vss fir_delay
Nnd0 dr0 halfb tc0 vss nmos_lvt l=20n nfin=4 $ passes the clock to two slot gates
Npd0 dr0 half tc0 vdd pmos_lvt l=20n nfin=4 $ passes the clock to two slot gates
Nnh0 dl0 half tc0 vss nmos_lvt l=20n nfin=4 $ passes the clock to two slot gates
Nph0 dl0 halfb tc0 vdd pmos_lvt l=20n nfin=4 $ passes the clock to two slot gates
Nnd90 dr90 halfb tc90 vss nmos_lvt l=20n nfin=4 $ passes the clock to two slot gates
Npd90 dr90 half tc90 vdd pmos_lvt l=20n nfin=4 $ passes the clock to two slot gates
Nnh90 dl90 half tc90 vss nmos_lvt l=20n nfin=4 $ passes the clock to two slot gates
Nph90 dl90 halfb tc90 vdd pmos_lvt l=20n nfin=4 $ passes the clock to two slot gates
Nnd180 dr180 halfb tc180 vss nmos_lvt l=20n nfin=4 $ passes the clock to two slot gates
Npd180 dr180 half tc180 vdd pmos_lvt l=20n nfin=4 $ passes the clock to two slot gates
Nnh180 dl180 half tc180 vss nmos_lvt l=20n nfin=4 $ passes the clock to two slot gates
Nph180 dl180 halfb tc180 vdd pmos_lvt l=20n nfin=4 $ passes the clock to two slot gates
Nnd270 dr270 halfb tc270 vss nmos_lvt l=20n nfin=4 $ passes the clock to two slot gates
Npd270 dr270 half tc270 vdd pmos_lvt l=20n nfin=4 $ passes the clock to two slot gates
Nnh270 dl270 half tc270 vss nmos_lvt l=20n nfin=4 $ passes the clock to two slot gates
Nph270 dl270 halfb tc270 vdd pmos_lvt l=20n nfin=4 $ passes the clock to two slot gates

* slot enables shared by the eight streams, starting clock on top of the stack
Npa0 sb0 tc180 vdd vdd pmos_lvt l=20n nfin=4 $ drives twelve fins of switch gates
Npb0 sb0 tc90 vdd vdd pmos_lvt l=20n nfin=4 $ drives twelve fins of switch gates
Nna0 sb0 tc180 ns0 vss nmos_lvt l=20n nfin=4 $ series pair, slot start edge
Nnb0 ns0 tc90 vss vss nmos_lvt l=20n nfin=4 $ series pair, slot start edge
Nps0 s0 sb0 vdd vdd pmos_lvt l=20n nfin=4 $ drives twelve fins of switch gates
Nns0 s0 sb0 vss vss nmos_lvt l=20n nfin=4 $ drives twelve fins of switch gates
Npa1 sb1 tc270 vdd vdd pmos_lvt l=20n nfin=4 $ drives twelve fins of switch gates
Npb1 sb1 tc180 vdd vdd pmos_lvt l=20n nfin=4 $ drives twelve fins of switch gates
Nna1 sb1 tc270 ns1 vss nmos_lvt l=20n nfin=4 $ series pair, slot start edge
Nnb1 ns1 tc180 vss vss nmos_lvt l=20n nfin=4 $ series pair, slot start edge
Nps1 s1 sb1 vdd vdd pmos_lvt l=20n nfin=4 $ drives twelve fins of switch gates
Nns1 s1 sb1 vss vss nmos_lvt l=20n nfin=4 $ drives twelve fins of switch gates
Npa2 sb2 tc0 vdd vdd pmos_lvt l=20n nfin=4 $ drives twelve fins of switch gates
Npb2 sb2 tc270 vdd vdd pmos_lvt l=20n nfin=4 $ drives twelve fins of switch gates
Nna2 sb2 tc0 ns2 vss nmos_lvt l=20n nfin=4 $ series pair, slot start edge
Nnb2 ns2 tc270 vss vss nmos_lvt l=20n nfin=4 $ series pair, slot start edge
Nps2 s2 sb2 vdd vdd pmos_lvt l=20n nfin=4 $ drives twelve fins of switch gates
Nns2 s2 sb2 vss vss nmos_lvt l=20n nfin=4 $ drives twelve fins of switch gates
Npa3 sb3 tc90 vdd vdd pmos_lvt l=20n nfin=4 $ drives twelve fins of switch gates
Npb3 sb3 tc0 vdd vdd pmos_lvt l=20n nfin=4 $ drives twelve fins of switch gates
Nna3 sb3 tc90 ns3 vss nmos_lvt l=20n nfin=4 $ series pair, slot start edge
Nnb3 ns3 tc0 vss vss nmos_lvt l=20n nfin=4 $ series pair, slot start edge
Nps3 s3 sb3 vdd vdd pmos_lvt l=20n nfin=4 $ drives twelve fins of switch gates
Nns3 s3 sb3 vss vss nmos_lvt l=20n nfin=4 $ drives twelve fins of switch gates

* tap j passes in slot m the bit of slot m - j
* lags 2 and 3 read the previous-word flops because a retimed bit takes its next value
* before the end of a lag-2 slot once the select is on
Nn0m0 rm0 s0 x0m vss nmos_lvt l=20n nfin=2 $ drives the stream inverter
Np0m0 rm0 sb0 x0m vdd pmos_lvt l=20n nfin=2 $ drives the stream inverter
Nn0m1 rm1 s1 x0m vss nmos_lvt l=20n nfin=2 $ drives the stream inverter
Np0m1 rm1 sb1 x0m vdd pmos_lvt l=20n nfin=2 $ drives the stream inverter
Nn0m2 rm2 s2 x0m vss nmos_lvt l=20n nfin=2 $ drives the stream inverter
Np0m2 rm2 sb2 x0m vdd pmos_lvt l=20n nfin=2 $ drives the stream inverter
Nn0m3 rm3 s3 x0m vss nmos_lvt l=20n nfin=2 $ drives the stream inverter
Np0m3 rm3 sb3 x0m vdd pmos_lvt l=20n nfin=2 $ drives the stream inverter
Npi0m t0msbb x0m vdd vdd pmos_lvt l=20n nfin=4 $ forty fins of tap gate drivers
Nni0m t0msbb x0m vss vss nmos_lvt l=20n nfin=4 $ forty fins of tap gate drivers
Npo0m t0msb t0msbb vdd vdd pmos_lvt l=20n nfin=4 $ forty fins of tap gate drivers
Nno0m t0msb t0msbb vss vss nmos_lvt l=20n nfin=4 $ forty fins of tap gate drivers
Nn0l0 rl0 s0 x0l vss nmos_lvt l=20n nfin=1 $ drives the stream inverter
Np0l0 rl0 sb0 x0l vdd pmos_lvt l=20n nfin=1 $ drives the stream inverter
Nn0l1 rl1 s1 x0l vss nmos_lvt l=20n nfin=1 $ drives the stream inverter
Np0l1 rl1 sb1 x0l vdd pmos_lvt l=20n nfin=1 $ drives the stream inverter
Nn0l2 rl2 s2 x0l vss nmos_lvt l=20n nfin=1 $ drives the stream inverter
Np0l2 rl2 sb2 x0l vdd pmos_lvt l=20n nfin=1 $ drives the stream inverter
Nn0l3 rl3 s3 x0l vss nmos_lvt l=20n nfin=1 $ drives the stream inverter
Np0l3 rl3 sb3 x0l vdd pmos_lvt l=20n nfin=1 $ drives the stream inverter
Npi0l t0lsbb x0l vdd vdd pmos_lvt l=20n nfin=2 $ twenty fins of tap gate drivers
Nni0l t0lsbb x0l vss vss nmos_lvt l=20n nfin=2 $ twenty fins of tap gate drivers
Npo0l t0lsb t0lsbb vdd vdd pmos_lvt l=20n nfin=2 $ twenty fins of tap gate drivers
Nno0l t0lsb t0lsbb vss vss nmos_lvt l=20n nfin=2 $ twenty fins of tap gate drivers
Nn1m0 rm3 s0 x1m vss nmos_lvt l=20n nfin=2 $ drives the stream inverter
Np1m0 rm3 sb0 x1m vdd pmos_lvt l=20n nfin=2 $ drives the stream inverter
Nn1m1 rm0 s1 x1m vss nmos_lvt l=20n nfin=2 $ drives the stream inverter
Np1m1 rm0 sb1 x1m vdd pmos_lvt l=20n nfin=2 $ drives the stream inverter
Nn1m2 rm1 s2 x1m vss nmos_lvt l=20n nfin=2 $ drives the stream inverter
Np1m2 rm1 sb2 x1m vdd pmos_lvt l=20n nfin=2 $ drives the stream inverter
Nn1m3 rm2 s3 x1m vss nmos_lvt l=20n nfin=2 $ drives the stream inverter
Np1m3 rm2 sb3 x1m vdd pmos_lvt l=20n nfin=2 $ drives the stream inverter
Npi1m t1msbb x1m vdd vdd pmos_lvt l=20n nfin=4 $ forty fins of tap gate drivers
Nni1m t1msbb x1m vss vss nmos_lvt l=20n nfin=4 $ forty fins of tap gate drivers
Npo1m t1msb t1msbb vdd vdd pmos_lvt l=20n nfin=4 $ forty fins of tap gate drivers
Nno1m t1msb t1msbb vss vss nmos_lvt l=20n nfin=4 $ forty fins of tap gate drivers
Nn1l0 rl3 s0 x1l vss nmos_lvt l=20n nfin=1 $ drives the stream inverter
Np1l0 rl3 sb0 x1l vdd pmos_lvt l=20n nfin=1 $ drives the stream inverter
Nn1l1 rl0 s1 x1l vss nmos_lvt l=20n nfin=1 $ drives the stream inverter
Np1l1 rl0 sb1 x1l vdd pmos_lvt l=20n nfin=1 $ drives the stream inverter
Nn1l2 rl1 s2 x1l vss nmos_lvt l=20n nfin=1 $ drives the stream inverter
Np1l2 rl1 sb2 x1l vdd pmos_lvt l=20n nfin=1 $ drives the stream inverter
Nn1l3 rl2 s3 x1l vss nmos_lvt l=20n nfin=1 $ drives the stream inverter
Np1l3 rl2 sb3 x1l vdd pmos_lvt l=20n nfin=1 $ drives the stream inverter
Npi1l t1lsbb x1l vdd vdd pmos_lvt l=20n nfin=2 $ twenty fins of tap gate drivers
Nni1l t1lsbb x1l vss vss nmos_lvt l=20n nfin=2 $ twenty fins of tap gate drivers
Npo1l t1lsb t1lsbb vdd vdd pmos_lvt l=20n nfin=2 $ twenty fins of tap gate drivers
Nno1l t1lsb t1lsbb vss vss nmos_lvt l=20n nfin=2 $ twenty fins of tap gate drivers
Nn2m0 pm2 s0 x2m vss nmos_lvt l=20n nfin=2 $ drives the stream inverter
Np2m0 pm2 sb0 x2m vdd pmos_lvt l=20n nfin=2 $ drives the stream inverter
Nn2m1 pm3 s1 x2m vss nmos_lvt l=20n nfin=2 $ drives the stream inverter
Np2m1 pm3 sb1 x2m vdd pmos_lvt l=20n nfin=2 $ drives the stream inverter
Nn2m2 pm0 s2 x2m vss nmos_lvt l=20n nfin=2 $ drives the stream inverter
Np2m2 pm0 sb2 x2m vdd pmos_lvt l=20n nfin=2 $ drives the stream inverter
Nn2m3 pm1 s3 x2m vss nmos_lvt l=20n nfin=2 $ drives the stream inverter
Np2m3 pm1 sb3 x2m vdd pmos_lvt l=20n nfin=2 $ drives the stream inverter
Npi2m t2msbb x2m vdd vdd pmos_lvt l=20n nfin=4 $ forty fins of tap gate drivers
Nni2m t2msbb x2m vss vss nmos_lvt l=20n nfin=4 $ forty fins of tap gate drivers
Npo2m t2msb t2msbb vdd vdd pmos_lvt l=20n nfin=4 $ forty fins of tap gate drivers
Nno2m t2msb t2msbb vss vss nmos_lvt l=20n nfin=4 $ forty fins of tap gate drivers
Nn2l0 pl2 s0 x2l vss nmos_lvt l=20n nfin=1 $ drives the stream inverter
Np2l0 pl2 sb0 x2l vdd pmos_lvt l=20n nfin=1 $ drives the stream inverter
Nn2l1 pl3 s1 x2l vss nmos_lvt l=20n nfin=1 $ drives the stream inverter
Np2l1 pl3 sb1 x2l vdd pmos_lvt l=20n nfin=1 $ drives the stream inverter
Nn2l2 pl0 s2 x2l vss nmos_lvt l=20n nfin=1 $ drives the stream inverter
Np2l2 pl0 sb2 x2l vdd pmos_lvt l=20n nfin=1 $ drives the stream inverter
Nn2l3 pl1 s3 x2l vss nmos_lvt l=20n nfin=1 $ drives the stream inverter
Np2l3 pl1 sb3 x2l vdd pmos_lvt l=20n nfin=1 $ drives the stream inverter
Npi2l t2lsbb x2l vdd vdd pmos_lvt l=20n nfin=2 $ twenty fins of tap gate drivers
Nni2l t2lsbb x2l vss vss nmos_lvt l=20n nfin=2 $ twenty fins of tap gate drivers
Npo2l t2lsb t2lsbb vdd vdd pmos_lvt l=20n nfin=2 $ twenty fins of tap gate drivers
Nno2l t2lsb t2lsbb vss vss nmos_lvt l=20n nfin=2 $ twenty fins of tap gate drivers
Nn3m0 pm1 s0 x3m vss nmos_lvt l=20n nfin=2 $ drives the stream inverter
Np3m0 pm1 sb0 x3m vdd pmos_lvt l=20n nfin=2 $ drives the stream inverter
Nn3m1 pm2 s1 x3m vss nmos_lvt l=20n nfin=2 $ drives the stream inverter
Np3m1 pm2 sb1 x3m vdd pmos_lvt l=20n nfin=2 $ drives the stream inverter
Nn3m2 pm3 s2 x3m vss nmos_lvt l=20n nfin=2 $ drives the stream inverter
Np3m2 pm3 sb2 x3m vdd pmos_lvt l=20n nfin=2 $ drives the stream inverter
Nn3m3 pm0 s3 x3m vss nmos_lvt l=20n nfin=2 $ drives the stream inverter
Np3m3 pm0 sb3 x3m vdd pmos_lvt l=20n nfin=2 $ drives the stream inverter
Npi3m t3msbb x3m vdd vdd pmos_lvt l=20n nfin=4 $ forty fins of tap gate drivers
Nni3m t3msbb x3m vss vss nmos_lvt l=20n nfin=4 $ forty fins of tap gate drivers
Npo3m t3msb t3msbb vdd vdd pmos_lvt l=20n nfin=4 $ forty fins of tap gate drivers
Nno3m t3msb t3msbb vss vss nmos_lvt l=20n nfin=4 $ forty fins of tap gate drivers
Nn3l0 pl1 s0 x3l vss nmos_lvt l=20n nfin=1 $ drives the stream inverter
Np3l0 pl1 sb0 x3l vdd pmos_lvt l=20n nfin=1 $ drives the stream inverter
Nn3l1 pl2 s1 x3l vss nmos_lvt l=20n nfin=1 $ drives the stream inverter
Np3l1 pl2 sb1 x3l vdd pmos_lvt l=20n nfin=1 $ drives the stream inverter
Nn3l2 pl3 s2 x3l vss nmos_lvt l=20n nfin=1 $ drives the stream inverter
Np3l2 pl3 sb2 x3l vdd pmos_lvt l=20n nfin=1 $ drives the stream inverter
Nn3l3 pl0 s3 x3l vss nmos_lvt l=20n nfin=1 $ drives the stream inverter
Np3l3 pl0 sb3 x3l vdd pmos_lvt l=20n nfin=1 $ drives the stream inverter
Npi3l t3lsbb x3l vdd vdd pmos_lvt l=20n nfin=2 $ twenty fins of tap gate drivers
Nni3l t3lsbb x3l vss vss nmos_lvt l=20n nfin=2 $ twenty fins of tap gate drivers
Npo3l t3lsb t3lsbb vdd vdd pmos_lvt l=20n nfin=2 $ twenty fins of tap gate drivers
Nno3l t3lsb t3lsbb vss vss nmos_lvt l=20n nfin=2 $ twenty fins of tap gate drivers

* current taps on the hybrid load
xt0 t0msb t0msbb t0lsb t0lsbb c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 outp outn nb_fir vdd vss fir_tap
xt1 t1msb t1msbb t1lsb t1lsbb c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 outp outn nb_fir vdd vss fir_tap
xt2 t2msb t2msbb t2lsb t2lsbb c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 outp outn nb_fir vdd vss fir_tap
xt3 t3msb t3msbb t3lsb t3lsbb c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 outp outn nb_fir vdd vss fir_tap

Cw_halfb halfb vss {cwire}
Cw_pc0 pc0 vss {cwire}
Cw_pc1 pc1 vss {cwire}
Cw_pc2 pc2 vss {cwire}
Cw_pc3 pc3 vss {cwire}
Cw_pm0 pm0 vss {cwire}
Cw_pm0b pm0b vss {cwire}
Cw_pm1 pm1 vss {cwire}
Cw_pm1b pm1b vss {cwire}
Cw_pm2 pm2 vss {cwire}
Cw_pm2b pm2b vss {cwire}
Cw_pm3 pm3 vss {cwire}
Cw_pm3b pm3b vss {cwire}
Cw_pl0 pl0 vss {cwire}
Cw_pl0b pl0b vss {cwire}
Cw_pl1 pl1 vss {cwire}
Cw_pl1b pl1b vss {cwire}
Cw_pl2 pl2 vss {cwire}
Cw_pl2b pl2b vss {cwire}
Cw_pl3 pl3 vss {cwire}
Cw_pl3b pl3b vss {cwire}
Cw_ab0 ab0 vss {cwire}
Cw_dr0 dr0 vss {cwire}
Cw_dl0 dl0 vss {cwire}
Cw_tc0 tc0 vss {cwire}
Cw_ab90 ab90 vss {cwire}
Cw_dr90 dr90 vss {cwire}
Cw_dl90 dl90 vss {cwire}
Cw_tc90 tc90 vss {cwire}
Cw_ab180 ab180 vss {cwire}
Cw_dr180 dr180 vss {cwire}
Cw_dl180 dl180 vss {cwire}
Cw_tc180 tc180 vss {cwire}
Cw_ab270 ab270 vss {cwire}
Cw_dr270 dr270 vss {cwire}
Cw_dl270 dl270 vss {cwire}
Cw_tc270 tc270 vss {cwire}
Cw_sb0 sb0 vss {cwire}
Cw_ns0 ns0 vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_sb1 sb1 vss {cwire}
Cw_ns1 ns1 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_sb2 sb2 vss {cwire}
Cw_ns2 ns2 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_sb3 sb3 vss {cwire}
Cw_ns3 ns3 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_x0m x0m vss {cwire}
Cw_x0l x0l vss {cwire}
Cw_t0msb t0msb vss {cwire}
Cw_t0msbb t0msbb vss {cwire}
Cw_t0lsb t0lsb vss {cwire}
Cw_t0lsbb t0lsbb vss {cwire}
Cw_x1m x1m vss {cwire}
Cw_x1l x1l vss {cwire}
Cw_t1msb t1msb vss {cwire}
Cw_t1msbb t1msbb vss {cwire}
Cw_t1lsb t1lsb vss {cwire}
Cw_t1lsbb t1lsbb vss {cwire}
Cw_x2m x2m vss {cwire}
Cw_x2l x2l vss {cwire}
Cw_t2msb t2msb vss {cwire}
Cw_t2msbb t2msbb vss {cwire}
Cw_t2lsb t2lsb vss {cwire}
Cw_t2lsbb t2lsbb vss {cwire}
Cw_x3m x3m vss {cwire}
Cw_x3l x3l vss {cwire}
Cw_t3msb t3msb vss {cwire}
Cw_t3msbb t3msbb vss {cwire}
Cw_t3lsb t3lsb vss {cwire}
Cw_t3lsbb t3lsbb vss {cwire}
.ends
