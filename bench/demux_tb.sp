demux testbench
.param cwire=0.15f

* 8 GHz clocks through 50 ohm, 15 ps edges, clk rises at 100 ps + n 125 ps
Vdd vdd 0 {vdd}
Vdmx vdmx 0 {vdd}
Vckp ckp 0 pulse(0 {vdd} 92.5p 15p 15p 47.5p 125p)
Vckn ckn 0 pulse({vdd} 0 92.5p 15p 15p 47.5p 125p)
Rckp ckp clk 50
Rckn ckn clkb 50
* three slicer clock inputs on each phase
Cslp clk 0 4f
Csln clkb 0 4f

* reset released at 300 ps
Vrst rsts 0 pwl(0 {vdd} 292.5p {vdd} 307.5p 0)
Rrst rsts rxrst 200

* slicer outputs change 40 ps after their own clock edge, PRBS7 with one seed each
Vd0 ds0 0 pwl(0 0 132.5p 0 147.5p {vdd} 382.5p {vdd} 397.5p 0 507.5p 0 522.5p {vdd} 1007.5p {vdd} 1022.5p 0 1132.5p 0 1147.5p {vdd} 1382.5p {vdd} 1397.5p 0 1757.5p 0 1772.5p {vdd} 2007.5p {vdd} 2022.5p 0 2132.5p 0 2147.5p {vdd} 2257.5p {vdd} 2272.5p 0 2507.5p 0 2522.5p {vdd} 2632.5p {vdd} 2647.5p 0 2757.5p 0 2772.5p {vdd} 3132.5p {vdd} 3147.5p 0 3257.5p 0 3272.5p {vdd})
Rd0 ds0 d0 200
Vd1 ds1 0 pwl(0 0 257.5p 0 272.5p {vdd} 507.5p {vdd} 522.5p 0 632.5p 0 647.5p {vdd} 757.5p {vdd} 772.5p 0 882.5p 0 897.5p {vdd} 1132.5p {vdd} 1147.5p 0 1257.5p 0 1272.5p {vdd} 1757.5p {vdd} 1772.5p 0 1882.5p 0 1897.5p {vdd} 2132.5p {vdd} 2147.5p 0 2507.5p 0 2522.5p {vdd} 2757.5p {vdd} 2772.5p 0 2882.5p 0 2897.5p {vdd} 3007.5p {vdd} 3022.5p 0 3257.5p 0 3272.5p {vdd})
Rd1 ds1 d1 200
Vd2 ds2 0 pwl(0 0 757.5p 0 772.5p {vdd} 882.5p {vdd} 897.5p 0 1507.5p 0 1522.5p {vdd} 1757.5p {vdd} 1772.5p 0 2257.5p 0 2272.5p {vdd} 2382.5p {vdd} 2397.5p 0 2507.5p 0 2522.5p {vdd} 2632.5p {vdd} 2647.5p 0 3007.5p 0 3022.5p {vdd})
Rd2 ds2 d2 200
Vd3 ds3 0 pwl(0 0 195p 0 210p {vdd} 695p {vdd} 710p 0 820p 0 835p {vdd} 945p {vdd} 960p 0 1445p 0 1460p {vdd} 1820p {vdd} 1835p 0 2195p 0 2210p {vdd} 2320p {vdd} 2335p 0 2570p 0 2585p {vdd} 2695p {vdd} 2710p 0 2945p 0 2960p {vdd} 3195p {vdd} 3210p 0 3320p 0 3335p {vdd})
Rd3 ds3 d3 200
Vd4 ds4 0 pwl(0 0 195p 0 210p {vdd} 320p {vdd} 335p 0 570p 0 585p {vdd} 820p {vdd} 835p 0 945p 0 960p {vdd} 1195p {vdd} 1210p 0 1320p 0 1335p {vdd} 1445p {vdd} 1460p 0 1570p 0 1585p {vdd} 1820p {vdd} 1835p 0 1945p 0 1960p {vdd} 2445p {vdd} 2460p 0 2570p 0 2585p {vdd} 2820p {vdd} 2835p 0 3195p 0 3210p {vdd})
Rd4 ds4 d4 200
Vd5 ds5 0 pwl(0 0 320p 0 335p {vdd} 445p {vdd} 460p 0 820p 0 835p {vdd} 1320p {vdd} 1335p 0 1570p 0 1585p {vdd} 1695p {vdd} 1710p 0 2070p 0 2085p {vdd} 2195p {vdd} 2210p 0 2320p 0 2335p {vdd} 2570p {vdd} 2585p 0 2820p 0 2835p {vdd} 3195p {vdd} 3210p 0 3320p 0 3335p {vdd})
Rd5 ds5 d5 200

xdut d0 d1 d2 d3 d4 d5 clk clkb rxrst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 clk2g vdmx 0 demux
Cg clk2g 0 2f

* input flop setup and hold at the clk edge at 1350 ps
Vsu0 su0s 0 pwl(0 0 1346.5p 0 1361.5p {vdd})
Rsu0 su0s su0 200
xsu0 su0 clk clkb qsu0 vdd 0 demux_dff
Vsu1 su1s 0 pwl(0 0 1344.5p 0 1359.5p {vdd})
Rsu1 su1s su1 200
xsu1 su1 clk clkb qsu1 vdd 0 demux_dff
Vsu2 su2s 0 pwl(0 0 1342.5p 0 1357.5p {vdd})
Rsu2 su2s su2 200
xsu2 su2 clk clkb qsu2 vdd 0 demux_dff
Vsu3 su3s 0 pwl(0 0 1340.5p 0 1355.5p {vdd})
Rsu3 su3s su3 200
xsu3 su3 clk clkb qsu3 vdd 0 demux_dff
Vsu4 su4s 0 pwl(0 0 1338.5p 0 1353.5p {vdd})
Rsu4 su4s su4 200
xsu4 su4 clk clkb qsu4 vdd 0 demux_dff
Vsu5 su5s 0 pwl(0 0 1336.5p 0 1351.5p {vdd})
Rsu5 su5s su5 200
xsu5 su5 clk clkb qsu5 vdd 0 demux_dff
Vsu6 su6s 0 pwl(0 0 1334.5p 0 1349.5p {vdd})
Rsu6 su6s su6 200
xsu6 su6 clk clkb qsu6 vdd 0 demux_dff
Vsu7 su7s 0 pwl(0 0 1332.5p 0 1347.5p {vdd})
Rsu7 su7s su7 200
xsu7 su7 clk clkb qsu7 vdd 0 demux_dff
Vsu8 su8s 0 pwl(0 0 1330.5p 0 1345.5p {vdd})
Rsu8 su8s su8 200
xsu8 su8 clk clkb qsu8 vdd 0 demux_dff
Vsu9 su9s 0 pwl(0 0 1328.5p 0 1343.5p {vdd})
Rsu9 su9s su9 200
xsu9 su9 clk clkb qsu9 vdd 0 demux_dff
Vsu10 su10s 0 pwl(0 0 1326.5p 0 1341.5p {vdd})
Rsu10 su10s su10 200
xsu10 su10 clk clkb qsu10 vdd 0 demux_dff
Vsu11 su11s 0 pwl(0 0 1324.5p 0 1339.5p {vdd})
Rsu11 su11s su11 200
xsu11 su11 clk clkb qsu11 vdd 0 demux_dff
Vsu12 su12s 0 pwl(0 0 1322.5p 0 1337.5p {vdd})
Rsu12 su12s su12 200
xsu12 su12 clk clkb qsu12 vdd 0 demux_dff
Vho0 ho0s 0 pwl(0 {vdd} 1322.5p {vdd} 1337.5p 0)
Rho0 ho0s ho0 200
xho0 ho0 clk clkb qho0 vdd 0 demux_dff
Vho1 ho1s 0 pwl(0 {vdd} 1324.5p {vdd} 1339.5p 0)
Rho1 ho1s ho1 200
xho1 ho1 clk clkb qho1 vdd 0 demux_dff
Vho2 ho2s 0 pwl(0 {vdd} 1326.5p {vdd} 1341.5p 0)
Rho2 ho2s ho2 200
xho2 ho2 clk clkb qho2 vdd 0 demux_dff
Vho3 ho3s 0 pwl(0 {vdd} 1328.5p {vdd} 1343.5p 0)
Rho3 ho3s ho3 200
xho3 ho3 clk clkb qho3 vdd 0 demux_dff
Vho4 ho4s 0 pwl(0 {vdd} 1330.5p {vdd} 1345.5p 0)
Rho4 ho4s ho4 200
xho4 ho4 clk clkb qho4 vdd 0 demux_dff
Vho5 ho5s 0 pwl(0 {vdd} 1332.5p {vdd} 1347.5p 0)
Rho5 ho5s ho5 200
xho5 ho5 clk clkb qho5 vdd 0 demux_dff
Vho6 ho6s 0 pwl(0 {vdd} 1334.5p {vdd} 1349.5p 0)
Rho6 ho6s ho6 200
xho6 ho6 clk clkb qho6 vdd 0 demux_dff
Vho7 ho7s 0 pwl(0 {vdd} 1336.5p {vdd} 1351.5p 0)
Rho7 ho7s ho7 200
xho7 ho7 clk clkb qho7 vdd 0 demux_dff
Vho8 ho8s 0 pwl(0 {vdd} 1338.5p {vdd} 1353.5p 0)
Rho8 ho8s ho8 200
xho8 ho8 clk clkb qho8 vdd 0 demux_dff
Vho9 ho9s 0 pwl(0 {vdd} 1340.5p {vdd} 1355.5p 0)
Rho9 ho9s ho9 200
xho9 ho9 clk clkb qho9 vdd 0 demux_dff
Vho10 ho10s 0 pwl(0 {vdd} 1342.5p {vdd} 1357.5p 0)
Rho10 ho10s ho10 200
xho10 ho10 clk clkb qho10 vdd 0 demux_dff
Vho11 ho11s 0 pwl(0 {vdd} 1344.5p {vdd} 1359.5p 0)
Rho11 ho11s ho11 200
xho11 ho11 clk clkb qho11 vdd 0 demux_dff
Vho12 ho12s 0 pwl(0 {vdd} 1346.5p {vdd} 1361.5p 0)
Rho12 ho12s ho12 200
xho12 ho12 clk clkb qho12 vdd 0 demux_dff
Vho13 ho13s 0 pwl(0 {vdd} 1348.5p {vdd} 1363.5p 0)
Rho13 ho13s ho13 200
xho13 ho13 clk clkb qho13 vdd 0 demux_dff
Vho14 ho14s 0 pwl(0 {vdd} 1350.5p {vdd} 1365.5p 0)
Rho14 ho14s ho14 200
xho14 ho14 clk clkb qho14 vdd 0 demux_dff
Vho15 ho15s 0 pwl(0 {vdd} 1352.5p {vdd} 1367.5p 0)
Rho15 ho15s ho15 200
xho15 ho15 clk clkb qho15 vdd 0 demux_dff
Vho16 ho16s 0 pwl(0 {vdd} 1354.5p {vdd} 1369.5p 0)
Rho16 ho16s ho16 200
xho16 ho16 clk clkb qho16 vdd 0 demux_dff
Vho17 ho17s 0 pwl(0 {vdd} 1356.5p {vdd} 1371.5p 0)
Rho17 ho17s ho17 200
xho17 ho17 clk clkb qho17 vdd 0 demux_dff

.tran 0.5p 2.9n

* word k at clk2g rise k holds samples 4k-6 to 4k-3
.meas tran w2q0 find v(q0) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q0 param='abs((w2q0 > vdd/2) - 0)'
.meas tran w2q1 find v(q1) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q1 param='abs((w2q1 > vdd/2) - 1)'
.meas tran w2q2 find v(q2) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q2 param='abs((w2q2 > vdd/2) - 0)'
.meas tran w2q3 find v(q3) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q3 param='abs((w2q3 > vdd/2) - 1)'
.meas tran w2q4 find v(q4) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q4 param='abs((w2q4 > vdd/2) - 0)'
.meas tran w2q5 find v(q5) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q5 param='abs((w2q5 > vdd/2) - 0)'
.meas tran w2q6 find v(q6) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q6 param='abs((w2q6 > vdd/2) - 1)'
.meas tran w2q7 find v(q7) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q7 param='abs((w2q7 > vdd/2) - 0)'
.meas tran w2q8 find v(q8) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q8 param='abs((w2q8 > vdd/2) - 0)'
.meas tran w2q9 find v(q9) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q9 param='abs((w2q9 > vdd/2) - 1)'
.meas tran w2q10 find v(q10) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q10 param='abs((w2q10 > vdd/2) - 1)'
.meas tran w2q11 find v(q11) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q11 param='abs((w2q11 > vdd/2) - 0)'
.meas tran w2q12 find v(q12) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q12 param='abs((w2q12 > vdd/2) - 1)'
.meas tran w2q13 find v(q13) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q13 param='abs((w2q13 > vdd/2) - 1)'
.meas tran w2q14 find v(q14) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q14 param='abs((w2q14 > vdd/2) - 0)'
.meas tran w2q15 find v(q15) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q15 param='abs((w2q15 > vdd/2) - 0)'
.meas tran w2q16 find v(q16) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q16 param='abs((w2q16 > vdd/2) - 1)'
.meas tran w2q17 find v(q17) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q17 param='abs((w2q17 > vdd/2) - 0)'
.meas tran w2q18 find v(q18) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q18 param='abs((w2q18 > vdd/2) - 1)'
.meas tran w2q19 find v(q19) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q19 param='abs((w2q19 > vdd/2) - 0)'
.meas tran w2q20 find v(q20) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q20 param='abs((w2q20 > vdd/2) - 1)'
.meas tran w2q21 find v(q21) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q21 param='abs((w2q21 > vdd/2) - 1)'
.meas tran w2q22 find v(q22) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q22 param='abs((w2q22 > vdd/2) - 0)'
.meas tran w2q23 find v(q23) when v(clk2g)={vdd/2} rise=2
.meas tran ew2q23 param='abs((w2q23 > vdd/2) - 1)'
.meas tran w3q0 find v(q0) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q0 param='abs((w3q0 > vdd/2) - 1)'
.meas tran w3q1 find v(q1) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q1 param='abs((w3q1 > vdd/2) - 1)'
.meas tran w3q2 find v(q2) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q2 param='abs((w3q2 > vdd/2) - 0)'
.meas tran w3q3 find v(q3) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q3 param='abs((w3q3 > vdd/2) - 0)'
.meas tran w3q4 find v(q4) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q4 param='abs((w3q4 > vdd/2) - 1)'
.meas tran w3q5 find v(q5) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q5 param='abs((w3q5 > vdd/2) - 1)'
.meas tran w3q6 find v(q6) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q6 param='abs((w3q6 > vdd/2) - 0)'
.meas tran w3q7 find v(q7) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q7 param='abs((w3q7 > vdd/2) - 1)'
.meas tran w3q8 find v(q8) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q8 param='abs((w3q8 > vdd/2) - 0)'
.meas tran w3q9 find v(q9) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q9 param='abs((w3q9 > vdd/2) - 0)'
.meas tran w3q10 find v(q10) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q10 param='abs((w3q10 > vdd/2) - 1)'
.meas tran w3q11 find v(q11) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q11 param='abs((w3q11 > vdd/2) - 1)'
.meas tran w3q12 find v(q12) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q12 param='abs((w3q12 > vdd/2) - 1)'
.meas tran w3q13 find v(q13) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q13 param='abs((w3q13 > vdd/2) - 0)'
.meas tran w3q14 find v(q14) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q14 param='abs((w3q14 > vdd/2) - 0)'
.meas tran w3q15 find v(q15) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q15 param='abs((w3q15 > vdd/2) - 0)'
.meas tran w3q16 find v(q16) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q16 param='abs((w3q16 > vdd/2) - 0)'
.meas tran w3q17 find v(q17) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q17 param='abs((w3q17 > vdd/2) - 1)'
.meas tran w3q18 find v(q18) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q18 param='abs((w3q18 > vdd/2) - 1)'
.meas tran w3q19 find v(q19) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q19 param='abs((w3q19 > vdd/2) - 1)'
.meas tran w3q20 find v(q20) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q20 param='abs((w3q20 > vdd/2) - 0)'
.meas tran w3q21 find v(q21) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q21 param='abs((w3q21 > vdd/2) - 0)'
.meas tran w3q22 find v(q22) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q22 param='abs((w3q22 > vdd/2) - 1)'
.meas tran w3q23 find v(q23) when v(clk2g)={vdd/2} rise=3
.meas tran ew3q23 param='abs((w3q23 > vdd/2) - 0)'
.meas tran w4q0 find v(q0) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q0 param='abs((w4q0 > vdd/2) - 0)'
.meas tran w4q1 find v(q1) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q1 param='abs((w4q1 > vdd/2) - 1)'
.meas tran w4q2 find v(q2) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q2 param='abs((w4q2 > vdd/2) - 0)'
.meas tran w4q3 find v(q3) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q3 param='abs((w4q3 > vdd/2) - 1)'
.meas tran w4q4 find v(q4) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q4 param='abs((w4q4 > vdd/2) - 0)'
.meas tran w4q5 find v(q5) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q5 param='abs((w4q5 > vdd/2) - 0)'
.meas tran w4q6 find v(q6) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q6 param='abs((w4q6 > vdd/2) - 0)'
.meas tran w4q7 find v(q7) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q7 param='abs((w4q7 > vdd/2) - 1)'
.meas tran w4q8 find v(q8) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q8 param='abs((w4q8 > vdd/2) - 1)'
.meas tran w4q9 find v(q9) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q9 param='abs((w4q9 > vdd/2) - 1)'
.meas tran w4q10 find v(q10) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q10 param='abs((w4q10 > vdd/2) - 1)'
.meas tran w4q11 find v(q11) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q11 param='abs((w4q11 > vdd/2) - 1)'
.meas tran w4q12 find v(q12) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q12 param='abs((w4q12 > vdd/2) - 0)'
.meas tran w4q13 find v(q13) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q13 param='abs((w4q13 > vdd/2) - 1)'
.meas tran w4q14 find v(q14) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q14 param='abs((w4q14 > vdd/2) - 1)'
.meas tran w4q15 find v(q15) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q15 param='abs((w4q15 > vdd/2) - 1)'
.meas tran w4q16 find v(q16) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q16 param='abs((w4q16 > vdd/2) - 1)'
.meas tran w4q17 find v(q17) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q17 param='abs((w4q17 > vdd/2) - 0)'
.meas tran w4q18 find v(q18) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q18 param='abs((w4q18 > vdd/2) - 1)'
.meas tran w4q19 find v(q19) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q19 param='abs((w4q19 > vdd/2) - 0)'
.meas tran w4q20 find v(q20) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q20 param='abs((w4q20 > vdd/2) - 0)'
.meas tran w4q21 find v(q21) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q21 param='abs((w4q21 > vdd/2) - 0)'
.meas tran w4q22 find v(q22) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q22 param='abs((w4q22 > vdd/2) - 0)'
.meas tran w4q23 find v(q23) when v(clk2g)={vdd/2} rise=4
.meas tran ew4q23 param='abs((w4q23 > vdd/2) - 0)'
.meas tran w5q0 find v(q0) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q0 param='abs((w5q0 > vdd/2) - 1)'
.meas tran w5q1 find v(q1) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q1 param='abs((w5q1 > vdd/2) - 1)'
.meas tran w5q2 find v(q2) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q2 param='abs((w5q2 > vdd/2) - 0)'
.meas tran w5q3 find v(q3) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q3 param='abs((w5q3 > vdd/2) - 0)'
.meas tran w5q4 find v(q4) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q4 param='abs((w5q4 > vdd/2) - 1)'
.meas tran w5q5 find v(q5) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q5 param='abs((w5q5 > vdd/2) - 0)'
.meas tran w5q6 find v(q6) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q6 param='abs((w5q6 > vdd/2) - 0)'
.meas tran w5q7 find v(q7) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q7 param='abs((w5q7 > vdd/2) - 1)'
.meas tran w5q8 find v(q8) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q8 param='abs((w5q8 > vdd/2) - 0)'
.meas tran w5q9 find v(q9) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q9 param='abs((w5q9 > vdd/2) - 0)'
.meas tran w5q10 find v(q10) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q10 param='abs((w5q10 > vdd/2) - 1)'
.meas tran w5q11 find v(q11) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q11 param='abs((w5q11 > vdd/2) - 1)'
.meas tran w5q12 find v(q12) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q12 param='abs((w5q12 > vdd/2) - 1)'
.meas tran w5q13 find v(q13) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q13 param='abs((w5q13 > vdd/2) - 0)'
.meas tran w5q14 find v(q14) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q14 param='abs((w5q14 > vdd/2) - 0)'
.meas tran w5q15 find v(q15) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q15 param='abs((w5q15 > vdd/2) - 1)'
.meas tran w5q16 find v(q16) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q16 param='abs((w5q16 > vdd/2) - 1)'
.meas tran w5q17 find v(q17) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q17 param='abs((w5q17 > vdd/2) - 0)'
.meas tran w5q18 find v(q18) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q18 param='abs((w5q18 > vdd/2) - 0)'
.meas tran w5q19 find v(q19) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q19 param='abs((w5q19 > vdd/2) - 0)'
.meas tran w5q20 find v(q20) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q20 param='abs((w5q20 > vdd/2) - 1)'
.meas tran w5q21 find v(q21) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q21 param='abs((w5q21 > vdd/2) - 0)'
.meas tran w5q22 find v(q22) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q22 param='abs((w5q22 > vdd/2) - 1)'
.meas tran w5q23 find v(q23) when v(clk2g)={vdd/2} rise=5
.meas tran ew5q23 param='abs((w5q23 > vdd/2) - 1)'
.meas tran sum1 param='ew2q0+ew2q1'
.meas tran sum2 param='sum1+ew2q2'
.meas tran sum3 param='sum2+ew2q3'
.meas tran sum4 param='sum3+ew2q4'
.meas tran sum5 param='sum4+ew2q5'
.meas tran sum6 param='sum5+ew2q6'
.meas tran sum7 param='sum6+ew2q7'
.meas tran sum8 param='sum7+ew2q8'
.meas tran sum9 param='sum8+ew2q9'
.meas tran sum10 param='sum9+ew2q10'
.meas tran sum11 param='sum10+ew2q11'
.meas tran sum12 param='sum11+ew2q12'
.meas tran sum13 param='sum12+ew2q13'
.meas tran sum14 param='sum13+ew2q14'
.meas tran sum15 param='sum14+ew2q15'
.meas tran sum16 param='sum15+ew2q16'
.meas tran sum17 param='sum16+ew2q17'
.meas tran sum18 param='sum17+ew2q18'
.meas tran sum19 param='sum18+ew2q19'
.meas tran sum20 param='sum19+ew2q20'
.meas tran sum21 param='sum20+ew2q21'
.meas tran sum22 param='sum21+ew2q22'
.meas tran sum23 param='sum22+ew2q23'
.meas tran sum24 param='sum23+ew3q0'
.meas tran sum25 param='sum24+ew3q1'
.meas tran sum26 param='sum25+ew3q2'
.meas tran sum27 param='sum26+ew3q3'
.meas tran sum28 param='sum27+ew3q4'
.meas tran sum29 param='sum28+ew3q5'
.meas tran sum30 param='sum29+ew3q6'
.meas tran sum31 param='sum30+ew3q7'
.meas tran sum32 param='sum31+ew3q8'
.meas tran sum33 param='sum32+ew3q9'
.meas tran sum34 param='sum33+ew3q10'
.meas tran sum35 param='sum34+ew3q11'
.meas tran sum36 param='sum35+ew3q12'
.meas tran sum37 param='sum36+ew3q13'
.meas tran sum38 param='sum37+ew3q14'
.meas tran sum39 param='sum38+ew3q15'
.meas tran sum40 param='sum39+ew3q16'
.meas tran sum41 param='sum40+ew3q17'
.meas tran sum42 param='sum41+ew3q18'
.meas tran sum43 param='sum42+ew3q19'
.meas tran sum44 param='sum43+ew3q20'
.meas tran sum45 param='sum44+ew3q21'
.meas tran sum46 param='sum45+ew3q22'
.meas tran sum47 param='sum46+ew3q23'
.meas tran sum48 param='sum47+ew4q0'
.meas tran sum49 param='sum48+ew4q1'
.meas tran sum50 param='sum49+ew4q2'
.meas tran sum51 param='sum50+ew4q3'
.meas tran sum52 param='sum51+ew4q4'
.meas tran sum53 param='sum52+ew4q5'
.meas tran sum54 param='sum53+ew4q6'
.meas tran sum55 param='sum54+ew4q7'
.meas tran sum56 param='sum55+ew4q8'
.meas tran sum57 param='sum56+ew4q9'
.meas tran sum58 param='sum57+ew4q10'
.meas tran sum59 param='sum58+ew4q11'
.meas tran sum60 param='sum59+ew4q12'
.meas tran sum61 param='sum60+ew4q13'
.meas tran sum62 param='sum61+ew4q14'
.meas tran sum63 param='sum62+ew4q15'
.meas tran sum64 param='sum63+ew4q16'
.meas tran sum65 param='sum64+ew4q17'
.meas tran sum66 param='sum65+ew4q18'
.meas tran sum67 param='sum66+ew4q19'
.meas tran sum68 param='sum67+ew4q20'
.meas tran sum69 param='sum68+ew4q21'
.meas tran sum70 param='sum69+ew4q22'
.meas tran sum71 param='sum70+ew4q23'
.meas tran sum72 param='sum71+ew5q0'
.meas tran sum73 param='sum72+ew5q1'
.meas tran sum74 param='sum73+ew5q2'
.meas tran sum75 param='sum74+ew5q3'
.meas tran sum76 param='sum75+ew5q4'
.meas tran sum77 param='sum76+ew5q5'
.meas tran sum78 param='sum77+ew5q6'
.meas tran sum79 param='sum78+ew5q7'
.meas tran sum80 param='sum79+ew5q8'
.meas tran sum81 param='sum80+ew5q9'
.meas tran sum82 param='sum81+ew5q10'
.meas tran sum83 param='sum82+ew5q11'
.meas tran sum84 param='sum83+ew5q12'
.meas tran sum85 param='sum84+ew5q13'
.meas tran sum86 param='sum85+ew5q14'
.meas tran sum87 param='sum86+ew5q15'
.meas tran sum88 param='sum87+ew5q16'
.meas tran sum89 param='sum88+ew5q17'
.meas tran sum90 param='sum89+ew5q18'
.meas tran sum91 param='sum90+ew5q19'
.meas tran sum92 param='sum91+ew5q20'
.meas tran sum93 param='sum92+ew5q21'
.meas tran sum94 param='sum93+ew5q22'
.meas tran sum95 param='sum94+ew5q23'
.meas tran errors param='sum95'
.meas tran bits param='96'

* q stability about clk2g rise 3, on a bit that changes before and after it
.meas tran tg3 when v(clk2g)={vdd/2} rise=3
.meas tran tqa when v(q0)={vdd/2} cross=1 td=1412.5p
.meas tran tqb when v(q0)={vdd/2} cross=1 td=1912.5p
.meas tran q_before_ps param='(tg3-tqa)*1e12'
.meas tran q_after_ps param='(tqb-tg3)*1e12'

* setup and hold of the input flop, against a slicer output that changes up to 45 ps after the edge
.meas tran vsu0 find v(qsu0) at=1450p
.meas tran vsu1 find v(qsu1) at=1450p
.meas tran vsu2 find v(qsu2) at=1450p
.meas tran vsu3 find v(qsu3) at=1450p
.meas tran vsu4 find v(qsu4) at=1450p
.meas tran vsu5 find v(qsu5) at=1450p
.meas tran vsu6 find v(qsu6) at=1450p
.meas tran vsu7 find v(qsu7) at=1450p
.meas tran vsu8 find v(qsu8) at=1450p
.meas tran vsu9 find v(qsu9) at=1450p
.meas tran vsu10 find v(qsu10) at=1450p
.meas tran vsu11 find v(qsu11) at=1450p
.meas tran vsu12 find v(qsu12) at=1450p
.meas tran vho0 find v(qho0) at=1450p
.meas tran vho1 find v(qho1) at=1450p
.meas tran vho2 find v(qho2) at=1450p
.meas tran vho3 find v(qho3) at=1450p
.meas tran vho4 find v(qho4) at=1450p
.meas tran vho5 find v(qho5) at=1450p
.meas tran vho6 find v(qho6) at=1450p
.meas tran vho7 find v(qho7) at=1450p
.meas tran vho8 find v(qho8) at=1450p
.meas tran vho9 find v(qho9) at=1450p
.meas tran vho10 find v(qho10) at=1450p
.meas tran vho11 find v(qho11) at=1450p
.meas tran vho12 find v(qho12) at=1450p
.meas tran vho13 find v(qho13) at=1450p
.meas tran vho14 find v(qho14) at=1450p
.meas tran vho15 find v(qho15) at=1450p
.meas tran vho16 find v(qho16) at=1450p
.meas tran vho17 find v(qho17) at=1450p
.meas tran nsu param='(vsu0 > vdd/2)+(vsu1 > vdd/2)+(vsu2 > vdd/2)+(vsu3 > vdd/2)+(vsu4 > vdd/2)+(vsu5 > vdd/2)+(vsu6 > vdd/2)+(vsu7 > vdd/2)+(vsu8 > vdd/2)+(vsu9 > vdd/2)+(vsu10 > vdd/2)+(vsu11 > vdd/2)+(vsu12 > vdd/2)'
.meas tran nho param='(vho0 > vdd/2)+(vho1 > vdd/2)+(vho2 > vdd/2)+(vho3 > vdd/2)+(vho4 > vdd/2)+(vho5 > vdd/2)+(vho6 > vdd/2)+(vho7 > vdd/2)+(vho8 > vdd/2)+(vho9 > vdd/2)+(vho10 > vdd/2)+(vho11 > vdd/2)+(vho12 > vdd/2)+(vho13 > vdd/2)+(vho14 > vdd/2)+(vho15 > vdd/2)+(vho16 > vdd/2)+(vho17 > vdd/2)'
.meas tran tsetup_ps param='20-2*(nsu-1)'
.meas tran thold_ps param='14-2*(nho-1)'
.meas tran setup_ps param='125-45-tsetup_ps'
.meas tran hold_ps param='-thold_ps'

.meas tran idmx avg i(Vdmx) from=1.1n to=2.1n
.meas tran power_uW param='-idmx*vdd*1e6'
.end
