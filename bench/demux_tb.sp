demux testbench
.param cwire={0.15f*cspread}

* supplies, the demux on its own
* the demux supply ramps up under reset because the operating point of its keepers and stacks does not solve
Vdd vdd 0 {vdd}
Vdmx vdmx 0 pwl(0 0 100p {vdd})

* 8 GHz clocks through 50 ohm, 15 ps edges, clk rises at 100 ps + n 125 ps
Vckp ckp 0 pulse(0 {vdd} 92.5p 15p 15p 47.5p 125p)
Vckn ckn 0 pulse({vdd} 0 92.5p 15p 15p 47.5p 125p)
Rckp ckp clk 50
Rckn ckn clkb 50
Cslp clk 0 {4f*cspread}
Csln clkb 0 {4f*cspread}

* reset released 75 ps after the clk edge at 225 ps, then asserted again and released 30 ps after the edge at 4850 ps
Vrst rsts 0 pwl(0 {vdd} 292.5p {vdd} 307.5p 0 4642.5p 0 4657.5p {vdd} 4872.5p {vdd} 4887.5p 0)
Rrst rsts rxrst 200

* slicer outputs through 200 ohm, 15 ps edges
* PRBS7 at offsets of 19 bits, each decision 15 or 40 ps after its own clock edge by a draw with seed 1
Vd0 ds0 0 pwl(0 0 882.5p 0 897.5p {vdd} 1007.5p {vdd} 1022.5p 0 1632.5p 0 1647.5p {vdd} 1857.5p {vdd} 1872.5p 0 2357.5p 0 2372.5p {vdd}
+ 2507.5p {vdd} 2522.5p 0 2607.5p 0 2622.5p {vdd} 2732.5p {vdd} 2747.5p 0 3132.5p 0 3147.5p {vdd} 3607.5p {vdd} 3622.5p 0 3882.5p 0 3897.5p {vdd}
+ 3982.5p {vdd} 3997.5p 0 4357.5p 0 4372.5p {vdd} 4507.5p {vdd} 4522.5p 0 4632.5p 0 4647.5p {vdd} 4882.5p {vdd} 4897.5p 0 5107.5p 0 5122.5p {vdd}
+ 5507.5p {vdd} 5522.5p 0 5632.5p 0 5647.5p {vdd} 5732.5p {vdd} 5747.5p 0 5882.5p 0 5897.5p {vdd} 6007.5p {vdd} 6022.5p 0 6257.5p 0 6272.5p {vdd}
+ 6882.5p {vdd} 6897.5p 0
+ )
Rd0 ds0 d0 200
Vd1 ds1 0 pwl(0 0 257.5p 0 272.5p {vdd} 382.5p {vdd} 397.5p 0 732.5p 0 747.5p {vdd} 1257.5p {vdd} 1272.5p 0 1507.5p 0 1522.5p {vdd}
+ 1607.5p {vdd} 1622.5p 0 1982.5p 0 1997.5p {vdd} 2107.5p {vdd} 2122.5p 0 2232.5p 0 2247.5p {vdd} 2482.5p {vdd} 2497.5p 0 2757.5p 0 2772.5p {vdd}
+ 3132.5p {vdd} 3147.5p 0 3257.5p 0 3272.5p {vdd} 3357.5p {vdd} 3372.5p 0 3507.5p 0 3522.5p {vdd} 3607.5p {vdd} 3622.5p 0 3882.5p 0 3897.5p {vdd}
+ 4507.5p {vdd} 4522.5p 0 4632.5p 0 4647.5p {vdd} 4757.5p {vdd} 4772.5p 0 5257.5p 0 5272.5p {vdd} 5607.5p {vdd} 5622.5p 0 5982.5p 0 5997.5p {vdd}
+ 6132.5p {vdd} 6147.5p 0 6357.5p 0 6372.5p {vdd} 6482.5p {vdd} 6497.5p 0 6757.5p 0 6772.5p {vdd}
+ )
Rd1 ds1 d1 200
Vd2 ds2 0 pwl(0 0 382.5p 0 397.5p {vdd} 757.5p {vdd} 772.5p 0 882.5p 0 897.5p {vdd} 982.5p {vdd} 997.5p 0 1107.5p 0 1122.5p {vdd}
+ 1232.5p {vdd} 1247.5p 0 1482.5p 0 1497.5p {vdd} 2132.5p {vdd} 2147.5p 0 2257.5p 0 2272.5p {vdd} 2357.5p {vdd} 2372.5p 0 2882.5p 0 2897.5p {vdd}
+ 3257.5p {vdd} 3272.5p 0 3607.5p 0 3622.5p {vdd} 3757.5p {vdd} 3772.5p 0 3982.5p 0 3997.5p {vdd} 4107.5p {vdd} 4122.5p 0 4357.5p 0 4372.5p {vdd}
+ 4607.5p {vdd} 4622.5p 0 4757.5p 0 4772.5p {vdd} 4982.5p {vdd} 4997.5p 0 5132.5p 0 5147.5p {vdd} 5232.5p {vdd} 5247.5p 0 5357.5p 0 5372.5p {vdd}
+ 5632.5p {vdd} 5647.5p 0 5757.5p 0 5772.5p {vdd} 6232.5p {vdd} 6247.5p 0 6357.5p 0 6372.5p {vdd} 6607.5p {vdd} 6622.5p 0
+ )
Rd2 ds2 d2 200
Vd3 ds3 0 pwl(0 0 570p 0 585p {vdd} 920p {vdd} 935p 0 1295p 0 1310p {vdd} 1420p {vdd} 1435p 0 1670p 0 1685p {vdd}
+ 1820p {vdd} 1835p 0 2045p 0 2060p {vdd} 2295p {vdd} 2310p 0 2445p 0 2460p {vdd} 2695p {vdd} 2710p 0 2820p 0 2835p {vdd}
+ 2945p {vdd} 2960p 0 3045p 0 3060p {vdd} 3320p {vdd} 3335p 0 3445p 0 3460p {vdd} 3945p {vdd} 3960p 0 4045p 0 4060p {vdd}
+ 4320p {vdd} 4335p 0 4670p 0 4685p {vdd} 4945p {vdd} 4960p 0 5070p 0 5085p {vdd} 5170p {vdd} 5185p 0 5420p 0 5435p {vdd}
+ 5545p {vdd} 5560p 0 5670p 0 5685p {vdd} 6045p {vdd} 6060p 0 6195p 0 6210p {vdd} 6570p {vdd} 6585p 0 6820p 0 6835p {vdd}
+ )
Rd3 ds3 d3 200
Vd4 ds4 0 pwl(0 {vdd} 295p {vdd} 310p 0 445p 0 460p {vdd} 545p {vdd} 560p 0 670p 0 685p {vdd} 920p {vdd} 935p 0
+ 1070p 0 1085p {vdd} 1545p {vdd} 1560p 0 1695p 0 1710p {vdd} 1945p {vdd} 1960p 0 2295p 0 2310p {vdd} 2570p {vdd} 2585p 0
+ 2695p 0 2710p {vdd} 2795p {vdd} 2810p 0 3070p 0 3085p {vdd} 3170p {vdd} 3185p 0 3295p 0 3310p {vdd} 3670p {vdd} 3685p 0
+ 3795p 0 3810p {vdd} 4170p {vdd} 4185p 0 4420p 0 4435p {vdd} 4670p {vdd} 4685p 0 4945p 0 4960p {vdd} 5045p {vdd} 5060p 0
+ 5170p 0 5185p {vdd} 5295p {vdd} 5310p 0 5420p 0 5435p {vdd} 5570p {vdd} 5585p 0 5695p 0 5710p {vdd} 6570p {vdd} 6585p 0
+ )
Rd4 ds4 d4 200
Vd5 ds5 0 pwl(0 0 320p 0 335p {vdd} 445p {vdd} 460p 0 695p 0 710p {vdd} 820p {vdd} 835p 0 920p 0 935p {vdd}
+ 1320p {vdd} 1335p 0 1420p 0 1435p {vdd} 1820p {vdd} 1835p 0 2070p 0 2085p {vdd} 2295p {vdd} 2310p 0 2545p 0 2560p {vdd}
+ 2670p {vdd} 2685p 0 2820p 0 2835p {vdd} 2920p {vdd} 2935p 0 3070p 0 3085p {vdd} 3170p {vdd} 3185p 0 3320p 0 3335p {vdd}
+ 4195p {vdd} 4210p 0 4920p 0 4935p {vdd} 5045p {vdd} 5060p 0 5695p 0 5710p {vdd} 5945p {vdd} 5960p 0 6420p 0 6435p {vdd}
+ 6570p {vdd} 6585p 0 6695p 0 6710p {vdd} 6820p {vdd} 6835p 0
+ )
Rd5 ds5 d5 200

xdut d0 d1 d2 d3 d4 d5 clk clkb rxrst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 clk2g vdmx 0 demux

* wire and flop input of the logic on every output
Cq0 q0 0 {1f*cspread}
Cq1 q1 0 {1f*cspread}
Cq2 q2 0 {1f*cspread}
Cq3 q3 0 {1f*cspread}
Cq4 q4 0 {1f*cspread}
Cq5 q5 0 {1f*cspread}
Cq6 q6 0 {1f*cspread}
Cq7 q7 0 {1f*cspread}
Cq8 q8 0 {1f*cspread}
Cq9 q9 0 {1f*cspread}
Cq10 q10 0 {1f*cspread}
Cq11 q11 0 {1f*cspread}
Cq12 q12 0 {1f*cspread}
Cq13 q13 0 {1f*cspread}
Cq14 q14 0 {1f*cspread}
Cq15 q15 0 {1f*cspread}
Cq16 q16 0 {1f*cspread}
Cq17 q17 0 {1f*cspread}
Cq18 q18 0 {1f*cspread}
Cq19 q19 0 {1f*cspread}
Cq20 q20 0 {1f*cspread}
Cq21 q21 0 {1f*cspread}
Cq22 q22 0 {1f*cspread}
Cq23 q23 0 {1f*cspread}
Cg clk2g 0 {2f*cspread}

.options klu

.control
* measure
save v(vdd) v(clk2g) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(ds0) v(ds1) v(ds2) v(ds3) v(ds4) v(ds5) vdmx#branch
tran 1p 7.2n 0 4p uic
linearize

* stopped runs must not pass
let n = length(time)
let tend = time[n-1]
if tend < 7.19e-9
  echo "the transient stopped at $&tend s"
  quit 1
end

* power over four words
let idmx = mean(vdmx#branch[1225,3225])
let vsupply = v(vdd)[n-1]
let power_uW = -idmx*vsupply*1e6

* read edges and q margins
let vth = 0.5*vsupply
let tc = time[1,n-1]
let ga = v(clk2g)[0,n-2]
let gz = v(clk2g)[1,n-1]
let grise = (ga lt vth)*(gz ge vth)
let errors = 0
let bits = 0
let setup_gap = 1
let hold_gap = 1
let first0 = 1
let last0 = 0
let first1 = 1
let last1 = 0
let first2 = 1
let last2 = 0
let first3 = 1
let last3 = 0

* each word is read on the first clk2g rise after the clk edge that captures its slot 3
* a bit counts as an error unless it sits within 20 % of the right rail from 40 ps before that edge to 40 ps after it
* the edges after a word that is followed by a reset are left out of the slot timing
foreach n0 1 5 9 13 17 21 25 29 38 42 46 50
  let tafter = (100 + 125*($n0 + 4))*1e-12
  let sel = grise*(tc gt tafter)
  let tg = vecmin(sel*tc + (1 - sel))
  let ig = floor(tg/1p + 0.5)
  let clean = ($n0 ne 29)*($n0 ne 50)
  if $n0 eq 1
    let latency_ps = (tg - 225p)*1e12
  end
  foreach t 0 1 2 3
    foreach k 0 1 2 3 4 5
      let b = 6*$t + $k
      let te = (100 + 125*($n0 + $t) + 90 + 62.5*($k gt 2))*1e-12
      let ie = floor(te/1p + 0.5)
      let want = v(ds$k)[$&ie] gt vth
      let level = v(q$&b)[$&ig - 40, $&ig + 40]/vsupply
      let right = want*(vecmin(level) gt 0.8) + (1 - want)*(vecmax(level) lt 0.2)
      let errors = errors + 1 - right
      let bits = bits + 1
      let qa = v(q$&b)[0,n-2]
      let qz = v(q$&b)[1,n-1]
      let x = (qa - vth)*(qz - vth) lt 0
      let before = vecmax(x*tc*(tc lt tg))
      let win = x*(tc gt tg)
      let after = vecmin(win*tc + (1 - win))
      if tg - before < setup_gap
        let setup_gap = tg - before
      end
      if after - tg < hold_gap
        let hold_gap = after - tg
      end
      let win = x*(tc gt tg)*(tc lt tg + 500p)
      let early = vecmin(win*tc + (1 - win)) - tg
      let late = vecmax(win*tc) - tg
      if clean*(early lt first$t)*(early lt 1e-9)
        let first$t = early
      end
      if clean*(late gt last$t)
        let last$t = late
      end
    end
  end
end

let setup_ps = setup_gap*1e12 - 40
let hold_ps = hold_gap*1e12 - 40
echo "errors = $&errors"
echo "bits = $&bits"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
let slot0_first_ps = first0*1e12
let slot0_last_ps = last0*1e12
echo "slot0_first_ps = $&slot0_first_ps"
echo "slot0_last_ps = $&slot0_last_ps"
let slot1_first_ps = first1*1e12
let slot1_last_ps = last1*1e12
echo "slot1_first_ps = $&slot1_first_ps"
echo "slot1_last_ps = $&slot1_last_ps"
let slot2_first_ps = first2*1e12
let slot2_last_ps = last2*1e12
echo "slot2_first_ps = $&slot2_first_ps"
echo "slot2_last_ps = $&slot2_last_ps"
let slot3_first_ps = first3*1e12
let slot3_last_ps = last3*1e12
echo "slot3_first_ps = $&slot3_first_ps"
echo "slot3_last_ps = $&slot3_last_ps"
echo "latency_ps = $&latency_ps"
echo "power_uW = $&power_uW"
* end measure
.endc
.end
