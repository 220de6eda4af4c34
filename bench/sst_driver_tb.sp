sst_driver testbench
.param cwire=0.15f

Vdd vdd 0 {vdd}
Vmux vddmux 0 {vdd}
Vcm vcm 0 0.35

* data through stand-in mux output inverters
Vmsb smsb 0 pwl(
+ 0.0p {vdd} 1000.0p {vdd} 1015.0p 0 2000.0p 0 2015.0p {vdd} 2500.0p {vdd} 2515.0p 0 3062.5p 0
+ 3077.5p {vdd} 3125.0p {vdd} 3140.0p 0 3312.5p 0 3327.5p {vdd} 3437.5p {vdd} 3452.5p 0 3562.5p 0
+ 3577.5p {vdd} 3687.5p {vdd} 3702.5p 0 3750.0p 0 3765.0p {vdd} 3812.5p {vdd} 3827.5p 0 3875.0p 0
+ 3890.0p {vdd} 3937.5p {vdd} 3952.5p 0 4000.0p 0 4015.0p {vdd} 4062.5p {vdd} 4077.5p 0 4500.0p 0
+ 4515.0p {vdd} 4875.0p {vdd} 4890.0p 0 4937.5p 0 4952.5p {vdd} 5250.0p {vdd} 5265.0p 0 5375.0p 0
+ 5390.0p {vdd} 5625.0p {vdd} 5640.0p 0 5687.5p 0 5702.5p {vdd} 5750.0p {vdd} 5765.0p 0 5812.5p 0
+ 5827.5p {vdd} 6000.0p {vdd} 6015.0p 0 6250.0p 0 6265.0p {vdd} 6375.0p {vdd} 6390.0p 0 6437.5p 0
+ 6452.5p {vdd} 6625.0p {vdd} 6640.0p 0 6687.5p 0 6702.5p {vdd} 6750.0p {vdd} 6765.0p 0 6875.0p 0
+ 6890.0p {vdd} 7000.0p {vdd} 7015.0p 0 7187.5p 0 7202.5p {vdd} 7250.0p {vdd} 7265.0p 0 7312.5p 0
+ 7327.5p {vdd} 7375.0p {vdd} 7390.0p 0 7437.5p 0 7452.5p {vdd} 7562.5p {vdd} 7577.5p 0 7875.0p 0
+ 7890.0p {vdd} 7937.5p {vdd} 7952.5p 0 8000.0p 0 8015.0p {vdd} 8250.0p {vdd} 8265.0p 0 8437.5p 0
+ 8452.5p {vdd} 8625.0p {vdd} 8640.0p 0 8687.5p 0 8702.5p {vdd} 8812.5p {vdd} 8827.5p 0 8875.0p 0
+ 8890.0p {vdd} 9000.0p {vdd} 9015.0p 0 9125.0p 0 9140.0p {vdd} 9187.5p {vdd} 9202.5p 0 9312.5p 0
+ 9327.5p {vdd} 9375.0p {vdd} 9390.0p 0 9437.5p 0 9452.5p {vdd} 9500.0p {vdd} 9515.0p 0 9625.0p 0
+ 9640.0p {vdd} 9687.5p {vdd} 9702.5p 0 9937.5p 0 9952.5p {vdd} 10000.0p {vdd} 10015.0p 0 10125.0p 0
+ 10140.0p {vdd} 10312.5p {vdd} 10327.5p 0 10437.5p 0 10452.5p {vdd} 10500.0p {vdd} 10515.0p 0 10562.5p 0
+ 10577.5p {vdd} 10687.5p {vdd} 10702.5p 0 10750.0p 0 10765.0p {vdd} 10812.5p {vdd} 10827.5p 0)
Rmsb smsb dmsb 200
Xmsb dmsb msb vddmux 0 inv
Vmsbb smsbb 0 pwl(
+ 0.0p 0 1000.0p 0 1015.0p {vdd} 2000.0p {vdd} 2015.0p 0 2500.0p 0 2515.0p {vdd} 3062.5p {vdd}
+ 3077.5p 0 3125.0p 0 3140.0p {vdd} 3312.5p {vdd} 3327.5p 0 3437.5p 0 3452.5p {vdd} 3562.5p {vdd}
+ 3577.5p 0 3687.5p 0 3702.5p {vdd} 3750.0p {vdd} 3765.0p 0 3812.5p 0 3827.5p {vdd} 3875.0p {vdd}
+ 3890.0p 0 3937.5p 0 3952.5p {vdd} 4000.0p {vdd} 4015.0p 0 4062.5p 0 4077.5p {vdd} 4500.0p {vdd}
+ 4515.0p 0 4875.0p 0 4890.0p {vdd} 4937.5p {vdd} 4952.5p 0 5250.0p 0 5265.0p {vdd} 5375.0p {vdd}
+ 5390.0p 0 5625.0p 0 5640.0p {vdd} 5687.5p {vdd} 5702.5p 0 5750.0p 0 5765.0p {vdd} 5812.5p {vdd}
+ 5827.5p 0 6000.0p 0 6015.0p {vdd} 6250.0p {vdd} 6265.0p 0 6375.0p 0 6390.0p {vdd} 6437.5p {vdd}
+ 6452.5p 0 6625.0p 0 6640.0p {vdd} 6687.5p {vdd} 6702.5p 0 6750.0p 0 6765.0p {vdd} 6875.0p {vdd}
+ 6890.0p 0 7000.0p 0 7015.0p {vdd} 7187.5p {vdd} 7202.5p 0 7250.0p 0 7265.0p {vdd} 7312.5p {vdd}
+ 7327.5p 0 7375.0p 0 7390.0p {vdd} 7437.5p {vdd} 7452.5p 0 7562.5p 0 7577.5p {vdd} 7875.0p {vdd}
+ 7890.0p 0 7937.5p 0 7952.5p {vdd} 8000.0p {vdd} 8015.0p 0 8250.0p 0 8265.0p {vdd} 8437.5p {vdd}
+ 8452.5p 0 8625.0p 0 8640.0p {vdd} 8687.5p {vdd} 8702.5p 0 8812.5p 0 8827.5p {vdd} 8875.0p {vdd}
+ 8890.0p 0 9000.0p 0 9015.0p {vdd} 9125.0p {vdd} 9140.0p 0 9187.5p 0 9202.5p {vdd} 9312.5p {vdd}
+ 9327.5p 0 9375.0p 0 9390.0p {vdd} 9437.5p {vdd} 9452.5p 0 9500.0p 0 9515.0p {vdd} 9625.0p {vdd}
+ 9640.0p 0 9687.5p 0 9702.5p {vdd} 9937.5p {vdd} 9952.5p 0 10000.0p 0 10015.0p {vdd} 10125.0p {vdd}
+ 10140.0p 0 10312.5p 0 10327.5p {vdd} 10437.5p {vdd} 10452.5p 0 10500.0p 0 10515.0p {vdd} 10562.5p {vdd}
+ 10577.5p 0 10687.5p 0 10702.5p {vdd} 10750.0p {vdd} 10765.0p 0 10812.5p 0 10827.5p {vdd})
Rmsbb smsbb dmsbb 200
Xmsbb dmsbb msbb vddmux 0 inv
Vlsb slsb 0 pwl(
+ 0.0p {vdd} 500.0p {vdd} 515.0p 0 1000.0p 0 1015.0p {vdd} 1500.0p {vdd} 1515.0p 0 2000.0p 0
+ 2015.0p {vdd} 2500.0p {vdd} 2515.0p 0 3187.5p 0 3202.5p {vdd} 3250.0p {vdd} 3265.0p 0 3312.5p 0
+ 3327.5p {vdd} 3375.0p {vdd} 3390.0p 0 3437.5p 0 3452.5p {vdd} 3562.5p {vdd} 3577.5p 0 3875.0p 0
+ 3890.0p {vdd} 3937.5p {vdd} 3952.5p 0 4000.0p 0 4015.0p {vdd} 4250.0p {vdd} 4265.0p 0 4437.5p 0
+ 4452.5p {vdd} 4625.0p {vdd} 4640.0p 0 4687.5p 0 4702.5p {vdd} 4812.5p {vdd} 4827.5p 0 4875.0p 0
+ 4890.0p {vdd} 5000.0p {vdd} 5015.0p 0 5125.0p 0 5140.0p {vdd} 5187.5p {vdd} 5202.5p 0 5312.5p 0
+ 5327.5p {vdd} 5375.0p {vdd} 5390.0p 0 5437.5p 0 5452.5p {vdd} 5500.0p {vdd} 5515.0p 0 5625.0p 0
+ 5640.0p {vdd} 5687.5p {vdd} 5702.5p 0 5937.5p 0 5952.5p {vdd} 6000.0p {vdd} 6015.0p 0 6125.0p 0
+ 6140.0p {vdd} 6312.5p {vdd} 6327.5p 0 6437.5p 0 6452.5p {vdd} 6500.0p {vdd} 6515.0p 0 6562.5p 0
+ 6577.5p {vdd} 6687.5p {vdd} 6702.5p 0 6750.0p 0 6765.0p {vdd} 6812.5p {vdd} 6827.5p 0 7000.0p 0
+ 7015.0p {vdd} 7062.5p {vdd} 7077.5p 0 7250.0p 0 7265.0p {vdd} 7375.0p {vdd} 7390.0p 0 7500.0p 0
+ 7515.0p {vdd} 7625.0p {vdd} 7640.0p 0 7687.5p 0 7702.5p {vdd} 7750.0p {vdd} 7765.0p 0 7812.5p 0
+ 7827.5p {vdd} 7875.0p {vdd} 7890.0p 0 7937.5p 0 7952.5p {vdd} 8000.0p {vdd} 8015.0p 0 8437.5p 0
+ 8452.5p {vdd} 8812.5p {vdd} 8827.5p 0 8875.0p 0 8890.0p {vdd} 9187.5p {vdd} 9202.5p 0 9312.5p 0
+ 9327.5p {vdd} 9562.5p {vdd} 9577.5p 0 9625.0p 0 9640.0p {vdd} 9687.5p {vdd} 9702.5p 0 9750.0p 0
+ 9765.0p {vdd} 9937.5p {vdd} 9952.5p 0 10187.5p 0 10202.5p {vdd} 10312.5p {vdd} 10327.5p 0 10375.0p 0
+ 10390.0p {vdd} 10562.5p {vdd} 10577.5p 0 10625.0p 0 10640.0p {vdd} 10687.5p {vdd} 10702.5p 0 10812.5p 0
+ 10827.5p {vdd} 10937.5p {vdd} 10952.5p 0)
Rlsb slsb dlsb 200
Xlsb dlsb lsb vddmux 0 inv
Vlsbb slsbb 0 pwl(
+ 0.0p 0 500.0p 0 515.0p {vdd} 1000.0p {vdd} 1015.0p 0 1500.0p 0 1515.0p {vdd} 2000.0p {vdd}
+ 2015.0p 0 2500.0p 0 2515.0p {vdd} 3187.5p {vdd} 3202.5p 0 3250.0p 0 3265.0p {vdd} 3312.5p {vdd}
+ 3327.5p 0 3375.0p 0 3390.0p {vdd} 3437.5p {vdd} 3452.5p 0 3562.5p 0 3577.5p {vdd} 3875.0p {vdd}
+ 3890.0p 0 3937.5p 0 3952.5p {vdd} 4000.0p {vdd} 4015.0p 0 4250.0p 0 4265.0p {vdd} 4437.5p {vdd}
+ 4452.5p 0 4625.0p 0 4640.0p {vdd} 4687.5p {vdd} 4702.5p 0 4812.5p 0 4827.5p {vdd} 4875.0p {vdd}
+ 4890.0p 0 5000.0p 0 5015.0p {vdd} 5125.0p {vdd} 5140.0p 0 5187.5p 0 5202.5p {vdd} 5312.5p {vdd}
+ 5327.5p 0 5375.0p 0 5390.0p {vdd} 5437.5p {vdd} 5452.5p 0 5500.0p 0 5515.0p {vdd} 5625.0p {vdd}
+ 5640.0p 0 5687.5p 0 5702.5p {vdd} 5937.5p {vdd} 5952.5p 0 6000.0p 0 6015.0p {vdd} 6125.0p {vdd}
+ 6140.0p 0 6312.5p 0 6327.5p {vdd} 6437.5p {vdd} 6452.5p 0 6500.0p 0 6515.0p {vdd} 6562.5p {vdd}
+ 6577.5p 0 6687.5p 0 6702.5p {vdd} 6750.0p {vdd} 6765.0p 0 6812.5p 0 6827.5p {vdd} 7000.0p {vdd}
+ 7015.0p 0 7062.5p 0 7077.5p {vdd} 7250.0p {vdd} 7265.0p 0 7375.0p 0 7390.0p {vdd} 7500.0p {vdd}
+ 7515.0p 0 7625.0p 0 7640.0p {vdd} 7687.5p {vdd} 7702.5p 0 7750.0p 0 7765.0p {vdd} 7812.5p {vdd}
+ 7827.5p 0 7875.0p 0 7890.0p {vdd} 7937.5p {vdd} 7952.5p 0 8000.0p 0 8015.0p {vdd} 8437.5p {vdd}
+ 8452.5p 0 8812.5p 0 8827.5p {vdd} 8875.0p {vdd} 8890.0p 0 9187.5p 0 9202.5p {vdd} 9312.5p {vdd}
+ 9327.5p 0 9562.5p 0 9577.5p {vdd} 9625.0p {vdd} 9640.0p 0 9687.5p 0 9702.5p {vdd} 9750.0p {vdd}
+ 9765.0p 0 9937.5p 0 9952.5p {vdd} 10187.5p {vdd} 10202.5p 0 10312.5p 0 10327.5p {vdd} 10375.0p {vdd}
+ 10390.0p 0 10562.5p 0 10577.5p {vdd} 10625.0p {vdd} 10640.0p 0 10687.5p 0 10702.5p {vdd} 10812.5p {vdd}
+ 10827.5p 0 10937.5p 0 10952.5p {vdd})
Rlsbb slsbb dlsbb 200
Xlsbb dlsbb lsbb vddmux 0 inv

X1 msb msbb lsb lsbb outp outn vdd 0 sst_driver

* hybrid resistor, pad and line
Rrp outp padp {25*rspread}
Rrn outn padn {25*rspread}
Cpp padp 0 {150f*cspread}
Cpn padn 0 {150f*cspread}
Rlp padp vcm 50
Rln padn vcm 50

.control
* output impedance from two line voltages, outp low and outn high
op
let vp1 = v(outp)
let vn1 = v(outn)
let ip1 = (v(padp) - v(vcm)) / 50
let in1 = (v(padn) - v(vcm)) / 50
alter Vcm dc=0.45
op
let ip2 = (v(padp) - v(vcm)) / 50
let in2 = (v(padn) - v(vcm)) / 50
let rout_low_ohm = (v(outp) - op1.vp1) / (op1.ip1 - ip2)
let rout_high_ohm = (v(outn) - op1.vn1) / (op1.in1 - in2)
let rout_ohm = (rout_low_ohm + rout_high_ohm) / 2
print rout_low_ohm rout_high_ohm rout_ohm
alter Vcm dc=0.35

tran 0.5p 11000.0p
let vd = (v(padp) - v(padn)) * 1000
meas tran lvl0_mV avg vd from=2.5000e-10 to=5.0000e-10
meas tran lvl1_mV avg vd from=7.5000e-10 to=1.0000e-09
meas tran lvl2_mV avg vd from=1.2500e-09 to=1.5000e-09
meas tran lvl3_mV avg vd from=1.7500e-09 to=2.0000e-09
let swing_mVppd = lvl3_mV - lvl0_mV
let s1 = lvl1_mV - lvl0_mV
let s2 = lvl2_mV - lvl1_mV
let s3 = lvl3_mV - lvl2_mV
let smin = s1
if s2 < smin
  let smin = s2
end
if s3 < smin
  let smin = s3
end
let rlm = 3 * smin / swing_mVppd
print swing_mVppd rlm
let v20 = lvl0_mV + 0.2 * swing_mVppd
let v80 = lvl0_mV + 0.8 * swing_mVppd
meas tran t20 when vd=$&v20 rise=1 from=2.5000e-09
meas tran t80 when vd=$&v80 rise=1 from=2.5000e-09
let rise_ps = (t80 - t20) * 1e12
print rise_ps
let pwr = -v(vdd) * i(Vdd) * 1000
meas tran power_mW avg pwr from=3.0000e-09 to=1.1000e-08
.endc
.end
