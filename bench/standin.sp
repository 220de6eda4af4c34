.model standin_high sw vt=0.35 vh=0.01 ron=200 roff=1e12
.model standin_low sw vt=-0.35 vh=0.01 ron=200 roff=1e12

.subckt bias iref nb_hyb nb_fir nb_ctle nb_thr nb_clk vdd vss
rref iref vss 30k
vnb nb vss 0.3
rhyb nb nb_hyb 1k
rfir nb nb_fir 1k
rctle nb nb_ctle 1k
rthr nb nb_thr 1k
rclk nb nb_clk 1k
.ends bias

.subckt ser4 d0 d1 d2 d3 ck4_0 ck4_90 ck4_180 ck4_270 q qb vdd vss
rq q vss 10k
rqb qb vdd 10k
.ends ser4

.subckt echo_fir qm0 qm1 qm2 qm3 ql0 ql1 ql2 ql3 ck4_0 ck4_90 ck4_180 ck4_270 clk2g
+ c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5
+ c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5
+ lag0 lag1 lag2 half outp outn nb_fir vdd vss
rnull outp outn 1g
.ends echo_fir

* 3V - 2Vs with the V pair trimmed +-50 % over the weight code, the pad pole matched on Vs, 500 ohm load per side
.subckt hybrid padp padn vsp vsn w0 w1 w2 w3 w4 w5 rp0 rp1 rp2 outp outn nb_hyb vdd vss
rsensep vsp padp 25
rsensen vsn padn 25
bcode code vss v = (v(w0)>0.35) + 2*(v(w1)>0.35) + 4*(v(w2)>0.35) + 8*(v(w3)>0.35) + 16*(v(w4)>0.35) + 32*(v(w5)>0.35)
bvs vsd vss v = v(vsp) - v(vsn)
rvs vsd vsf 25
cvs vsf vss 150f
bdiff diff vss v = 0.5*(3*(1 + (v(code)-32)/64)*(v(padp)-v(padn)) - 2*v(vsf))
bp op vss v = 0.45 + 0.5*v(diff)
bn on vss v = 0.45 - 0.5*v(diff)
rop op outp 500
ron on outn 500
.ends hybrid

* long setting only: zero near 3 GHz, poles near 6 and 20 GHz
.subckt ctle inp inn long outp outn nb_ctle vdd vss
bx x vss v = v(inp) - v(inn)
r1 x y 1k
c1 x y 53f
r2 y vss 1k
r3 y z 100
c3 z vss 80f
bp outp vss v = 0.475 + 0.84*v(z)
bn outn vss v = 0.475 - 0.84*v(z)
.ends ctle

* sign-magnitude code, 2 mV a step at the slicer input
.subckt thr_dac c0 c1 c2 c3 c4 c5 c6 c7 thp thn nb_thr vdd vss
bmag mag vss v = (v(c0)>0.35) + 2*(v(c1)>0.35) + 4*(v(c2)>0.35) + 8*(v(c3)>0.35) + 16*(v(c4)>0.35) + 32*(v(c5)>0.35) + 64*(v(c6)>0.35)
bp thp vss v = 0.45 + 0.5*0.002*v(mag)*(1 - 2*(v(c7)>0.35))
bn thn vss v = 0.45 - 0.5*0.002*v(mag)*(1 - 2*(v(c7)>0.35))
.ends thr_dac

* comparator into a master-slave sample and hold, so q changes at the rising clock edge
.subckt slicer inp inn thp thn clk q vdd vss
bcmp cmp vss v = 0.35*(1 + tanh(400*((v(inp)-v(inn)) - (v(thp)-v(thn)))))
smaster cmp master vss clk standin_low
cmaster master vss 2f
bbuf buffered vss v = v(master)
sslave buffered q clk vss standin_high
cslave q vss 2f
.ends slicer
