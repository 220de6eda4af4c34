.subckt echo_fir qm0 qm1 qm2 qm3 ql0 ql1 ql2 ql3 ck4_0 ck4_90 ck4_180 ck4_270 clk2g
+ c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5
+ lag0 lag1 lag2 half outp outn nb_fir vdd vss

* static selects
xl0 lag0 lag0b vdd vss inv
xl1 lag1 lag1b vdd vss inv
xl2 lag2 lag2b vdd vss inv
xh half halfb vdd vss inv

* history clock, one input gate on every phase
xhc180 ck4_180 hb vdd vss inv
Nphc hck hb vdd vdd pmos_lvt l=20n nfin=6 $ clocks twenty flops
Nnhc hck hb vss vss nmos_lvt l=20n nfin=6 $ clocks twenty flops
xhc0 ck4_0 hd0 vdd vss inv
xhc90 ck4_90 hd90 vdd vss inv
xhc270 ck4_270 hd270 vdd vss inv

* tap clocks, direct or half a UI late
xd0 ck4_0 dl0 vdd vss fir_delay
xd90 ck4_90 dl90 vdd vss fir_delay
xd180 ck4_180 dl180 vdd vss fir_delay
xd270 ck4_270 dl270 vdd vss fir_delay
Nnd0 ck4_0 halfb tc0 vss nmos_lvt l=20n nfin=4 $ passes the clock to eight ser4 inputs
Npd0 ck4_0 half tc0 vdd pmos_lvt l=20n nfin=4 $ passes the clock to eight ser4 inputs
Nnh0 dl0 half tc0 vss nmos_lvt l=20n nfin=4 $ passes the clock to eight ser4 inputs
Nph0 dl0 halfb tc0 vdd pmos_lvt l=20n nfin=4 $ passes the clock to eight ser4 inputs
Nnd90 ck4_90 halfb tc90 vss nmos_lvt l=20n nfin=4 $ passes the clock to eight ser4 inputs
Npd90 ck4_90 half tc90 vdd pmos_lvt l=20n nfin=4 $ passes the clock to eight ser4 inputs
Nnh90 dl90 half tc90 vss nmos_lvt l=20n nfin=4 $ passes the clock to eight ser4 inputs
Nph90 dl90 halfb tc90 vdd pmos_lvt l=20n nfin=4 $ passes the clock to eight ser4 inputs
Nnd180 ck4_180 halfb tc180 vss nmos_lvt l=20n nfin=4 $ passes the clock to eight ser4 inputs
Npd180 ck4_180 half tc180 vdd pmos_lvt l=20n nfin=4 $ passes the clock to eight ser4 inputs
Nnh180 dl180 half tc180 vss nmos_lvt l=20n nfin=4 $ passes the clock to eight ser4 inputs
Nph180 dl180 halfb tc180 vdd pmos_lvt l=20n nfin=4 $ passes the clock to eight ser4 inputs
Nnd270 ck4_270 halfb tc270 vss nmos_lvt l=20n nfin=4 $ passes the clock to eight ser4 inputs
Npd270 ck4_270 half tc270 vdd pmos_lvt l=20n nfin=4 $ passes the clock to eight ser4 inputs
Nnh270 dl270 half tc270 vss nmos_lvt l=20n nfin=4 $ passes the clock to eight ser4 inputs
Nph270 dl270 halfb tc270 vdd pmos_lvt l=20n nfin=4 $ passes the clock to eight ser4 inputs

* history words on ck4_180, mid-way between ser2 launches
xh1m0 qm0 hck h1m0 h1m0b vdd vss ser_dff
xh1m1 qm1 hck h1m1 h1m1b vdd vss ser_dff
xh1m2 qm2 hck h1m2 h1m2b vdd vss ser_dff
xh1m3 qm3 hck h1m3 h1m3b vdd vss ser_dff
xh2m0 h1m0 hck h2m0 h2m0b vdd vss ser_dff
xh2m1 h1m1 hck h2m1 h2m1b vdd vss ser_dff
xh2m2 h1m2 hck h2m2 h2m2b vdd vss ser_dff
xh2m3 h1m3 hck h2m3 h2m3b vdd vss ser_dff
xh3m2 h2m2 hck h3m2 h3m2b vdd vss ser_dff
xh3m3 h2m3 hck h3m3 h3m3b vdd vss ser_dff
xh1l0 ql0 hck h1l0 h1l0b vdd vss ser_dff
xh1l1 ql1 hck h1l1 h1l1b vdd vss ser_dff
xh1l2 ql2 hck h1l2 h1l2b vdd vss ser_dff
xh1l3 ql3 hck h1l3 h1l3b vdd vss ser_dff
xh2l0 h1l0 hck h2l0 h2l0b vdd vss ser_dff
xh2l1 h1l1 hck h2l1 h2l1b vdd vss ser_dff
xh2l2 h1l2 hck h2l2 h2l2b vdd vss ser_dff
xh2l3 h1l3 hck h2l3 h2l3b vdd vss ser_dff
xh3l2 h2l2 hck h3l2 h3l2b vdd vss ser_dff
xh3l3 h2l3 hck h3l3 h3l3b vdd vss ser_dff

* lag windows: w(k) carries the symbol k + lag UI before the newest one in the word
xwm0 qm3 qm2 qm1 qm0 h1m3 h1m2 h1m1 h1m0 lag0 lag0b lag1 lag1b lag2 lag2b wm0 vdd vss fir_mux8
xwm1 qm2 qm1 qm0 h1m3 h1m2 h1m1 h1m0 h2m3 lag0 lag0b lag1 lag1b lag2 lag2b wm1 vdd vss fir_mux8
xwm2 qm1 qm0 h1m3 h1m2 h1m1 h1m0 h2m3 h2m2 lag0 lag0b lag1 lag1b lag2 lag2b wm2 vdd vss fir_mux8
xwm3 qm0 h1m3 h1m2 h1m1 h1m0 h2m3 h2m2 h2m1 lag0 lag0b lag1 lag1b lag2 lag2b wm3 vdd vss fir_mux8
xwm4 h1m3 h1m2 h1m1 h1m0 h2m3 h2m2 h2m1 h2m0 lag0 lag0b lag1 lag1b lag2 lag2b wm4 vdd vss fir_mux8
xwm5 h1m2 h1m1 h1m0 h2m3 h2m2 h2m1 h2m0 h3m3 lag0 lag0b lag1 lag1b lag2 lag2b wm5 vdd vss fir_mux8
xwm6 h1m1 h1m0 h2m3 h2m2 h2m1 h2m0 h3m3 h3m2 lag0 lag0b lag1 lag1b lag2 lag2b wm6 vdd vss fir_mux8
xwl0 ql3 ql2 ql1 ql0 h1l3 h1l2 h1l1 h1l0 lag0 lag0b lag1 lag1b lag2 lag2b wl0 vdd vss fir_mux8
xwl1 ql2 ql1 ql0 h1l3 h1l2 h1l1 h1l0 h2l3 lag0 lag0b lag1 lag1b lag2 lag2b wl1 vdd vss fir_mux8
xwl2 ql1 ql0 h1l3 h1l2 h1l1 h1l0 h2l3 h2l2 lag0 lag0b lag1 lag1b lag2 lag2b wl2 vdd vss fir_mux8
xwl3 ql0 h1l3 h1l2 h1l1 h1l0 h2l3 h2l2 h2l1 lag0 lag0b lag1 lag1b lag2 lag2b wl3 vdd vss fir_mux8
xwl4 h1l3 h1l2 h1l1 h1l0 h2l3 h2l2 h2l1 h2l0 lag0 lag0b lag1 lag1b lag2 lag2b wl4 vdd vss fir_mux8
xwl5 h1l2 h1l1 h1l0 h2l3 h2l2 h2l1 h2l0 h3l3 lag0 lag0b lag1 lag1b lag2 lag2b wl5 vdd vss fir_mux8
xwl6 h1l1 h1l0 h2l3 h2l2 h2l1 h2l0 h3l3 h3l2 lag0 lag0b lag1 lag1b lag2 lag2b wl6 vdd vss fir_mux8

* tap streams on the serialiser's own circuit
xs0m wm3 wm2 wm1 wm0 tc0 tc90 tc180 tc270 t0msb t0msbb vdd vss ser4
xs0l wl3 wl2 wl1 wl0 tc0 tc90 tc180 tc270 t0lsb t0lsbb vdd vss ser4
xs1m wm4 wm3 wm2 wm1 tc0 tc90 tc180 tc270 t1msb t1msbb vdd vss ser4
xs1l wl4 wl3 wl2 wl1 tc0 tc90 tc180 tc270 t1lsb t1lsbb vdd vss ser4
xs2m wm5 wm4 wm3 wm2 tc0 tc90 tc180 tc270 t2msb t2msbb vdd vss ser4
xs2l wl5 wl4 wl3 wl2 tc0 tc90 tc180 tc270 t2lsb t2lsbb vdd vss ser4
xs3m wm6 wm5 wm4 wm3 tc0 tc90 tc180 tc270 t3msb t3msbb vdd vss ser4
xs3l wl6 wl5 wl4 wl3 tc0 tc90 tc180 tc270 t3lsb t3lsbb vdd vss ser4

* current taps on the hybrid load
xt0 t0msb t0msbb t0lsb t0lsbb c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 outp outn nb_fir vdd vss fir_tap
xt1 t1msb t1msbb t1lsb t1lsbb c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 outp outn nb_fir vdd vss fir_tap
xt2 t2msb t2msbb t2lsb t2lsbb c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 outp outn nb_fir vdd vss fir_tap
xt3 t3msb t3msbb t3lsb t3lsbb c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 outp outn nb_fir vdd vss fir_tap

Cw_lag0b lag0b vss {cwire}
Cw_lag1b lag1b vss {cwire}
Cw_lag2b lag2b vss {cwire}
Cw_halfb halfb vss {cwire}
Cw_hb hb vss {cwire}
Cw_hck hck vss {cwire}
Cw_hd0 hd0 vss {cwire}
Cw_hd90 hd90 vss {cwire}
Cw_hd270 hd270 vss {cwire}
Cw_dl0 dl0 vss {cwire}
Cw_dl90 dl90 vss {cwire}
Cw_dl180 dl180 vss {cwire}
Cw_dl270 dl270 vss {cwire}
Cw_tc0 tc0 vss {cwire}
Cw_tc90 tc90 vss {cwire}
Cw_tc180 tc180 vss {cwire}
Cw_tc270 tc270 vss {cwire}
Cw_h1m0 h1m0 vss {cwire}
Cw_h1m1 h1m1 vss {cwire}
Cw_h1m2 h1m2 vss {cwire}
Cw_h1m3 h1m3 vss {cwire}
Cw_h1m0b h1m0b vss {cwire}
Cw_h1m1b h1m1b vss {cwire}
Cw_h1m2b h1m2b vss {cwire}
Cw_h1m3b h1m3b vss {cwire}
Cw_h2m0 h2m0 vss {cwire}
Cw_h2m1 h2m1 vss {cwire}
Cw_h2m2 h2m2 vss {cwire}
Cw_h2m3 h2m3 vss {cwire}
Cw_h2m0b h2m0b vss {cwire}
Cw_h2m1b h2m1b vss {cwire}
Cw_h2m2b h2m2b vss {cwire}
Cw_h2m3b h2m3b vss {cwire}
Cw_h3m2 h3m2 vss {cwire}
Cw_h3m3 h3m3 vss {cwire}
Cw_h3m2b h3m2b vss {cwire}
Cw_h3m3b h3m3b vss {cwire}
Cw_wm0 wm0 vss {cwire}
Cw_wm1 wm1 vss {cwire}
Cw_wm2 wm2 vss {cwire}
Cw_wm3 wm3 vss {cwire}
Cw_wm4 wm4 vss {cwire}
Cw_wm5 wm5 vss {cwire}
Cw_wm6 wm6 vss {cwire}
Cw_h1l0 h1l0 vss {cwire}
Cw_h1l1 h1l1 vss {cwire}
Cw_h1l2 h1l2 vss {cwire}
Cw_h1l3 h1l3 vss {cwire}
Cw_h1l0b h1l0b vss {cwire}
Cw_h1l1b h1l1b vss {cwire}
Cw_h1l2b h1l2b vss {cwire}
Cw_h1l3b h1l3b vss {cwire}
Cw_h2l0 h2l0 vss {cwire}
Cw_h2l1 h2l1 vss {cwire}
Cw_h2l2 h2l2 vss {cwire}
Cw_h2l3 h2l3 vss {cwire}
Cw_h2l0b h2l0b vss {cwire}
Cw_h2l1b h2l1b vss {cwire}
Cw_h2l2b h2l2b vss {cwire}
Cw_h2l3b h2l3b vss {cwire}
Cw_h3l2 h3l2 vss {cwire}
Cw_h3l3 h3l3 vss {cwire}
Cw_h3l2b h3l2b vss {cwire}
Cw_h3l3b h3l3b vss {cwire}
Cw_wl0 wl0 vss {cwire}
Cw_wl1 wl1 vss {cwire}
Cw_wl2 wl2 vss {cwire}
Cw_wl3 wl3 vss {cwire}
Cw_wl4 wl4 vss {cwire}
Cw_wl5 wl5 vss {cwire}
Cw_wl6 wl6 vss {cwire}
Cw_t0msb t0msb vss {cwire}
Cw_t0msbb t0msbb vss {cwire}
Cw_t0lsb t0lsb vss {cwire}
Cw_t0lsbb t0lsbb vss {cwire}
Cw_t1msb t1msb vss {cwire}
Cw_t1msbb t1msbb vss {cwire}
Cw_t1lsb t1lsb vss {cwire}
Cw_t1lsbb t1lsbb vss {cwire}
Cw_t2msb t2msb vss {cwire}
Cw_t2msbb t2msbb vss {cwire}
Cw_t2lsb t2lsb vss {cwire}
Cw_t2lsbb t2lsbb vss {cwire}
Cw_t3msb t3msb vss {cwire}
Cw_t3msbb t3msbb vss {cwire}
Cw_t3lsb t3lsb vss {cwire}
Cw_t3lsbb t3lsbb vss {cwire}
.ends
