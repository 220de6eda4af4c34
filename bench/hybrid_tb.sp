hybrid testbench
.param cwire=0.15f

* weight and pole codes
.param w5=1 w4=0 w3=0 w2=0 w1=0 w0=0
.param rp2=1 rp1=0 rp0=0

* levels per side, per symbol unit
.param aout=0.075 ain={0.16/3}
.csparam aout={aout}
.csparam ain={ain}

* supplies and bias
Vdd vdd 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vcm cmo 0 {vdd/2}
Iref vdd nbx 10u
Nd nbx nbx 0 0 nmos_lvt l=20n nfin=2

* codes
Vw0 w0 0 {w0*vdd}
Vw1 w1 0 {w1*vdd}
Vw2 w2 0 {w2*vdd}
Vw3 w3 0 {w3*vdd}
Vw4 w4 0 {w4*vdd}
Vw5 w5 0 {w5*vdd}
Vrp0 rp0 0 {rp0*vdd}
Vrp1 rp1 0 {rp1*vdd}
Vrp2 rp2 0 {rp2*vdd}

* pam4 symbol streams
Vso so 0 dc 0 ac 1 pwl(
+ 0 1 62.5p 1 77.5p -1 125p -1 140p 3 187.5p 3 202.5p -3 250p -3 265p -3 312.5p -3
+ 327.5p -3 375p -3 390p 1 437.5p 1 452.5p -3 500p -3 515p 3 562.5p 3 577.5p 3 625p 3
+ 640p -3 687.5p -3 702.5p 3 750p 3 765p 3 812.5p 3 827.5p -3 875p -3 890p -1 937.5p -1
+ 952.5p -3 1000p -3 1015p -3 1062.5p -3 1077.5p -3 1125p -3 1140p -3 1187.5p -3 1202.5p -1
+ 1250p -1 1265p -3 1312.5p -3 1327.5p 3 1375p 3 1390p -3 1437.5p -3 1452.5p -1 1500p -1
+ 1515p 3 1562.5p 3 1577.5p 3 1625p 3 1640p 1 1687.5p 1 1702.5p 3 1750p 3 1765p -1
+ 1812.5p -1 1827.5p -3 1875p -3 1890p 1 1937.5p 1 1952.5p -3 2000p -3 2015p -3 2062.5p -3
+ 2077.5p -1 2125p -1 2140p 1 2187.5p 1 2202.5p -3 2250p -3 2265p -3 2312.5p -3 2327.5p -3
+ 2375p -3 2390p -1 2437.5p -1 2452.5p 3 2500p 3)
Vsi si 0 dc 0 ac 1 pwl(
+ 0 3 62.5p 3 77.5p 1 125p 1 140p 3 187.5p 3 202.5p 3 250p 3 265p 1 312.5p 1 327.5p 1
+ 375p 1 390p -1 437.5p -1 452.5p -1 500p -1 515p 3 562.5p 3 577.5p 3 625p 3 640p 1
+ 687.5p 1 702.5p 3 750p 3 765p 1 812.5p 1 827.5p 3 875p 3 890p 1 937.5p 1 952.5p -3
+ 1000p -3 1015p -3 1062.5p -3 1077.5p -3 1125p -3 1140p -1 1187.5p -1 1202.5p 1 1250p 1
+ 1265p -1 1312.5p -1 1327.5p 3 1375p 3 1390p 3 1437.5p 3 1452.5p -3 1500p -3 1515p -3
+ 1562.5p -3 1577.5p -3 1625p -3 1640p 1 1687.5p 1 1702.5p 1 1750p 1 1765p 3 1812.5p 3
+ 1827.5p 3 1875p 3 1890p -3 1937.5p -3 1952.5p 3 2000p 3 2015p 3 2062.5p 3 2077.5p 3
+ 2125p 3 2140p -3 2187.5p -3 2202.5p -3 2250p -3 2265p 1 2312.5p 1 2327.5p 3 2375p 3
+ 2390p 1 2437.5p 1 2452.5p 3 2500p 3)

* stand-in driver, 25 ohm per side
Edp dp cmo so 0 {aout}
Edn dn cmo so 0 {-aout}
Rdp dp vsp {25*rspread}
Rdn dn vsn {25*rspread}

* pads and matched line to the far end
Cpp padp 0 {150f*cspread}
Cpn padn 0 {150f*cspread}
Efp fp cmo si 0 {ain}
Efn fn cmo si 0 {-ain}
Rtp padp fp 50
Rtn padn fn 50

* ctle input, fir sink, cm probe
Cop outp 0 5f
Con outn 0 5f
Ifirp outp 0 dc 0
Ifirn outn 0 dc 0
Izp 0 outp dc 0 ac 0
Izn 0 outn dc 0 ac 0

X1 padp padn vsp vsn w0 w1 w2 w3 w4 w5 rp0 rp1 rp2 outp outn nbx vdd1 0 hybrid

* copy with the cmfb held at ac ground, for the loop gain
Rd4p cmo vs4p {25*rspread}
Rd4n cmo vs4n {25*rspread}
Cp4p pad4p 0 {150f*cspread}
Cp4n pad4n 0 {150f*cspread}
Rt4p pad4p cmo 50
Rt4n pad4n cmo 50
Co4p out4p 0 5f
Co4n out4n 0 5f
Iz4p 0 out4p dc 0 ac 0
Iz4n 0 out4n dc 0 ac 0
X4 pad4p pad4n vs4p vs4n w0 w1 w2 w3 w4 w5 rp0 rp1 rp2 out4p out4n nbx vdd 0 hybrid
Chold x4.pg 0 1

* copy with forced inputs and held outputs, for pair compression
Vx x2 0 0
Vy y2 0 0
Ex2p pad2p cmo x2 0 0.5
Ex2n pad2n cmo x2 0 -0.5
Ey2p vs2p cmo y2 0 0.5
Ey2n vs2n cmo y2 0 -0.5
Vo2p out2p 0 0.45
Vo2n out2n 0 0.45
X2 pad2p pad2n vs2p vs2n w0 w1 w2 w3 w4 w5 rp0 rp1 rp2 out2p out2n nbx vdd 0 hybrid

.control
* quiet operating point
op
let out_cm = (v(outp)+v(outn))/2
let pwr = -i(vdd1)*v(vdd1)*1000
echo out_cm_V = $&out_cm
echo power_mW = $&pwr

* with the fir's full sink current
alter ifirp dc=360u
alter ifirn dc=360u
op
let out_cm_fir = (v(outp)+v(outn))/2
echo out_cm_fir_V = $&out_cm_fir
alter ifirp dc=0
alter ifirn dc=0

* outbound and inbound transfer
alter vsi acmag=0
ac dec 40 1meg 8g
let hout = (v(outp)-v(outn))/(2*aout)
set outplot = $curplot
alter vsi acmag=1
alter vso acmag=0
ac dec 40 1meg 8g
let hin = (v(outp)-v(outn))/(2*ain)
let gpad = (v(outp)-v(outn))/(v(padp)-v(padn))
let sup = db(hin) - db({$outplot}.hout)
let sup_min = vecmin(sup)
let gdc = db(gpad[0])
let g8 = db(gpad[length(gpad)-1])
let sup_dc = sup[0]
echo suppression_dB = $&sup_min
echo suppression_dc_dB = $&sup_dc
echo gain_in_dB = $&gdc
echo gain_in_8g_dB = $&g8

* cmfb loop gain from closed and held cm impedance
alter vsi acmag=0
alter izp acmag=0.5
alter izn acmag=0.5
alter iz4p acmag=0.5
alter iz4n acmag=0.5
ac dec 40 1meg 100g
let zc = v(outp)+v(outn)
let zo = v(out4p)+v(out4n)
let loop = zo/zc - 1
let loopmag = mag(loop)
let loopph = cph(loop)*180/pi
meas ac cmfb_ugf_Hz when loopmag=1
meas ac cmfb_loop_phase_deg find loopph at=cmfb_ugf_Hz
let pm = 180 + cmfb_loop_phase_deg
let ldc = db(loopmag[0])
echo cmfb_pm_deg = $&pm
echo cmfb_loop_dc_dB = $&ldc

* pair compression at the combined peak
dc vx -0.395 0.395 0.005
let idif = i(vo2p)-i(vo2n)
let comp_v = 100*(1 - ((idif[156]-idif[2])/0.77)/((idif[80]-idif[78])/0.01))
set compv = "$&comp_v"
dc vy -0.43 0.43 0.005
let idif = i(vo2p)-i(vo2n)
let comp_s = 100*(1 - ((idif[170]-idif[2])/0.84)/((idif[87]-idif[85])/0.01))
let comp_v = $compv
let comp = max(comp_v, comp_s)
echo compression_v_pct = $&comp_v
echo compression_vs_pct = $&comp_s
echo compression_pct = $&comp

* full waves both ways, kept after the first symbols
save v(outp) v(outn) v(vdd1) v(x1.svbp) v(x1.svbn) v(x1.ssp) v(x1.ssn)
+ @n.x1.nvbp[vdssat] @n.x1.nvbn[vdssat] @n.x1.ntvbp[vdssat] @n.x1.ntvbn[vdssat]
+ @n.x1.nsp[vdssat] @n.x1.nsn[vdssat] @n.x1.ntsp[vdssat] @n.x1.ntsn[vdssat]
+ @n.x1.nlp[vdssat] @n.x1.nln[vdssat]
tran 0.5p 2.5n 0.3n 0.5p
let mvp = vecmin(v(outn)-v(x1.svbp)-@n.x1.nvbp[vdssat])
let mvn = vecmin(v(outp)-v(x1.svbn)-@n.x1.nvbn[vdssat])
let msp = vecmin(v(outp)-v(x1.ssp)-@n.x1.nsp[vdssat])
let msn = vecmin(v(outn)-v(x1.ssn)-@n.x1.nsn[vdssat])
let mtvp = vecmin(v(x1.svbp)-@n.x1.ntvbp[vdssat])
let mtvn = vecmin(v(x1.svbn)-@n.x1.ntvbn[vdssat])
let mtsp = vecmin(v(x1.ssp)-@n.x1.ntsp[vdssat])
let mtsn = vecmin(v(x1.ssn)-@n.x1.ntsn[vdssat])
let mlp = vecmin(v(vdd1)-v(outp)-@n.x1.nlp[vdssat])
let mln = vecmin(v(vdd1)-v(outn)-@n.x1.nln[vdssat])
let mpair = 1000*min(min(mvp,mvn),min(msp,msn))
let mtail = 1000*min(min(mtvp,mtvn),min(mtsp,mtsn))
let mload = 1000*min(mlp,mln)
let margin = min(min(mpair,mtail),mload)
let outpp = vecmax(v(outp)-v(outn)) - vecmin(v(outp)-v(outn))
echo vds_margin_mV = $&margin
echo vds_margin_pair_mV = $&mpair
echo vds_margin_tail_mV = $&mtail
echo vds_margin_load_mV = $&mload
echo out_swing_Vppd = $&outpp
.endc
.end
