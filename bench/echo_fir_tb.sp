echo FIR testbench: serialisers, tap streams and taps on a stand-in hybrid load
.param cwire=0.15f

* supplies, the tap block on its own
vsup vdd 0 {vdd}
vsupf vddf 0 {vdd}
vload vddl 0 {vdd}
vss vss 0 0

* quarter-rate clocks, 15 ps edges through 50 ohm
vck0 sck0 0 pulse(0 {vdd} 42.5p 15p 15p 110p 250p)
rck0 sck0 ck4_0 50
vck90 sck90 0 pulse(0 {vdd} 105p 15p 15p 110p 250p)
rck90 sck90 ck4_90 50
vck180 sck180 0 pulse(0 {vdd} 167.5p 15p 15p 110p 250p)
rck180 sck180 ck4_180 50
vck270 sck270 0 pulse(0 {vdd} 230p 15p 15p 110p 250p)
rck270 sck270 ck4_270 50

* reset released between ck4_0 edges at 50 ps and 300 ps
vrst srst 0 pwl(0 {vdd} 165p {vdd} 185p 0)
rrst srst txrst 200

* input words, 60 ps after clk2g rises, 20 ps edges through 200 ohm
vdm0 sdm0 0 pwl(0 0 2400p 0 2420p {vdd})
rdm0 sdm0 dm0 200
vdm1 sdm1 0 pwl(0 0 2400p 0 2420p {vdd})
rdm1 sdm1 dm1 200
vdm2 sdm2 0 pwl(0 0 1900p 0 1920p {vdd})
rdm2 sdm2 dm2 200
vdm3 sdm3 0 pwl(0 0 2400p 0 2420p {vdd})
rdm3 sdm3 dm3 200
vdm4 sdm4 0 pwl(0 0 1400p 0 1420p {vdd} 2400p {vdd} 2420p 0)
rdm4 sdm4 dm4 200
vdm5 sdm5 0 pwl(0 0 1400p 0 1420p {vdd} 1900p {vdd} 1920p 0)
rdm5 sdm5 dm5 200
vdm6 sdm6 0 pwl(0 0 900p 0 920p {vdd} 1400p {vdd} 1420p 0 2400p 0 2420p {vdd})
rdm6 sdm6 dm6 200
vdm7 sdm7 0 pwl(0 0)
rdm7 sdm7 dm7 200
vdl0 sdl0 0 pwl(0 0 1400p 0 1420p {vdd} 1900p {vdd} 1920p 0)
rdl0 sdl0 dl0 200
vdl1 sdl1 0 pwl(0 0 1400p 0 1420p {vdd} 2400p {vdd} 2420p 0)
rdl1 sdl1 dl1 200
vdl2 sdl2 0 pwl(0 0 900p 0 920p {vdd} 2400p {vdd} 2420p 0)
rdl2 sdl2 dl2 200
vdl3 sdl3 0 pwl(0 0 1900p 0 1920p {vdd} 2400p {vdd} 2420p 0)
rdl3 sdl3 dl3 200
vdl4 sdl4 0 pwl(0 0 900p 0 920p {vdd})
rdl4 sdl4 dl4 200
vdl5 sdl5 0 pwl(0 0 900p 0 920p {vdd} 1400p {vdd} 1420p 0 1900p 0 1920p {vdd})
rdl5 sdl5 dl5 200
vdl6 sdl6 0 pwl(0 0 1400p 0 1420p {vdd} 1900p {vdd} 1920p 0 2400p 0 2420p {vdd})
rdl6 sdl6 dl6 200
vdl7 sdl7 0 pwl(0 0 1900p 0 1920p {vdd} 2400p {vdd} 2420p 0)
rdl7 sdl7 dl7 200

* bias reference
ibias vdd nb_fir 10u
Nd nb_fir nb_fir vss vss nmos_lvt l=20n nfin=2

* tap 0 alone: +31, then half a UI late, then lag 3 at -16
vlag0 slag0 0 pwl(0 0 2415p 0 2435p {vdd})
rlag0 slag0 lag0 1k
vlag1 slag1 0 pwl(0 0 2415p 0 2435p {vdd})
rlag1 slag1 lag1 1k
vlag2 slag2 0 0
rlag2 slag2 lag2 1k
vhalf shalf 0 pwl(0 0 1915p 0 1935p {vdd} 2415p {vdd} 2435p 0)
rhalf shalf half 1k
vc00 sc00 0 pwl(0 {vdd} 2415p {vdd} 2435p 0)
rc00 sc00 c0_0 1k
vc01 sc01 0 pwl(0 {vdd} 2415p {vdd} 2435p 0)
rc01 sc01 c0_1 1k
vc02 sc02 0 pwl(0 {vdd} 2415p {vdd} 2435p 0)
rc02 sc02 c0_2 1k
vc03 sc03 0 pwl(0 {vdd} 2415p {vdd} 2435p 0)
rc03 sc03 c0_3 1k
vc04 sc04 0 {vdd}
rc04 sc04 c0_4 1k
vc05 sc05 0 pwl(0 0 2415p 0 2435p {vdd})
rc05 sc05 c0_5 1k
vzero czero 0 0

* serialisers
xser2 dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 ck4_0 ck4_90 ck4_180 ck4_270 txrst
+ qm0 qm1 qm2 qm3 ql0 ql1 ql2 ql3 clk2g vdd vss ser2
xsermsb qm0 qm1 qm2 qm3 ck4_0 ck4_90 ck4_180 ck4_270 msb msbb vdd vss ser4
xserlsb ql0 ql1 ql2 ql3 ck4_0 ck4_90 ck4_180 ck4_270 lsb lsbb vdd vss ser4
cmsb msb vss 3f
cmsbb msbb vss 3f
clsb lsb vss 3f
clsbb lsbb vss 3f
cclk2g clk2g vss 5f

* echo taps into the stand-in hybrid load
xfir qm0 qm1 qm2 qm3 ql0 ql1 ql2 ql3 ck4_0 ck4_90 ck4_180 ck4_270 clk2g
+ c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 czero czero czero czero czero czero czero czero czero czero czero czero czero czero czero czero czero czero
+ lag0 lag1 lag2 half outp outn nb_fir vddf vss echo_fir
rlp outp vddl 500
rln outn vddl 500
clp outp vss 10f
cln outn vss 10f

* solver
* KLU runs this deck in about 60 % of the time of the default solver.
.options klu

.control
save v(vdd) v(msb) v(outp) v(outn) v(xfir.t0msb) v(xfir.t0msbb) v(xfir.t0lsb) v(xfir.t0lsbb) v(xfir.t1msb) v(xfir.t1msbb) v(xfir.t1lsb) v(xfir.t1lsbb) v(xfir.t2msb) v(xfir.t2msbb) v(xfir.t2lsb) v(xfir.t2lsbb) v(xfir.t3msb) v(xfir.t3msbb) v(xfir.t3lsb) v(xfir.t3lsbb) vsupf#branch vload#branch
tran 0.5p 2985p

meas tran vsupply find v(vdd) at=100p
let vth = 0.5*vsupply

* tap 0 stream against the main stream, at a lone transition in each segment
meas tran tmain0 when v(msb)=$&vth td=1785p cross=1
meas tran ttap0 when v(xfir.t0msb)=$&vth td=1785p cross=1
let delay_lag0_half0_ps = (ttap0 - tmain0)*1e12
echo "delay_lag0_half0_ps = $&delay_lag0_half0_ps"
meas tran tmain1 when v(msb)=$&vth td=2160p cross=1
meas tran ttap1 when v(xfir.t0msb)=$&vth td=2160p cross=1
let delay_lag0_half1_ps = (ttap1 - tmain1)*1e12
echo "delay_lag0_half1_ps = $&delay_lag0_half1_ps"
meas tran tmain2 when v(msb)=$&vth td=2535p cross=1
meas tran ttap2 when v(xfir.t0msb)=$&vth td=2722.5p cross=1
let delay_lag3_half0_ps = (ttap2 - tmain2)*1e12
echo "delay_lag3_half0_ps = $&delay_lag3_half0_ps"
meas tran tq0 when v(msb)=$&vth td=1785p cross=1

* power of the tap block and the current it sinks from the load
meas tran ifir avg vsupf#branch from=1425p to=1925p
meas tran iload avg vload#branch from=1425p to=1925p
let power_uW = -ifir*vsupply*1e6
let tap_current_uA = -iload*1e6
echo "power_uW = $&power_uW"
echo "tap_current_uA = $&tap_current_uA"

let centre0 = 1456.25p + tq0 - 1800p
set centre0 = $&centre0

* every tap stream against the pattern, and the output levels by symbol
linearize v(xfir.t0msb) v(xfir.t0msbb) v(xfir.t0lsb) v(xfir.t0lsbb) v(xfir.t1msb) v(xfir.t1msbb) v(xfir.t1lsb) v(xfir.t1lsbb) v(xfir.t2msb) v(xfir.t2msbb) v(xfir.t2lsb) v(xfir.t2lsbb) v(xfir.t3msb) v(xfir.t3msbb) v(xfir.t3lsb) v(xfir.t3lsbb) v(outp) v(outn) v(vdd)
let vth = 0.5*v(vdd)[10]
compose expm values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0
compose expl values 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
compose seglag values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 3 3 3 3 3 3 3 3
compose seghalf values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0
compose segid values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 2 2 2 2 2 2 2 2
compose segfirst values 0 0 0 0 0 0 0 0 8 8 8 8 8 8 8 8 16 16 16 16 16 16 16 16
let tap_errors = 0
let tap_bits = 0
let sn = vector(2)*0
let sx = vector(2)*0
let sy = vector(2)*0
let sxy = vector(2)*0
let sxx = vector(2)*0
let n = 0
while n < 24
  if n ge segfirst[$&n] + 4*(segfirst[$&n] gt 0) + 1
    let idx = floor(($centre0 + n*62.5p + seghalf[$&n]*31.25p)/0.5p + 0.5)
    let k = n - seglag[$&n] - 0
    if k ge 0
      let tap_errors = tap_errors + ((v(xfir.t0msb)[$&idx] gt vth) ne expm[$&k]) + ((v(xfir.t0msbb)[$&idx] gt vth) eq expm[$&k])
      let tap_errors = tap_errors + ((v(xfir.t0lsb)[$&idx] gt vth) ne expl[$&k]) + ((v(xfir.t0lsbb)[$&idx] gt vth) eq expl[$&k])
      let tap_bits = tap_bits + 4
    end
    let k = n - seglag[$&n] - 1
    if k ge 0
      let tap_errors = tap_errors + ((v(xfir.t1msb)[$&idx] gt vth) ne expm[$&k]) + ((v(xfir.t1msbb)[$&idx] gt vth) eq expm[$&k])
      let tap_errors = tap_errors + ((v(xfir.t1lsb)[$&idx] gt vth) ne expl[$&k]) + ((v(xfir.t1lsbb)[$&idx] gt vth) eq expl[$&k])
      let tap_bits = tap_bits + 4
    end
    let k = n - seglag[$&n] - 2
    if k ge 0
      let tap_errors = tap_errors + ((v(xfir.t2msb)[$&idx] gt vth) ne expm[$&k]) + ((v(xfir.t2msbb)[$&idx] gt vth) eq expm[$&k])
      let tap_errors = tap_errors + ((v(xfir.t2lsb)[$&idx] gt vth) ne expl[$&k]) + ((v(xfir.t2lsbb)[$&idx] gt vth) eq expl[$&k])
      let tap_bits = tap_bits + 4
    end
    let k = n - seglag[$&n] - 3
    if k ge 0
      let tap_errors = tap_errors + ((v(xfir.t3msb)[$&idx] gt vth) ne expm[$&k]) + ((v(xfir.t3msbb)[$&idx] gt vth) eq expm[$&k])
      let tap_errors = tap_errors + ((v(xfir.t3lsb)[$&idx] gt vth) ne expl[$&k]) + ((v(xfir.t3lsbb)[$&idx] gt vth) eq expl[$&k])
      let tap_bits = tap_bits + 4
    end
    if seghalf[$&n] eq 0
      let k = n - seglag[$&n]
      let j = segid[$&n] eq 2
      let x = 2*expm[$&k] + expl[$&k]
      let odx = floor(($centre0 + n*62.5p + 15p)/0.5p + 0.5)
      let y = 1000*(v(outp)[$&odx] - v(outn)[$&odx])
      let sn[$&j] = sn[$&j] + 1
      let sx[$&j] = sx[$&j] + x
      let sy[$&j] = sy[$&j] + y
      let sxy[$&j] = sxy[$&j] + x*y
      let sxx[$&j] = sxx[$&j] + x*x
    end
  end
  let n = n + 1
end
echo "tap_errors = $&tap_errors"
echo "tap_bits = $&tap_bits"

* output step per PAM4 level, least squares over the sampled symbols
let step = (sn*sxy - sx*sy)/(sn*sxx - sx*sx)
let step_plus31_mV = step[0]
let step_minus16_mV = step[1]
echo "step_plus31_mV = $&step_plus31_mV"
echo "step_minus16_mV = $&step_minus16_mV"
.endc

.end
