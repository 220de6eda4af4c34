slicer with its threshold dac: decision time, offset, threshold range, kickback, power
.param cwire=0.15f
.param code=0 vid=0.02 vid2=-0.02 clo=0
.param vcm={vdd-0.21*rspread}

vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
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
xdac c0 c1 c2 c3 c4 c5 c6 c7 thp thn nbx vdd 0 thr_dac

* 8 GHz clock through 50 ohm, rising edges at 107.5 ps + n x 125 ps
vclk clks 0 pulse({clo} {vdd} 100p 15p 15p 47.5p 125p)
rclk clks clk 50

* data at the ctle common mode through 300 ohm, vid before 170 ps and then vid2 and vid in turn
vp dp 0 pulse({vcm+vid/2} {vcm+vid2/2} 170p 10p 10p 115p 250p) ac 1
vn dn 0 pulse({vcm-vid/2} {vcm-vid2/2} 170p 10p 10p 115p 250p)
rp dp inp 300
rn dn inn 300

xslicer inp inn thp thn clk q vdds 0 slicer

* demultiplexer input as the load
Npload qload q vdd vdd pmos_lvt l=20n nfin=2
Nload qload q 0 0 nmos_lvt l=20n nfin=2
cq q 0 0.3f

.control
op
let vv = v(vdd)
set vddv = $&vv

* decision time at 20 mV and 5 mV, alternating so that q toggles
foreach amp 0.02 0.005
  alterparam vid = $amp
  alterparam vid2 = -$amp
  reset
  tran 0.25p 1000p
  meas tran trise trig v(clk) val=$vddv/2 rise=5 targ v(q) val=$vddv/2 td=600p cross=1
  meas tran tfall trig v(clk) val=$vddv/2 rise=6 targ v(q) val=$vddv/2 td=725p cross=1
  let tq = trise
  if tfall > tq
    let tq = tfall
  end
  if $amp = 0.02
    set clktoq = $&tq
    meas tran islicer avg i(vdds) from=482.5p to=982.5p
    let pw = -islicer*$vddv*1e6
    set pwv = $&pw
    meas tran qclk integ i(vclk) from=600p to=660p
    let cclk = -qclk/$vddv*1e15
    set cclkv = $&cclk
  else
    set res5 = $&tq
  end
end

* kickback at a static 20 mV input
alterparam vid = 0.02
alterparam vid2 = 0.02
reset
tran 0.25p 600p
let kd = abs(v(inp) - v(inn) - 0.02)
let kc = abs((v(inp) + v(inn))/2 - (v(dp) + v(dn))/2)
meas tran kdiff max kd from=350p to=600p
meas tran kcm max kc from=350p to=600p
let kdv = kdiff*1000
let kcv = kcm*1000
set kdiffv = $&kdv
set kcmv = $&kcv

* input capacitance of one side at 1 GHz, precharge and evaluation
alterparam vid = 0
alterparam vid2 = 0
foreach lvl 0 $vddv
  alterparam clo = $lvl
  reset
  ac lin 1 1g 1g
  let zin = -1/i(vp) - 300
  let cin = -1/(2*pi*1e9*imag(zin))*1e15
  if $lvl = 0
    set cinpre = $&cin
  else
    set cineval = $&cin
  end
end
alterparam clo = 0

* threshold by bisection on a static input, decided at the second edge
foreach c 0 10 -127 127
  if $c = 0
    set lov = -0.02
    set hiv = 0.02
    set nstep = 10
  end
  if $c = 10
    set lov = -0.005
    set hiv = 0.05
    set nstep = 10
  end
  if $c = -127
    set lov = -0.5
    set hiv = -0.1
    set nstep = 12
  end
  if $c = 127
    set lov = 0.1
    set hiv = 0.5
    set nstep = 12
  end
  alterparam code = $c
  setplot const
  let k = 0
  while k < $nstep
    let k = k + 1
    let mid = ($lov + $hiv)/2
    set midv = $&mid
    alterparam vid = $midv
    alterparam vid2 = $midv
    reset
    tran 0.5p 300p
    meas tran qv find v(q) at=290p
    if qv > 0.5*$vddv
      set hiv = $midv
    else
      set lov = $midv
    end
  end
  meas tran thpv find v(thp) at=100p
  meas tran thnv find v(thn) at=100p
  let th = ($lov + $hiv)/2*1000
  let dt = (thpv - thnv)*1000
  if $c = 0
    set vth0 = $&th
    set dth0 = $&dt
  end
  if $c = 10
    set vth10 = $&th
    set dth10 = $&dt
  end
  if $c = -127
    set vthm127 = $&th
  end
  if $c = 127
    set vthp127 = $&th
  end
end

let step = ($vth10 - $vth0)/10
let gain = ($vth10 - $vth0)/($dth10 - $dth0)
let tq = $clktoq*1e12
let t5 = $res5*1e12
echo "clk_to_q_ps = $&tq"
echo "resolve_5mV_ps = $&t5"
echo "offset_mV = $vth0"
echo "vth_step_mV = $&step"
echo "vth_at_plus127_mV = $vthp127"
echo "vth_at_minus127_mV = $vthm127"
echo "threshold_gain = $&gain"
echo "kickback_mV = $kdiffv"
echo "kickback_cm_mV = $kcmv"
echo "power_uW = $pwv"
echo "clk_cap_fF = $cclkv"
echo "cin_precharge_fF = $cinpre"
echo "cin_eval_fF = $cineval"
.endc
.end
