hybrid in the front-end chain
.param cwire=0.15f
.param far_vppd=0.32
.csparam vddc={vdd}
.options klu itl1=500 itl2=200 itl4=40

* supplies, reference and bias
Vdd vdd 0 {vdd}
Vdh vdh 0 {vdd}
Vdc vdc 0 {vdd}
Iref vdd iref 10u
Xbias iref nb_hyb nb_fir nb_ctle nb_thr nb_clk vdd 0 bias

* weight, pole trim and route
Vw0 w0 0 0
Vw1 w1 0 {vdd}
Vw2 w2 0 {vdd}
Vw3 w3 0 0
Vw4 w4 0 0
Vw5 w5 0 {vdd}
Vrp0 rp0 0 0
Vrp1 rp1 0 0
Vrp2 rp2 0 {vdd}
Vlong long 0 {vdd}

* symbol streams, with static levels for the dc analyses (our bits md and ld, far level fd from -3 to 3)
Vmd md 0 dc 1 pwl(
+ 0p 1 117.5p 1 132.5p 0 242.5p 0 257.5p 1 305p 1 320p 0 367.5p 0 382.5p 1 430p 1 445p 0 555p 0
+ 570p 1 617.5p 1 632.5p 0 680p 0 695p 1 805p 1 820p 0 867.5p 0 882.5p 1 930p 1 945p 0 1055p 0
+ 1070p 1 1180p 1 1195p 0 1305p 0 1320p 1 1430p 1 1445p 0 1492.5p 0 1507.5p 1 1617.5p 1 1632.5p 0
+ 1742.5p 0 1757.5p 1 1805p 1 1820p 0 1930p 0 1945p 1 2055p 1 2070p 0 2180p 0 2195p 1 2250p 1)
Vld ld 0 dc 0 pwl(
+ 0p 1 117.5p 1 132.5p 0 305p 0 320p 1 430p 1 445p 0 492.5p 0 507.5p 1 555p 1 570p 0 680p 0 695p 1
+ 867.5p 1 882.5p 0 1117.5p 0 1132.5p 1 1367.5p 1 1382.5p 0 1617.5p 0 1632.5p 1 1680p 1 1695p 0
+ 1742.5p 0 1757.5p 1 1805p 1 1820p 0 1867.5p 0 1882.5p 1 1992.5p 1 2007.5p 0 2055p 0 2070p 1
+ 2117.5p 1 2132.5p 0 2180p 0 2195p 1 2250p 1)
Vfd fd 0 dc 0 pwl(
+ 0p 3 115.5p 3 134.5p -3 240.5p -3 259.5p 3 303p 3 322p -3 365.5p -3 384.5p -1 428p -1 447p 1
+ 490.5p 1 509.5p 3 553p 3 572p -3 615.5p -3 634.5p -1 678p -1 697p 1 740.5p 1 759.5p 3 803p 3
+ 822p -3 928p -3 947p 1 990.5p 1 1009.5p -1 1053p -1 1072p 3 1115.5p 3 1134.5p -1 1178p -1 1197p 3
+ 1240.5p 3 1259.5p 1 1303p 1 1322p -1 1365.5p -1 1384.5p -3 1490.5p -3 1509.5p 1 1553p 1 1572p -1
+ 1615.5p -1 1634.5p 3 1740.5p 3 1759.5p -3 1803p -3 1822p 1 1865.5p 1 1884.5p -1 1990.5p -1
+ 2009.5p 1 2053p 1 2072p -3 2115.5p -3 2134.5p 3 2178p 3 2197p -3 2250p -3)

* our driver from 200 ohm sources with 15 ps edges
Em ms 0 md 0 {vdd}
Emb msx vdd md 0 {-vdd}
El ls 0 ld 0 {vdd}
Elb lsx vdd ld 0 {-vdd}
Rm ms msb 200
Rmb msx msbb 200
Rl ls lsb 200
Rlb lsx lsbb 200
Xdrv msb msbb lsb lsbb vsp vsn vdd 0 sst_driver

* far end launching far_vppd into 100 ohm, its pins straight on our pads
* with no channel the launch lands whole on the pad, so 0.32 Vppd stands for the long route's cursor
Vfc fc 0 {vdd/2}
Efp fp0 fc fd 0 {far_vppd/6}
Efn fn0 fc fd 0 {-far_vppd/6}
Vfap fp1 fp0 dc 0 ac 0
Vfan fn1 fn0 dc 0 ac 0
Rfp fp1 padp 50
Rfn fn1 padn 50
Cfp padp 0 150f
Cfn padn 0 150f
Cpp padp 0 {150f*cspread}
Cpn padn 0 {150f*cspread}

X1 padp padn vsp vsn w0 w1 w2 w3 w4 w5 rp0 rp1 rp2 outp outn nb_hyb vdh 0 hybrid

* four echo taps at code 0 with their streams held
Xt0 0 vdd 0 vdd 0 0 0 0 0 0 outp outn nb_fir vdd 0 fir_tap
Xt1 0 vdd 0 vdd 0 0 0 0 0 0 outp outn nb_fir vdd 0 fir_tap
Xt2 0 vdd 0 vdd 0 0 0 0 0 0 outp outn nb_fir vdd 0 fir_tap
Xt3 0 vdd 0 vdd 0 0 0 0 0 0 outp outn nb_fir vdd 0 fir_tap

* ctle and six slicers with their threshold dacs at code 0
Xctle outp outn long cp cn nb_ctle vdc 0 ctle
Vclk clks 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
Rclk clks clk 50
Xs0 cp cn thp0 thn0 clk q0 vdd 0 slicer
Xd0 0 0 0 0 0 0 0 0 thp0 thn0 nb_thr vdd 0 thr_dac
Xs1 cp cn thp1 thn1 clk q1 vdd 0 slicer
Xd1 0 0 0 0 0 0 0 0 thp1 thn1 nb_thr vdd 0 thr_dac
Xs2 cp cn thp2 thn2 clk q2 vdd 0 slicer
Xd2 0 0 0 0 0 0 0 0 thp2 thn2 nb_thr vdd 0 thr_dac
Xs3 cp cn thp3 thn3 clk q3 vdd 0 slicer
Xd3 0 0 0 0 0 0 0 0 thp3 thn3 nb_thr vdd 0 thr_dac
Xs4 cp cn thp4 thn4 clk q4 vdd 0 slicer
Xd4 0 0 0 0 0 0 0 0 thp4 thn4 nb_thr vdd 0 thr_dac
Xs5 cp cn thp5 thn5 clk q5 vdd 0 slicer
Xd5 0 0 0 0 0 0 0 0 thp5 thn5 nb_thr vdd 0 thr_dac

* common-mode probe and loop break for the cmfb
Izp 0 outp dc 0 ac 0
Izn 0 outn dc 0 ac 0
Chold x1.pg 0 1e-21

* copy with forced inputs and held outputs, for the pairs alone
Vx x2 0 0
Vy y2 0 0
Ex2p pad2p cm2 x2 0 0.5
Ex2n pad2n cm2 x2 0 -0.5
Ey2p vs2p cm2 y2 0 0.5
Ey2n vs2n cm2 y2 0 -0.5
Vcm2 cm2 0 {vdd/2}
Vo2p out2p 0 0.45
Vo2n out2n 0 0.45
X2 pad2p pad2n vs2p vs2n w0 w1 w2 w3 w4 w5 rp0 rp1 rp2 out2p out2n nb_hyb vdd 0 hybrid
* the held outputs leave the copy's cmfb without a loop, so its load gate is held off to keep it from a rail
Vpg2 x2.pg 0 {vdd}

.control
* measure
* a shunt on every node keeps the operating points from stalling on the taps' and dacs' idle nodes
option rshunt=1e9

* quiet point, outbound at +1 and the far end at mid level
let code = 38
let wgt = 1
foreach bit 0 1 2 3 4 5
  let lvl = vddc*(floor(code/wgt)-2*floor(code/(2*wgt)))
  alter vw$bit dc = $&lvl
  let wgt = 2*wgt
end
op
let out_cm = (v(outp)+v(outn))/2
let ctle_cm = (v(cp)+v(cn))/2
let pwr = -i(vdh)*vddc*1000
echo out_cm_V = $&out_cm
echo ctle_out_cm_V = $&ctle_cm
echo power_mW = $&pwr

* inbound gain, pad to ctle output
alter vfap acmag=0.5
alter vfan acmag=0.5
alter vfan acphase=180
ac dec 10 1meg 8g
let gin = mag((v(cp)-v(cn))/(v(padp)-v(padn)))
let ghyb = mag((v(outp)-v(outn))/(v(padp)-v(padn)))
let gain_dc = gin[0]
let gain_8g = gin[length(gin)-1]
let ghyb_dc = ghyb[0]
let ghyb_8g_dB = db(ghyb[length(ghyb)-1]/ghyb[0])
echo inbound_gain_dc = $&gain_dc
echo inbound_gain_8g = $&gain_8g
echo hybrid_gain_dc = $&ghyb_dc
echo hybrid_rolloff_8g_dB = $&ghyb_8g_dB
alter vfap acmag=0
alter vfan acmag=0

* cmfb loop gain from the common-mode impedance, closed and with the load gate held
alter izp acmag=0.5
alter izn acmag=0.5
ac dec 20 1meg 100g
let zc = v(outp)+v(outn)
set closed = $curplot
alter chold = 1
ac dec 20 1meg 100g
let zo = v(outp)+v(outn)
let loop = zo/{$closed}.zc - 1
let loopmag = mag(loop)
let loopph = cph(loop)*180/pi
meas ac cmfb_ugf_Hz when loopmag=1
meas ac cmfb_loop_phase_deg find loopph at=cmfb_ugf_Hz
let pm = 180 + cmfb_loop_phase_deg
let ldc = db(loopmag[0])
echo cmfb_pm_deg = $&pm
echo cmfb_loop_dc_dB = $&ldc
alter chold = 1e-21
alter izp acmag=0
alter izn acmag=0

* weight at codes 0, 32 and 63 from the copy with forced inputs
foreach code 0 32 63
  let code = $code
  let wgt = 1
  foreach bit 0 1 2 3 4 5
    let lvl = vddc*(floor(code/wgt)-2*floor(code/(2*wgt)))
    alter vw$bit dc = $&lvl
    let wgt = 2*wgt
  end
  dc vx -0.005 0.005 0.01
  let gv = (i(vo2p)[1]-i(vo2n)[1]-i(vo2p)[0]+i(vo2n)[0])/0.01
  set gvs = "$&gv"
  dc vy -0.005 0.005 0.01
  let gs = (i(vo2p)[1]-i(vo2n)[1]-i(vo2p)[0]+i(vo2n)[0])/0.01
  let weight = -2*$gvs/gs
  echo weight_code$code = $&weight
end

* outbound echo at our outer levels with the far end at mid level
* ld in quarter steps: a whole step loses the sweep's operating point at ss_cold
foreach code 0 31 32 63
  let code = $code
  let wgt = 1
  foreach bit 0 1 2 3 4 5
    let lvl = vddc*(floor(code/wgt)-2*floor(code/(2*wgt)))
    alter vw$bit dc = $&lvl
    let wgt = 2*wgt
  end
  dc vld 0 1 0.25 vmd 0 1 1
  let echo = 500*(v(cp)[9]-v(cn)[9]-v(cp)[0]+v(cn)[0])
  set echo$code = "$&echo"
end
alter vmd dc=1
alter vld dc=0
let e0 = $echo0
let e63 = $echo63
let null = 63*e0/(e0-e63)
let step = abs(e63-e0)/63
let msbstep = abs($echo32 - $echo31)
echo weight_step_mV = $&step
echo weight_step_msb_mV = $&msbstep
echo null_code = $&null
let code = floor(null+0.5)
if code lt 0
  let code = 0
end
if code gt 63
  let code = 63
end
set nullcode = "$&code"

* residue tied to our own symbols at the nearest code, after the best linear echo
let wgt = 1
foreach bit 0 1 2 3 4 5
  let lvl = vddc*(floor(code/wgt)-2*floor(code/(2*wgt)))
  alter vw$bit dc = $&lvl
  let wgt = 2*wgt
end
set ylist = ""
foreach fl -3 -1 1 3
  alter vfd dc=$fl
  dc vld 0 1 0.25 vmd 0 1 1
  let y0 = 1000*(v(cp)[0]-v(cn)[0])
  let y1 = 1000*(v(cp)[4]-v(cn)[4])
  let y2 = 1000*(v(cp)[5]-v(cn)[5])
  let y3 = 1000*(v(cp)[9]-v(cn)[9])
  set ylist = "$ylist ($&y0) ($&y1) ($&y2) ($&y3)"
end
alter vfd dc=0
echo levels at the ctle output mV $ylist
compose yv values $ylist
let c = ((-3)*yv[0] + (-1)*yv[1] + (1)*yv[2] + (3)*yv[3] + (-3)*yv[4] + (-1)*yv[5] + (1)*yv[6] + (3)*yv[7] + (-3)*yv[8] + (-1)*yv[9] + (1)*yv[10] + (3)*yv[11] + (-3)*yv[12] + (-1)*yv[13] + (1)*yv[14] + (3)*yv[15])/80
let mean0 = (yv[0]+yv[1]+yv[2]+yv[3])/4
let mean1 = (yv[4]+yv[5]+yv[6]+yv[7])/4
let mean2 = (yv[8]+yv[9]+yv[10]+yv[11])/4
let mean3 = (yv[12]+yv[13]+yv[14]+yv[15])/4
let res = 0
let r = abs(yv[0] - mean0 - (-3)*c)
if r gt res
  let res = r
end
let r = abs(yv[1] - mean0 - (-1)*c)
if r gt res
  let res = r
end
let r = abs(yv[2] - mean0 - (1)*c)
if r gt res
  let res = r
end
let r = abs(yv[3] - mean0 - (3)*c)
if r gt res
  let res = r
end
let r = abs(yv[4] - mean1 - (-3)*c)
if r gt res
  let res = r
end
let r = abs(yv[5] - mean1 - (-1)*c)
if r gt res
  let res = r
end
let r = abs(yv[6] - mean1 - (1)*c)
if r gt res
  let res = r
end
let r = abs(yv[7] - mean1 - (3)*c)
if r gt res
  let res = r
end
let r = abs(yv[8] - mean2 - (-3)*c)
if r gt res
  let res = r
end
let r = abs(yv[9] - mean2 - (-1)*c)
if r gt res
  let res = r
end
let r = abs(yv[10] - mean2 - (1)*c)
if r gt res
  let res = r
end
let r = abs(yv[11] - mean2 - (3)*c)
if r gt res
  let res = r
end
let r = abs(yv[12] - mean3 - (-3)*c)
if r gt res
  let res = r
end
let r = abs(yv[13] - mean3 - (-1)*c)
if r gt res
  let res = r
end
let r = abs(yv[14] - mean3 - (1)*c)
if r gt res
  let res = r
end
let r = abs(yv[15] - mean3 - (3)*c)
if r gt res
  let res = r
end
let gmin = 1e9
let gmax = -1e9
let gi = (yv[12]-yv[0])/6
if gi lt gmin
  let gmin = gi
end
if gi gt gmax
  let gmax = gi
end
let gi = (yv[13]-yv[1])/6
if gi lt gmin
  let gmin = gi
end
if gi gt gmax
  let gmax = gi
end
let gi = (yv[14]-yv[2])/6
if gi lt gmin
  let gmin = gi
end
if gi gt gmax
  let gmax = gi
end
let gi = (yv[15]-yv[3])/6
if gi lt gmin
  let gmin = gi
end
if gi gt gmax
  let gmax = gi
end
let gmod = 100*(gmax-gmin)/gmax
echo own_symbol_residue_mV = $&res
echo inbound_gain_modulation_pct = $&gmod

* pair compression at the combined peak, at the nominal code
let code = 38
let wgt = 1
foreach bit 0 1 2 3 4 5
  let lvl = vddc*(floor(code/wgt)-2*floor(code/(2*wgt)))
  alter vw$bit dc = $&lvl
  let wgt = 2*wgt
end
dc vx -0.385 0.385 0.77
let big = i(vo2p)-i(vo2n)
let bigv = (big[1]-big[0])/0.77
set bigvs = "$&bigv"
dc vx -0.005 0.005 0.01
let small = i(vo2p)-i(vo2n)
let comp_v = 100*(1 - $bigvs/((small[1]-small[0])/0.01))
set compv = "$&comp_v"
dc vy -0.42 0.42 0.84
let big = i(vo2p)-i(vo2n)
let bigs = (big[1]-big[0])/0.84
set bigss = "$&bigs"
dc vy -0.005 0.005 0.01
let small = i(vo2p)-i(vo2n)
let comp_s = 100*(1 - $bigss/((small[1]-small[0])/0.01))
echo compression_v_pct = $compv
echo compression_vs_pct = $&comp_s

* end measure
* measure
* both waves at full swing from the null code, margins kept after the first symbols
let code = $nullcode
let wgt = 1
foreach bit 0 1 2 3 4 5
  let lvl = vddc*(floor(code/wgt)-2*floor(code/(2*wgt)))
  alter vw$bit dc = $&lvl
  let wgt = 2*wgt
end
save v(outp) v(outn) v(cp) v(cn) v(padp) v(padn) v(vsp) v(vsn) v(vdh) v(x1.cd) v(x1.ntail) v(x1.pbias)
+ v(x1.pg) v(x1.ssn) v(x1.ssp) v(x1.sv0n) v(x1.sv0p) v(x1.sv1n) v(x1.sv1p) v(x1.sv2n) v(x1.sv2p) v(x1.sv3n)
+ v(x1.sv3p) v(x1.sv4n) v(x1.sv4p) v(x1.sv5n) v(x1.sv5p) v(x1.svbn) v(x1.svbp) v(x1.ta)
save @n.x1.nvbp[vdssat] @n.x1.nvbp[ids] @n.x1.nvbn[vdssat] @n.x1.nvbn[ids] @n.x1.nsp[vdssat] @n.x1.nsp[ids]
+ @n.x1.nsn[vdssat] @n.x1.nsn[ids] @n.x1.nv0p[vdssat] @n.x1.nv0p[ids] @n.x1.nv0n[vdssat] @n.x1.nv0n[ids]
+ @n.x1.nv1p[vdssat] @n.x1.nv1p[ids] @n.x1.nv1n[vdssat] @n.x1.nv1n[ids] @n.x1.nv2p[vdssat] @n.x1.nv2p[ids]
+ @n.x1.nv2n[vdssat] @n.x1.nv2n[ids] @n.x1.nv3p[vdssat] @n.x1.nv3p[ids] @n.x1.nv3n[vdssat] @n.x1.nv3n[ids]
+ @n.x1.nv4p[vdssat] @n.x1.nv4p[ids] @n.x1.nv4n[vdssat] @n.x1.nv4n[ids] @n.x1.nv5p[vdssat] @n.x1.nv5p[ids]
+ @n.x1.nv5n[vdssat] @n.x1.nv5n[ids] @n.x1.ntvbp[vdssat] @n.x1.ntvbp[ids] @n.x1.ntvbn[vdssat] @n.x1.ntvbn[ids]
+ @n.x1.ntsp[vdssat] @n.x1.ntsp[ids] @n.x1.ntsn[vdssat] @n.x1.ntsn[ids] @n.x1.ntv0p[vdssat] @n.x1.ntv0p[ids]
+ @n.x1.ntv0n[vdssat] @n.x1.ntv0n[ids] @n.x1.ntv1p[vdssat] @n.x1.ntv1p[ids] @n.x1.ntv1n[vdssat]
+ @n.x1.ntv1n[ids] @n.x1.ntv2p[vdssat] @n.x1.ntv2p[ids] @n.x1.ntv2n[vdssat] @n.x1.ntv2n[ids]
+ @n.x1.ntv3p[vdssat] @n.x1.ntv3p[ids] @n.x1.ntv3n[vdssat] @n.x1.ntv3n[ids] @n.x1.ntv4p[vdssat]
+ @n.x1.ntv4p[ids] @n.x1.ntv4n[vdssat] @n.x1.ntv4n[ids] @n.x1.ntv5p[vdssat] @n.x1.ntv5p[ids]
+ @n.x1.ntv5n[vdssat] @n.x1.ntv5n[ids] @n.x1.nlp[vdssat] @n.x1.nlp[ids] @n.x1.nln[vdssat] @n.x1.nln[ids]
+ @n.x1.nct[vdssat] @n.x1.nct[ids] @n.x1.nc1[vdssat] @n.x1.nc1[ids] @n.x1.nc2[vdssat] @n.x1.nc2[ids]
+ @n.x1.ncd[vdssat] @n.x1.ncd[ids] @n.x1.ncm[vdssat] @n.x1.ncm[ids] @n.x1.nbm[vdssat] @n.x1.nbm[ids]
+ @n.x1.nbp[vdssat] @n.x1.nbp[ids] @n.x1.nbq[vdssat] @n.x1.nbq[ids] @n.x1.nbd[vdssat] @n.x1.nbd[ids]
* the slicers regenerate within a few ps at the fast corners, and newton stalls there under a longer step
option method=gear
tran 1p 2.25n 0.2n 1p
let worst = 1e3
let pair_margin = 1e3
let mg = 1000*vecmin(v(outn)-v(x1.svbp)-@n.x1.nvbp[vdssat]) + 1000*(mean(abs(@n.x1.nvbp[ids])) lt 1e-6)
if mg lt pair_margin
  let pair_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nvbp
end
let mg = 1000*vecmin(v(outp)-v(x1.svbn)-@n.x1.nvbn[vdssat]) + 1000*(mean(abs(@n.x1.nvbn[ids])) lt 1e-6)
if mg lt pair_margin
  let pair_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nvbn
end
let mg = 1000*vecmin(v(outp)-v(x1.ssp)-@n.x1.nsp[vdssat]) + 1000*(mean(abs(@n.x1.nsp[ids])) lt 1e-6)
if mg lt pair_margin
  let pair_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nsp
end
let mg = 1000*vecmin(v(outn)-v(x1.ssn)-@n.x1.nsn[vdssat]) + 1000*(mean(abs(@n.x1.nsn[ids])) lt 1e-6)
if mg lt pair_margin
  let pair_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nsn
end
let mg = 1000*vecmin(v(outn)-v(x1.sv0p)-@n.x1.nv0p[vdssat]) + 1000*(mean(abs(@n.x1.nv0p[ids])) lt 1e-6)
if mg lt pair_margin
  let pair_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nv0p
end
let mg = 1000*vecmin(v(outp)-v(x1.sv0n)-@n.x1.nv0n[vdssat]) + 1000*(mean(abs(@n.x1.nv0n[ids])) lt 1e-6)
if mg lt pair_margin
  let pair_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nv0n
end
let mg = 1000*vecmin(v(outn)-v(x1.sv1p)-@n.x1.nv1p[vdssat]) + 1000*(mean(abs(@n.x1.nv1p[ids])) lt 1e-6)
if mg lt pair_margin
  let pair_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nv1p
end
let mg = 1000*vecmin(v(outp)-v(x1.sv1n)-@n.x1.nv1n[vdssat]) + 1000*(mean(abs(@n.x1.nv1n[ids])) lt 1e-6)
if mg lt pair_margin
  let pair_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nv1n
end
let mg = 1000*vecmin(v(outn)-v(x1.sv2p)-@n.x1.nv2p[vdssat]) + 1000*(mean(abs(@n.x1.nv2p[ids])) lt 1e-6)
if mg lt pair_margin
  let pair_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nv2p
end
let mg = 1000*vecmin(v(outp)-v(x1.sv2n)-@n.x1.nv2n[vdssat]) + 1000*(mean(abs(@n.x1.nv2n[ids])) lt 1e-6)
if mg lt pair_margin
  let pair_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nv2n
end
let mg = 1000*vecmin(v(outn)-v(x1.sv3p)-@n.x1.nv3p[vdssat]) + 1000*(mean(abs(@n.x1.nv3p[ids])) lt 1e-6)
if mg lt pair_margin
  let pair_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nv3p
end
let mg = 1000*vecmin(v(outp)-v(x1.sv3n)-@n.x1.nv3n[vdssat]) + 1000*(mean(abs(@n.x1.nv3n[ids])) lt 1e-6)
if mg lt pair_margin
  let pair_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nv3n
end
let mg = 1000*vecmin(v(outn)-v(x1.sv4p)-@n.x1.nv4p[vdssat]) + 1000*(mean(abs(@n.x1.nv4p[ids])) lt 1e-6)
if mg lt pair_margin
  let pair_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nv4p
end
let mg = 1000*vecmin(v(outp)-v(x1.sv4n)-@n.x1.nv4n[vdssat]) + 1000*(mean(abs(@n.x1.nv4n[ids])) lt 1e-6)
if mg lt pair_margin
  let pair_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nv4n
end
let mg = 1000*vecmin(v(outn)-v(x1.sv5p)-@n.x1.nv5p[vdssat]) + 1000*(mean(abs(@n.x1.nv5p[ids])) lt 1e-6)
if mg lt pair_margin
  let pair_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nv5p
end
let mg = 1000*vecmin(v(outp)-v(x1.sv5n)-@n.x1.nv5n[vdssat]) + 1000*(mean(abs(@n.x1.nv5n[ids])) lt 1e-6)
if mg lt pair_margin
  let pair_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nv5n
end
echo vds_margin_pair_mV = $&pair_margin
let tail_margin = 1e3
let mg = 1000*vecmin(v(x1.svbp)-@n.x1.ntvbp[vdssat]) + 1000*(mean(abs(@n.x1.ntvbp[ids])) lt 1e-6)
if mg lt tail_margin
  let tail_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = ntvbp
end
let mg = 1000*vecmin(v(x1.svbn)-@n.x1.ntvbn[vdssat]) + 1000*(mean(abs(@n.x1.ntvbn[ids])) lt 1e-6)
if mg lt tail_margin
  let tail_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = ntvbn
end
let mg = 1000*vecmin(v(x1.ssp)-@n.x1.ntsp[vdssat]) + 1000*(mean(abs(@n.x1.ntsp[ids])) lt 1e-6)
if mg lt tail_margin
  let tail_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = ntsp
end
let mg = 1000*vecmin(v(x1.ssn)-@n.x1.ntsn[vdssat]) + 1000*(mean(abs(@n.x1.ntsn[ids])) lt 1e-6)
if mg lt tail_margin
  let tail_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = ntsn
end
let mg = 1000*vecmin(v(x1.sv0p)-@n.x1.ntv0p[vdssat]) + 1000*(mean(abs(@n.x1.ntv0p[ids])) lt 1e-6)
if mg lt tail_margin
  let tail_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = ntv0p
end
let mg = 1000*vecmin(v(x1.sv0n)-@n.x1.ntv0n[vdssat]) + 1000*(mean(abs(@n.x1.ntv0n[ids])) lt 1e-6)
if mg lt tail_margin
  let tail_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = ntv0n
end
let mg = 1000*vecmin(v(x1.sv1p)-@n.x1.ntv1p[vdssat]) + 1000*(mean(abs(@n.x1.ntv1p[ids])) lt 1e-6)
if mg lt tail_margin
  let tail_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = ntv1p
end
let mg = 1000*vecmin(v(x1.sv1n)-@n.x1.ntv1n[vdssat]) + 1000*(mean(abs(@n.x1.ntv1n[ids])) lt 1e-6)
if mg lt tail_margin
  let tail_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = ntv1n
end
let mg = 1000*vecmin(v(x1.sv2p)-@n.x1.ntv2p[vdssat]) + 1000*(mean(abs(@n.x1.ntv2p[ids])) lt 1e-6)
if mg lt tail_margin
  let tail_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = ntv2p
end
let mg = 1000*vecmin(v(x1.sv2n)-@n.x1.ntv2n[vdssat]) + 1000*(mean(abs(@n.x1.ntv2n[ids])) lt 1e-6)
if mg lt tail_margin
  let tail_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = ntv2n
end
let mg = 1000*vecmin(v(x1.sv3p)-@n.x1.ntv3p[vdssat]) + 1000*(mean(abs(@n.x1.ntv3p[ids])) lt 1e-6)
if mg lt tail_margin
  let tail_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = ntv3p
end
let mg = 1000*vecmin(v(x1.sv3n)-@n.x1.ntv3n[vdssat]) + 1000*(mean(abs(@n.x1.ntv3n[ids])) lt 1e-6)
if mg lt tail_margin
  let tail_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = ntv3n
end
let mg = 1000*vecmin(v(x1.sv4p)-@n.x1.ntv4p[vdssat]) + 1000*(mean(abs(@n.x1.ntv4p[ids])) lt 1e-6)
if mg lt tail_margin
  let tail_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = ntv4p
end
let mg = 1000*vecmin(v(x1.sv4n)-@n.x1.ntv4n[vdssat]) + 1000*(mean(abs(@n.x1.ntv4n[ids])) lt 1e-6)
if mg lt tail_margin
  let tail_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = ntv4n
end
let mg = 1000*vecmin(v(x1.sv5p)-@n.x1.ntv5p[vdssat]) + 1000*(mean(abs(@n.x1.ntv5p[ids])) lt 1e-6)
if mg lt tail_margin
  let tail_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = ntv5p
end
let mg = 1000*vecmin(v(x1.sv5n)-@n.x1.ntv5n[vdssat]) + 1000*(mean(abs(@n.x1.ntv5n[ids])) lt 1e-6)
if mg lt tail_margin
  let tail_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = ntv5n
end
echo vds_margin_tail_mV = $&tail_margin
let load_margin = 1e3
let mg = 1000*vecmin(v(vdh)-v(outp)-abs(@n.x1.nlp[vdssat])) + 1000*(mean(abs(@n.x1.nlp[ids])) lt 1e-6)
if mg lt load_margin
  let load_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nlp
end
let mg = 1000*vecmin(v(vdh)-v(outn)-abs(@n.x1.nln[vdssat])) + 1000*(mean(abs(@n.x1.nln[ids])) lt 1e-6)
if mg lt load_margin
  let load_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nln
end
echo vds_margin_load_mV = $&load_margin
let cmfb_margin = 1e3
let mg = 1000*vecmin(v(x1.ta)-@n.x1.nct[vdssat]) + 1000*(mean(abs(@n.x1.nct[ids])) lt 1e-6)
if mg lt cmfb_margin
  let cmfb_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nct
end
let mg = 1000*vecmin(v(x1.cd)-v(x1.ta)-@n.x1.nc1[vdssat]) + 1000*(mean(abs(@n.x1.nc1[ids])) lt 1e-6)
if mg lt cmfb_margin
  let cmfb_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nc1
end
let mg = 1000*vecmin(v(x1.pg)-v(x1.ta)-@n.x1.nc2[vdssat]) + 1000*(mean(abs(@n.x1.nc2[ids])) lt 1e-6)
if mg lt cmfb_margin
  let cmfb_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nc2
end
let mg = 1000*vecmin(v(vdh)-v(x1.cd)-abs(@n.x1.ncd[vdssat])) + 1000*(mean(abs(@n.x1.ncd[ids])) lt 1e-6)
if mg lt cmfb_margin
  let cmfb_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = ncd
end
let mg = 1000*vecmin(v(vdh)-v(x1.pg)-abs(@n.x1.ncm[vdssat])) + 1000*(mean(abs(@n.x1.ncm[ids])) lt 1e-6)
if mg lt cmfb_margin
  let cmfb_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = ncm
end
echo vds_margin_cmfb_mV = $&cmfb_margin
let bias_margin = 1e3
let mg = 1000*vecmin(v(x1.pbias)-@n.x1.nbm[vdssat]) + 1000*(mean(abs(@n.x1.nbm[ids])) lt 1e-6)
if mg lt bias_margin
  let bias_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nbm
end
let mg = 1000*vecmin(v(vdh)-v(x1.pbias)-abs(@n.x1.nbp[vdssat])) + 1000*(mean(abs(@n.x1.nbp[ids])) lt 1e-6)
if mg lt bias_margin
  let bias_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nbp
end
let mg = 1000*vecmin(v(vdh)-v(x1.ntail)-abs(@n.x1.nbq[vdssat])) + 1000*(mean(abs(@n.x1.nbq[ids])) lt 1e-6)
if mg lt bias_margin
  let bias_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nbq
end
let mg = 1000*vecmin(v(x1.ntail)-@n.x1.nbd[vdssat]) + 1000*(mean(abs(@n.x1.nbd[ids])) lt 1e-6)
if mg lt bias_margin
  let bias_margin = mg
end
if mg lt worst
  let worst = mg
  set worstdev = nbd
end
echo vds_margin_bias_mV = $&bias_margin
echo vds_margin_mV = $&worst
echo worst device $worstdev
let swing = vecmax(v(cp)-v(cn)) - vecmin(v(cp)-v(cn))
let cm_tran = mean((v(outp)+v(outn))/2)
let padswing = vecmax(v(padp)-v(padn)) - vecmin(v(padp)-v(padn))
let vsswing = vecmax(v(vsp)-v(vsn)) - vecmin(v(vsp)-v(vsn))
echo ctle_out_swing_Vppd = $&swing
echo pad_swing_Vppd = $&padswing
echo vs_swing_Vppd = $&vsswing
echo out_cm_tran_V = $&cm_tran
* end measure
.endc
.end
