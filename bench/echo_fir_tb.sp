echo FIR testbench: serialisers, driver and taps on words that invert every bit
.param cwire=0.15f

* supplies, the FIR on its own
vsup vdd 0 {vdd}
vsupf vddf 0 {vdd}
vload vddl 0 {vdd}
vss vss 0 0
vmid vmid 0 {vdd/2}

* quarter-rate clocks, 15 ps edges through 50 ohm
* ck4_180 and ck4_270 start high so that one FIR slot is open at the operating point
* and no stream node floats
vck0 sck0 0 pulse(0 {vdd} 42.5p 15p 15p 110p 250p)
rck0 sck0 ck4_0 50
vck90 sck90 0 pulse(0 {vdd} 105p 15p 15p 110p 250p)
rck90 sck90 ck4_90 50
vck180 sck180 0 pulse({vdd} 0 42.5p 15p 15p 110p 250p)
rck180 sck180 ck4_180 50
vck270 sck270 0 pulse({vdd} 0 105p 15p 15p 110p 250p)
rck270 sck270 ck4_270 50

* reset released between ck4_0 edges at 50 ps and 300 ps
vrst srst 0 pwl(0 {vdd} 165p {vdd} 185p 0)
rrst srst txrst 200

* held words, dm4..dm7 the inverse of dm0..dm3, so that every bit of a 4-bit word
* toggles at each word boundary
vdm0 sdm0 0 {vdd}
rdm0 sdm0 dm0 200
vdm1 sdm1 0 {vdd}
rdm1 sdm1 dm1 200
vdm2 sdm2 0 0
rdm2 sdm2 dm2 200
vdm3 sdm3 0 0
rdm3 sdm3 dm3 200
vdm4 sdm4 0 0
rdm4 sdm4 dm4 200
vdm5 sdm5 0 0
rdm5 sdm5 dm5 200
vdm6 sdm6 0 {vdd}
rdm6 sdm6 dm6 200
vdm7 sdm7 0 {vdd}
rdm7 sdm7 dm7 200
vdl0 sdl0 0 {vdd}
rdl0 sdl0 dl0 200
vdl1 sdl1 0 0
rdl1 sdl1 dl1 200
vdl2 sdl2 0 0
rdl2 sdl2 dl2 200
vdl3 sdl3 0 {vdd}
rdl3 sdl3 dl3 200
vdl4 sdl4 0 0
rdl4 sdl4 dl4 200
vdl5 sdl5 0 {vdd}
rdl5 sdl5 dl5 200
vdl6 sdl6 0 {vdd}
rdl6 sdl6 dl6 200
vdl7 sdl7 0 0
rdl7 sdl7 dl7 200

* bias reference
ibias vdd nb_fir 10u
Nd nb_fir nb_fir vss vss nmos_lvt l=20n nfin=2

* one tap at a time, 700 ps each: taps 0 to 3 at +31, then half a UI late at -31
vhalf shalf 0 pwl(0 0 4280p 0 4300p {vdd})
rhalf shalf half 1k
vc00 sc00 0 pwl(0 0 1480p 0 1500p {vdd} 2180p {vdd} 2200p 0 4280p 0 4300p {vdd} 4980p {vdd} 5000p 0)
rc00 sc00 c0_0 1k
vc01 sc01 0 pwl(0 0 1480p 0 1500p {vdd} 2180p {vdd} 2200p 0 4280p 0 4300p {vdd} 4980p {vdd} 5000p 0)
rc01 sc01 c0_1 1k
vc02 sc02 0 pwl(0 0 1480p 0 1500p {vdd} 2180p {vdd} 2200p 0 4280p 0 4300p {vdd} 4980p {vdd} 5000p 0)
rc02 sc02 c0_2 1k
vc03 sc03 0 pwl(0 0 1480p 0 1500p {vdd} 2180p {vdd} 2200p 0 4280p 0 4300p {vdd} 4980p {vdd} 5000p 0)
rc03 sc03 c0_3 1k
vc04 sc04 0 pwl(0 0 1480p 0 1500p {vdd} 2180p {vdd} 2200p 0 4280p 0 4300p {vdd} 4980p {vdd} 5000p 0)
rc04 sc04 c0_4 1k
vc05 sc05 0 pwl(0 0 4280p 0 4300p {vdd} 4980p {vdd} 5000p 0)
rc05 sc05 c0_5 1k
vc10 sc10 0 pwl(0 0 2180p 0 2200p {vdd} 2880p {vdd} 2900p 0 4980p 0 5000p {vdd} 5680p {vdd} 5700p 0)
rc10 sc10 c1_0 1k
vc11 sc11 0 pwl(0 0 2180p 0 2200p {vdd} 2880p {vdd} 2900p 0 4980p 0 5000p {vdd} 5680p {vdd} 5700p 0)
rc11 sc11 c1_1 1k
vc12 sc12 0 pwl(0 0 2180p 0 2200p {vdd} 2880p {vdd} 2900p 0 4980p 0 5000p {vdd} 5680p {vdd} 5700p 0)
rc12 sc12 c1_2 1k
vc13 sc13 0 pwl(0 0 2180p 0 2200p {vdd} 2880p {vdd} 2900p 0 4980p 0 5000p {vdd} 5680p {vdd} 5700p 0)
rc13 sc13 c1_3 1k
vc14 sc14 0 pwl(0 0 2180p 0 2200p {vdd} 2880p {vdd} 2900p 0 4980p 0 5000p {vdd} 5680p {vdd} 5700p 0)
rc14 sc14 c1_4 1k
vc15 sc15 0 pwl(0 0 4980p 0 5000p {vdd} 5680p {vdd} 5700p 0)
rc15 sc15 c1_5 1k
vc20 sc20 0 pwl(0 0 2880p 0 2900p {vdd} 3580p {vdd} 3600p 0 5680p 0 5700p {vdd} 6380p {vdd} 6400p 0)
rc20 sc20 c2_0 1k
vc21 sc21 0 pwl(0 0 2880p 0 2900p {vdd} 3580p {vdd} 3600p 0 5680p 0 5700p {vdd} 6380p {vdd} 6400p 0)
rc21 sc21 c2_1 1k
vc22 sc22 0 pwl(0 0 2880p 0 2900p {vdd} 3580p {vdd} 3600p 0 5680p 0 5700p {vdd} 6380p {vdd} 6400p 0)
rc22 sc22 c2_2 1k
vc23 sc23 0 pwl(0 0 2880p 0 2900p {vdd} 3580p {vdd} 3600p 0 5680p 0 5700p {vdd} 6380p {vdd} 6400p 0)
rc23 sc23 c2_3 1k
vc24 sc24 0 pwl(0 0 2880p 0 2900p {vdd} 3580p {vdd} 3600p 0 5680p 0 5700p {vdd} 6380p {vdd} 6400p 0)
rc24 sc24 c2_4 1k
vc25 sc25 0 pwl(0 0 5680p 0 5700p {vdd} 6380p {vdd} 6400p 0)
rc25 sc25 c2_5 1k
vc30 sc30 0 pwl(0 0 3580p 0 3600p {vdd} 4280p {vdd} 4300p 0 6380p 0 6400p {vdd} 7080p {vdd} 7100p 0)
rc30 sc30 c3_0 1k
vc31 sc31 0 pwl(0 0 3580p 0 3600p {vdd} 4280p {vdd} 4300p 0 6380p 0 6400p {vdd} 7080p {vdd} 7100p 0)
rc31 sc31 c3_1 1k
vc32 sc32 0 pwl(0 0 3580p 0 3600p {vdd} 4280p {vdd} 4300p 0 6380p 0 6400p {vdd} 7080p {vdd} 7100p 0)
rc32 sc32 c3_2 1k
vc33 sc33 0 pwl(0 0 3580p 0 3600p {vdd} 4280p {vdd} 4300p 0 6380p 0 6400p {vdd} 7080p {vdd} 7100p 0)
rc33 sc33 c3_3 1k
vc34 sc34 0 pwl(0 0 3580p 0 3600p {vdd} 4280p {vdd} 4300p 0 6380p 0 6400p {vdd} 7080p {vdd} 7100p 0)
rc34 sc34 c3_4 1k
vc35 sc35 0 pwl(0 0 6380p 0 6400p {vdd} 7080p {vdd} 7100p 0)
rc35 sc35 c3_5 1k

* serialisers and driver
xser2 dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 ck4_0 ck4_90 ck4_180 ck4_270 txrst
+ qm0 qm1 qm2 qm3 ql0 ql1 ql2 ql3 clk2g vdd vss ser2
xsermsb qm0 qm1 qm2 qm3 ck4_0 ck4_90 ck4_180 ck4_270 msb msbb rm0 rm1 rm2 rm3 vdd vss ser4
xserlsb ql0 ql1 ql2 ql3 ck4_0 ck4_90 ck4_180 ck4_270 lsb lsbb rl0 rl1 rl2 rl3 vdd vss ser4
xdriver msb msbb lsb lsbb vsp vsn vdd vss sst_driver
cclk2g clk2g vss 5f
rtp vsp vmid 50
rtn vsn vmid 50
ctp vsp vss 20f
ctn vsn vss 20f

* taps into a stand-in hybrid load, tap current through the zero-volt sources
xfir rm0 rm1 rm2 rm3 rl0 rl1 rl2 rl3 ck4_0 ck4_90 ck4_180 ck4_270
+ c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5
+ half outp outn nb_fir vddf vss echo_fir
vip loadp outp 0
vin loadn outn 0
rlp loadp vddl 500
rln loadn vddl 500
clp loadp vss 10f
cln loadn vss 10f

* gmin is lowered to 1e-15 because the default leaves the operating point unsolved at ss_cold
.options klu gmin=1e-15

.control
* measure
tran 0.5p 7100p 0 4p

meas tran vsupply find v(vdd) at=100p
let vth = 0.5*vsupply

* FIR supply over ten clock cycles, select off then on
meas tran ifir avg i(vsupf) from=1500p to=4000p
meas tran ifirhalf avg i(vsupf) from=4300p to=6800p
let power_uW = -ifir*vsupply*1e6
let power_half_uW = -ifirhalf*vsupply*1e6
echo "power_uW = $&power_uW"
echo "power_half_uW = $&power_half_uW"

* the driver crosses zero falling once a period, on the msb edge into pattern index 2,
* and every symbol time below counts from that edge
let vdrv = v(vsp) - v(vsn)
let itap = i(vip) - i(vin)
meas tran tz when vdrv=0 td=1400p fall=1
let tmstart = tz - 60p
meas tran tm when v(msb)=$&vth td=$&tmstart fall=1
let predriver_ps = (tz - tm)*1e12
echo "predriver_ps = $&predriver_ps"
set tz = "$&tz"
set tm = "$&tm"
set vsupply = "$&vsupply"

linearize vdrv itap v(msb) v(msbb) v(lsb) v(lsbb) v(xfir.t0msb) v(xfir.t0msbb) v(xfir.t0lsb) v(xfir.t0lsbb) v(xfir.t1msb) v(xfir.t1msbb) v(xfir.t1lsb) v(xfir.t1lsbb) v(xfir.t2msb) v(xfir.t2msbb) v(xfir.t2lsb) v(xfir.t2lsbb) v(xfir.t3msb) v(xfir.t3msbb) v(xfir.t3lsb) v(xfir.t3lsbb)
let tz = $tz
let tm = $tm
let vth = 0.5*$vsupply
compose patm values 1 1 0 0 0 0 1 1
compose patl values 1 0 0 1 0 1 1 0
compose level values 3 2 0 1 0 1 3 2
let ui = 62.5p
let nfirst = floor((1500p - tz)/ui) - 4
let nlast = floor((7100p - tz)/ui) + 1

* cursor and tap streams against the pattern, skipping the select change at 4.3 ns
* tap 3 is also judged as lag 2, which must give mismatches
let cursor_mismatch = 0
let wrong_lag = 0
let mismatch = vector(8)*0
let symbols = vector(8)*0
let n = nfirst
while n le nlast
  let p = (2 + n) - 8*floor((2 + n)/8)
  let ts = tm + n*ui
  if (ts ge 1500p) and (ts lt 7000p)
    let idx = floor((ts + 31.25p)/0.5p + 0.5)
    let bad = ((v(msb)[idx] gt vth) ne patm[p]) + ((v(msbb)[idx] gt vth) eq patm[p])
    let bad = bad + ((v(lsb)[idx] gt vth) ne patl[p]) + ((v(lsbb)[idx] gt vth) eq patl[p])
    let cursor_mismatch = cursor_mismatch + (bad gt 0)
  end
  let ts = tz + n*ui
  if (ts ge 1500p) and (ts lt 7000p) and ((ts lt 4290p) or (ts ge 4425p))
    let idx = floor((ts + 31.25p + (ts ge 4300p)*31.25p)/0.5p + 0.5)
    let bad = ((v(xfir.t0msb)[idx] gt vth) ne patm[p]) + ((v(xfir.t0msbb)[idx] gt vth) eq patm[p])
    let bad = bad + ((v(xfir.t0lsb)[idx] gt vth) ne patl[p]) + ((v(xfir.t0lsbb)[idx] gt vth) eq patl[p])
    let column = 0 + 4*(ts ge 4300p)
    let mismatch[column] = mismatch[column] + (bad gt 0)
    let symbols[column] = symbols[column] + 1
  end
  let ts = tz + (n + 1)*ui
  if (ts ge 1500p) and (ts lt 7000p) and ((ts lt 4290p) or (ts ge 4425p))
    let idx = floor((ts + 31.25p + (ts ge 4300p)*31.25p)/0.5p + 0.5)
    let bad = ((v(xfir.t1msb)[idx] gt vth) ne patm[p]) + ((v(xfir.t1msbb)[idx] gt vth) eq patm[p])
    let bad = bad + ((v(xfir.t1lsb)[idx] gt vth) ne patl[p]) + ((v(xfir.t1lsbb)[idx] gt vth) eq patl[p])
    let column = 1 + 4*(ts ge 4300p)
    let mismatch[column] = mismatch[column] + (bad gt 0)
    let symbols[column] = symbols[column] + 1
  end
  let ts = tz + (n + 2)*ui
  if (ts ge 1500p) and (ts lt 7000p) and ((ts lt 4290p) or (ts ge 4425p))
    let idx = floor((ts + 31.25p + (ts ge 4300p)*31.25p)/0.5p + 0.5)
    let bad = ((v(xfir.t2msb)[idx] gt vth) ne patm[p]) + ((v(xfir.t2msbb)[idx] gt vth) eq patm[p])
    let bad = bad + ((v(xfir.t2lsb)[idx] gt vth) ne patl[p]) + ((v(xfir.t2lsbb)[idx] gt vth) eq patl[p])
    let column = 2 + 4*(ts ge 4300p)
    let mismatch[column] = mismatch[column] + (bad gt 0)
    let symbols[column] = symbols[column] + 1
  end
  let ts = tz + (n + 3)*ui
  if (ts ge 1500p) and (ts lt 7000p) and ((ts lt 4290p) or (ts ge 4425p))
    let idx = floor((ts + 31.25p + (ts ge 4300p)*31.25p)/0.5p + 0.5)
    let bad = ((v(xfir.t3msb)[idx] gt vth) ne patm[p]) + ((v(xfir.t3msbb)[idx] gt vth) eq patm[p])
    let bad = bad + ((v(xfir.t3lsb)[idx] gt vth) ne patl[p]) + ((v(xfir.t3lsbb)[idx] gt vth) eq patl[p])
    let column = 3 + 4*(ts ge 4300p)
    let mismatch[column] = mismatch[column] + (bad gt 0)
    let symbols[column] = symbols[column] + 1
  end
  let ts = tz + (n + 2)*ui
  if (ts ge 1500p) and (ts lt 7000p) and ((ts lt 4290p) or (ts ge 4425p))
    let idx = floor((ts + 31.25p + (ts ge 4300p)*31.25p)/0.5p + 0.5)
    let bad = ((v(xfir.t3msb)[idx] gt vth) ne patm[p]) + ((v(xfir.t3lsb)[idx] gt vth) ne patl[p])
    let wrong_lag = wrong_lag + (bad gt 0)
  end
  let n = n + 1
end
echo "cursor_mismatch = $&cursor_mismatch"
echo "wrong_lag_mismatch = $&wrong_lag"
let mismatch_tap0 = mismatch[0]
echo "mismatch_tap0 = $&mismatch_tap0"
let mismatch_tap1 = mismatch[1]
echo "mismatch_tap1 = $&mismatch_tap1"
let mismatch_tap2 = mismatch[2]
echo "mismatch_tap2 = $&mismatch_tap2"
let mismatch_tap3 = mismatch[3]
echo "mismatch_tap3 = $&mismatch_tap3"
let mismatch_half_tap0 = mismatch[4]
echo "mismatch_half_tap0 = $&mismatch_half_tap0"
let mismatch_half_tap1 = mismatch[5]
echo "mismatch_half_tap1 = $&mismatch_half_tap1"
let mismatch_half_tap2 = mismatch[6]
echo "mismatch_half_tap2 = $&mismatch_half_tap2"
let mismatch_half_tap3 = mismatch[7]
echo "mismatch_half_tap3 = $&mismatch_half_tap3"
let symbols_per_tap = vecmin(symbols[0,3])
let symbols_half_per_tap = vecmin(symbols[4,7])
echo "symbols_per_tap = $&symbols_per_tap"
echo "symbols_half_per_tap = $&symbols_half_per_tap"

* each edge is taken where it crosses the mid-point of the levels on either side, on the
* driver output and on the tap current, for 8 edges in the last 500 ps of each segment
let skew_worst = vector(4)*0
let half_min = vector(4)*0 + 1
let half_max = vector(4)*0 - 1
let step = vector(8)*0
let edges = 0
let seg = 0
while seg lt 8
  let j = seg - 4*floor(seg/4)
  let h = seg ge 4
  let segstart = 1600p + seg*700p
  let n0 = floor((segstart - tz - j*ui - h*31.25p)/ui) + 1
  let sx = 0
  let sy = 0
  let sxy = 0
  let sxx = 0
  let n = n0
  while n lt n0 + 8
    let i1 = floor((tz + (n - 1)*ui + 31.25p)/0.5p + 0.5)
    let i2 = i1 + 125
    let thr = 0.5*(vdrv[i1] + vdrv[i2])
    let tdrv = -1
    let k = i1
    while k lt i2
      if (vdrv[k] - thr)*(vdrv[k + 1] - thr) le 0
        let tdrv = (k + (thr - vdrv[k])/(vdrv[k + 1] - vdrv[k]))*0.5p
        break
      end
      let k = k + 1
    end
    let i1 = i1 + floor((j*ui + h*31.25p)/0.5p + 0.5)
    let i2 = i1 + 125
    let thr = 0.5*(itap[i1] + itap[i2])
    let ttap = -1
    let k = i1
    while k lt i2
      if (itap[k] - thr)*(itap[k + 1] - thr) le 0
        let ttap = (k + (thr - itap[k])/(itap[k + 1] - itap[k]))*0.5p
        break
      end
      let k = k + 1
    end
    if (tdrv gt 0) and (ttap gt 0)
      let edges = edges + 1
      let lagged = ttap - tdrv - j*ui
      if h eq 0
        if abs(lagged) gt abs(skew_worst[j])
          let skew_worst[j] = lagged
        end
      else
        if lagged lt half_min[j]
          let half_min[j] = lagged
        end
        if lagged gt half_max[j]
          let half_max[j] = lagged
        end
      end
    end
    let p = (2 + n) - 8*floor((2 + n)/8)
    let x = level[p]
    let y = itap[i2]
    let sx = sx + x
    let sy = sy + y
    let sxy = sxy + x*y
    let sxx = sxx + x*x
    let n = n + 1
  end
  let step[seg] = (8*sxy - sx*sy)/(8*sxx - sx*sx)
  let seg = seg + 1
end
echo "edges = $&edges"
let skew_tap0_ps = skew_worst[0]*1e12
echo "skew_tap0_ps = $&skew_tap0_ps"
let skew_tap1_ps = skew_worst[1]*1e12
echo "skew_tap1_ps = $&skew_tap1_ps"
let skew_tap2_ps = skew_worst[2]*1e12
echo "skew_tap2_ps = $&skew_tap2_ps"
let skew_tap3_ps = skew_worst[3]*1e12
echo "skew_tap3_ps = $&skew_tap3_ps"
let skew_ps = vecmax(abs(skew_worst))*1e12
echo "skew_ps = $&skew_ps"
let half_min_tap0_ps = half_min[0]*1e12
let half_max_tap0_ps = half_max[0]*1e12
echo "half_min_tap0_ps = $&half_min_tap0_ps"
echo "half_max_tap0_ps = $&half_max_tap0_ps"
let half_min_tap1_ps = half_min[1]*1e12
let half_max_tap1_ps = half_max[1]*1e12
echo "half_min_tap1_ps = $&half_min_tap1_ps"
echo "half_max_tap1_ps = $&half_max_tap1_ps"
let half_min_tap2_ps = half_min[2]*1e12
let half_max_tap2_ps = half_max[2]*1e12
echo "half_min_tap2_ps = $&half_min_tap2_ps"
echo "half_max_tap2_ps = $&half_max_tap2_ps"
let half_min_tap3_ps = half_min[3]*1e12
let half_max_tap3_ps = half_max[3]*1e12
echo "half_min_tap3_ps = $&half_min_tap3_ps"
echo "half_max_tap3_ps = $&half_max_tap3_ps"

* tap current per PAM4 level, at +31 with the select off and -31 with it on
let step_tap0_uA = step[0]*1e6
echo "step_tap0_uA = $&step_tap0_uA"
let step_tap1_uA = step[1]*1e6
echo "step_tap1_uA = $&step_tap1_uA"
let step_tap2_uA = step[2]*1e6
echo "step_tap2_uA = $&step_tap2_uA"
let step_tap3_uA = step[3]*1e6
echo "step_tap3_uA = $&step_tap3_uA"
let step_half_tap0_uA = step[4]*1e6
echo "step_half_tap0_uA = $&step_half_tap0_uA"
let step_half_tap1_uA = step[5]*1e6
echo "step_half_tap1_uA = $&step_half_tap1_uA"
let step_half_tap2_uA = step[6]*1e6
echo "step_half_tap2_uA = $&step_half_tap2_uA"
let step_half_tap3_uA = step[7]*1e6
echo "step_half_tap3_uA = $&step_half_tap3_uA"
* end measure
.endc

.end
