* supplies lead the port list: ngspice takes a node past about the 90th port of an instance
* for a parameter when a .param of that name exists, and every corner defines vdd
.subckt lane vdd vss txrx_p txrx_n fclk_p fclk_n ck4_0 ck4_90 ck4_180 ck4_270
+ txd_msb0 txd_msb1 txd_msb2 txd_msb3 txd_msb4 txd_msb5 txd_msb6 txd_msb7
+ txd_lsb0 txd_lsb1 txd_lsb2 txd_lsb3 txd_lsb4 txd_lsb5 txd_lsb6 txd_lsb7
+ tx_clk2g rx_clk2g
+ rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxd8 rxd9 rxd10 rxd11 rxd12 rxd13 rxd14 rxd15 rxd16 rxd17 rxd18 rxd19 rxd20 rxd21 rxd22 rxd23
+ hyb_w0 hyb_w1 hyb_w2 hyb_w3 hyb_w4 hyb_w5
+ hyb_rp0 hyb_rp1 hyb_rp2
+ ctle_long
+ fir_c0_0 fir_c0_1 fir_c0_2 fir_c0_3 fir_c0_4 fir_c0_5
+ fir_c1_0 fir_c1_1 fir_c1_2 fir_c1_3 fir_c1_4 fir_c1_5
+ fir_c2_0 fir_c2_1 fir_c2_2 fir_c2_3 fir_c2_4 fir_c2_5
+ fir_c3_0 fir_c3_1 fir_c3_2 fir_c3_3 fir_c3_4 fir_c3_5
+ fir_half
+ thr0_0 thr0_1 thr0_2 thr0_3 thr0_4 thr0_5 thr0_6 thr0_7
+ thr1_0 thr1_1 thr1_2 thr1_3 thr1_4 thr1_5 thr1_6 thr1_7
+ thr2_0 thr2_1 thr2_2 thr2_3 thr2_4 thr2_5 thr2_6 thr2_7
+ thr3_0 thr3_1 thr3_2 thr3_3 thr3_4 thr3_5 thr3_6 thr3_7
+ thr4_0 thr4_1 thr4_2 thr4_3 thr4_4 thr4_5 thr4_6 thr4_7
+ thr5_0 thr5_1 thr5_2 thr5_3 thr5_4 thr5_5 thr5_6 thr5_7
+ ckdly0 ckdly1 ckdly2 ckdly3 ckdly4 ckdly5 ckdly6
+ txrst rxrst iref

* reference and bias
xbias iref nb_hyb nb_fir nb_ctle nb_thr nb_clk vdd vss bias

* transmitter
xser2 txd_msb0 txd_msb1 txd_msb2 txd_msb3 txd_msb4 txd_msb5 txd_msb6 txd_msb7 txd_lsb0 txd_lsb1 txd_lsb2 txd_lsb3 txd_lsb4 txd_lsb5 txd_lsb6 txd_lsb7 ck4_0 ck4_90 ck4_180 ck4_270 txrst
+ qm0 qm1 qm2 qm3 ql0 ql1 ql2 ql3 tx_clk2g vdd vss ser2
xsermsb qm0 qm1 qm2 qm3 ck4_0 ck4_90 ck4_180 ck4_270 msb msbb rm0 rm1 rm2 rm3 vdd vss ser4
xserlsb ql0 ql1 ql2 ql3 ck4_0 ck4_90 ck4_180 ck4_270 lsb lsbb rl0 rl1 rl2 rl3 vdd vss ser4
xdriver msb msbb lsb lsbb vsp vsn vdd vss sst_driver

* line pads
cpadp txrx_p vss {150f*cspread}
cpadn txrx_n vss {150f*cspread}

* hybrid and echo taps on its shared load
xhybrid txrx_p txrx_n vsp vsn hyb_w0 hyb_w1 hyb_w2 hyb_w3 hyb_w4 hyb_w5 hyb_rp0 hyb_rp1 hyb_rp2 hyb_p hyb_n nb_hyb vdd vss hybrid
xfir rm0 rm1 rm2 rm3 rl0 rl1 rl2 rl3 ck4_0 ck4_90 ck4_180 ck4_270
+ fir_c0_0 fir_c0_1 fir_c0_2 fir_c0_3 fir_c0_4 fir_c0_5 fir_c1_0 fir_c1_1 fir_c1_2 fir_c1_3 fir_c1_4 fir_c1_5
+ fir_c2_0 fir_c2_1 fir_c2_2 fir_c2_3 fir_c2_4 fir_c2_5 fir_c3_0 fir_c3_1 fir_c3_2 fir_c3_3 fir_c3_4 fir_c3_5
+ fir_half hyb_p hyb_n nb_fir vdd vss echo_fir

* equaliser
xctle hyb_p hyb_n ctle_long slp sln nb_ctle vdd vss ctle

* thresholds and slicers: 0 low, 1 middle, 2 high on clk; 3 to 5 the same on clkb
xthr0 thr0_0 thr0_1 thr0_2 thr0_3 thr0_4 thr0_5 thr0_6 thr0_7 thp0 thn0 nb_thr vdd vss thr_dac
xthr1 thr1_0 thr1_1 thr1_2 thr1_3 thr1_4 thr1_5 thr1_6 thr1_7 thp1 thn1 nb_thr vdd vss thr_dac
xthr2 thr2_0 thr2_1 thr2_2 thr2_3 thr2_4 thr2_5 thr2_6 thr2_7 thp2 thn2 nb_thr vdd vss thr_dac
xthr3 thr3_0 thr3_1 thr3_2 thr3_3 thr3_4 thr3_5 thr3_6 thr3_7 thp3 thn3 nb_thr vdd vss thr_dac
xthr4 thr4_0 thr4_1 thr4_2 thr4_3 thr4_4 thr4_5 thr4_6 thr4_7 thp4 thn4 nb_thr vdd vss thr_dac
xthr5 thr5_0 thr5_1 thr5_2 thr5_3 thr5_4 thr5_5 thr5_6 thr5_7 thp5 thn5 nb_thr vdd vss thr_dac
xslicer0 slp sln thp0 thn0 clk d0 vdd vss slicer
xslicer1 slp sln thp1 thn1 clk d1 vdd vss slicer
xslicer2 slp sln thp2 thn2 clk d2 vdd vss slicer
xslicer3 slp sln thp3 thn3 clkb d3 vdd vss slicer
xslicer4 slp sln thp4 thn4 clkb d4 vdd vss slicer
xslicer5 slp sln thp5 thn5 clkb d5 vdd vss slicer

* forwarded clock
cfclkp fclk_p vss {150f*cspread}
cfclkn fclk_n vss {150f*cspread}
xclkrx fclk_p fclk_n ckdly0 ckdly1 ckdly2 ckdly3 ckdly4 ckdly5 ckdly6 clk clkb nb_clk vdd vss clk_rx

* demultiplexer
xdemux d0 d1 d2 d3 d4 d5 clk clkb rxrst rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxd8 rxd9 rxd10 rxd11 rxd12 rxd13 rxd14 rxd15 rxd16 rxd17 rxd18 rxd19 rxd20 rxd21 rxd22 rxd23 rx_clk2g vdd vss demux

* wire loads
cw_nb_hyb nb_hyb vss {cwire}
cw_nb_fir nb_fir vss {cwire}
cw_nb_ctle nb_ctle vss {cwire}
cw_nb_thr nb_thr vss {cwire}
cw_nb_clk nb_clk vss {cwire}
cw_qm0 qm0 vss {cwire}
cw_qm1 qm1 vss {cwire}
cw_qm2 qm2 vss {cwire}
cw_qm3 qm3 vss {cwire}
cw_ql0 ql0 vss {cwire}
cw_ql1 ql1 vss {cwire}
cw_ql2 ql2 vss {cwire}
cw_ql3 ql3 vss {cwire}
cw_rm0 rm0 vss {cwire}
cw_rm1 rm1 vss {cwire}
cw_rm2 rm2 vss {cwire}
cw_rm3 rm3 vss {cwire}
cw_rl0 rl0 vss {cwire}
cw_rl1 rl1 vss {cwire}
cw_rl2 rl2 vss {cwire}
cw_rl3 rl3 vss {cwire}
cw_msb msb vss {cwire}
cw_msbb msbb vss {cwire}
cw_lsb lsb vss {cwire}
cw_lsbb lsbb vss {cwire}
cw_vsp vsp vss {cwire}
cw_vsn vsn vss {cwire}
cw_hyb_p hyb_p vss {cwire}
cw_hyb_n hyb_n vss {cwire}
cw_slp slp vss {cwire}
cw_sln sln vss {cwire}
cw_thp0 thp0 vss {cwire}
cw_thn0 thn0 vss {cwire}
cw_thp1 thp1 vss {cwire}
cw_thn1 thn1 vss {cwire}
cw_thp2 thp2 vss {cwire}
cw_thn2 thn2 vss {cwire}
cw_thp3 thp3 vss {cwire}
cw_thn3 thn3 vss {cwire}
cw_thp4 thp4 vss {cwire}
cw_thn4 thn4 vss {cwire}
cw_thp5 thp5 vss {cwire}
cw_thn5 thn5 vss {cwire}
cw_d0 d0 vss {cwire}
cw_d1 d1 vss {cwire}
cw_d2 d2 vss {cwire}
cw_d3 d3 vss {cwire}
cw_d4 d4 vss {cwire}
cw_d5 d5 vss {cwire}
cw_clk clk vss {cwire}
cw_clkb clkb vss {cwire}
.ends lane
