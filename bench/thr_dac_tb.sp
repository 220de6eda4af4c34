threshold dac: transfer at the ends and the major carry, settling
.param cwire=0.15f
.param code=0

vdd vdd 0 {vdd}
vddac vdda 0 {vdd}
Iref vdd nbx 10u
Nd nbx nbx 0 0 nmos_lvt l=20n nfin=2

* sign-magnitude code
.func bit(x,n) {floor(abs(x)/2**n) - 2*floor(abs(x)/2**(n+1))}
vc0 c0 0 {vdd*bit(code,0)}
vc1 c1 0 {vdd*bit(code,1)}
vc2 c2 0 {vdd*bit(code,2)}
vc3 c3 0 {vdd*bit(code,3)}
vc4 c4 0 {vdd*bit(code,4)}
vc5 c5 0 {vdd*bit(code,5)}
vc6 c6 0 {vdd*bit(code,6)}
vc7 c7 0 {vdd*(code<0 ? 1 : 0)}

xdac c0 c1 c2 c3 c4 c5 c6 c7 thp thn nbx vdda 0 thr_dac

* slicer threshold inputs as the load, held in precharge
xload inp inn thp thn 0 q vdd 0 slicer
vin inp 0 {vdd-0.21}
vip inn 0 {vdd-0.21}

* sign step for settling, 127 to -127
vstep c7s 0 pulse(0 {vdd} 100p 20p 20p 5n 10n)
xstep c6 c6 c6 c6 c6 c6 c6 c7s thps thns nbx vdd 0 thr_dac

.control
set codes = ( 0 1 63 64 127 -1 -64 -127 )
set names = ( vdiff_0_mV vdiff_1_mV vdiff_63_mV vdiff_64_mV vdiff_127_mV vdiff_m1_mV vdiff_m64_mV vdiff_m127_mV )
let vd = vector(8)
let k = 0
foreach c $codes
  alterparam code = $c
  reset
  op
  let vd[k] = (v(thp) - v(thn))*1000
  if k = 0
    let cm = (v(thp) + v(thn))/2*1000
    let pw = -i(vddac)*v(vdda)*1e6
    set cmv = $&cm
    set pwv = $&pw
  end
  let k = k + 1
end
let k = 0
foreach n $names
  let val = vd[k]
  echo "$n = $&val"
  let k = k + 1
end

let lsb = (vd[4] - vd[7])/254
let dnl1 = abs((vd[1] - vd[0])/lsb - 1)
let dnl2 = abs((vd[0] - vd[5])/lsb - 1)
let dnl3 = abs((vd[3] - vd[2])/lsb - 1)
let dnl = dnl1
if dnl2 > dnl
  let dnl = dnl2
end
if dnl3 > dnl
  let dnl = dnl3
end
let inl = 0
let k = 0
foreach c $codes
  let e = abs((vd[k] - vd[0])/lsb - $c)
  if e > inl
    let inl = e
  end
  let k = k + 1
end
echo "lsb_mV = $&lsb"
echo "dnl_lsb = $&dnl"
echo "inl_lsb = $&inl"
echo "cm_mV = $cmv"
echo "power_uW = $pwv"
set lsbv = $&lsb

alterparam code = 127
reset
tran 0.5p 1.6n
let vs = (v(thps) - v(thns))*1000
meas tran vfinal find vs at=1.55n
let gap = abs(vs - vfinal) - $lsbv
meas tran tsettle when gap=0 cross=last
let settle = (tsettle - 110p)*1e12
echo "settle_ps = $&settle"
.endc
.end
