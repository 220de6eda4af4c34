serialiser testbench: ser2 and two ser4 on a PRBS7 pattern
.param cwire=0.15f

* supplies
vsup vdd 0 {vdd}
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

* reset released between ck4_0 edges at 1050 ps and 1300 ps
vrst srst 0 pwl(0 {vdd} 1165p {vdd} 1185p 0)
rrst srst txrst 200

* input words, 60 ps after clk2g rises, 20 ps edges through 200 ohm
vdm0 sdm0 0 pwl(0 0 3400p 0 3420p {vdd} 3900p {vdd} 3920p 0 4400p 0 4420p {vdd} 4900p {vdd} 4920p 0)
rdm0 sdm0 dm0 200
vdm1 sdm1 0 pwl(0 0 3400p 0 3420p {vdd} 3900p {vdd} 3920p 0 4400p 0 4420p {vdd} 5400p {vdd} 5420p 0)
rdm1 sdm1 dm1 200
vdm2 sdm2 0 pwl(0 0 2900p 0 2920p {vdd} 5400p {vdd} 5420p 0)
rdm2 sdm2 dm2 200
vdm3 sdm3 0 pwl(0 0 3400p 0 3420p {vdd} 3900p {vdd} 3920p 0 4900p 0 4920p {vdd} 5400p {vdd} 5420p 0)
rdm3 sdm3 dm3 200
vdm4 sdm4 0 pwl(0 0 2400p 0 2420p {vdd} 3400p {vdd} 3420p 0 3900p 0 3920p {vdd})
rdm4 sdm4 dm4 200
vdm5 sdm5 0 pwl(0 0 2400p 0 2420p {vdd} 2900p {vdd} 2920p 0 3900p 0 3920p {vdd} 4400p {vdd} 4420p 0 4900p 0 4920p {vdd})
rdm5 sdm5 dm5 200
vdm6 sdm6 0 pwl(0 0 1900p 0 1920p {vdd} 2400p {vdd} 2420p 0 3400p 0 3420p {vdd} 3900p {vdd} 3920p 0 4400p 0 4420p {vdd} 4900p {vdd} 4920p 0 5400p 0 5420p {vdd})
rdm6 sdm6 dm6 200
vdm7 sdm7 0 pwl(0 0 4900p 0 4920p {vdd} 5400p {vdd} 5420p 0)
rdm7 sdm7 dm7 200
vdl0 sdl0 0 pwl(0 0 2400p 0 2420p {vdd} 4400p {vdd} 4420p 0 5400p 0 5420p {vdd})
rdl0 sdl0 dl0 200
vdl1 sdl1 0 pwl(0 0 2400p 0 2420p {vdd} 3900p {vdd} 3920p 0 4400p 0 4420p {vdd} 4900p {vdd} 4920p 0 5400p 0 5420p {vdd})
rdl1 sdl1 dl1 200
vdl2 sdl2 0 pwl(0 0 1900p 0 1920p {vdd} 2400p {vdd} 2420p 0 4400p 0 4420p {vdd})
rdl2 sdl2 dl2 200
vdl3 sdl3 0 pwl(0 0 2400p 0 2420p {vdd} 3400p {vdd} 3420p 0 3900p 0 3920p {vdd} 4900p {vdd} 4920p 0 5400p 0 5420p {vdd})
rdl3 sdl3 dl3 200
vdl4 sdl4 0 pwl(0 0 2400p 0 2420p {vdd} 3400p {vdd} 3420p 0 4900p 0 4920p {vdd})
rdl4 sdl4 dl4 200
vdl5 sdl5 0 pwl(0 0 1900p 0 1920p {vdd} 2400p {vdd} 2420p 0 2900p 0 2920p {vdd} 4400p {vdd} 4420p 0 5400p 0 5420p {vdd})
rdl5 sdl5 dl5 200
vdl6 sdl6 0 pwl(0 0 2400p 0 2420p {vdd})
rdl6 sdl6 dl6 200
vdl7 sdl7 0 pwl(0 0 3900p 0 3920p {vdd} 4900p {vdd} 4920p 0)
rdl7 sdl7 dl7 200

* serialisers
xser2 dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 ck4_0 ck4_90 ck4_180 ck4_270 txrst
+ qm0 qm1 qm2 qm3 ql0 ql1 ql2 ql3 clk2g vdd vss ser2
xsermsb qm0 qm1 qm2 qm3 ck4_0 ck4_90 ck4_180 ck4_270 msb msbb rm0 rm1 rm2 rm3 vdd vss ser4
xserlsb ql0 ql1 ql2 ql3 ck4_0 ck4_90 ck4_180 ck4_270 lsb lsbb rl0 rl1 rl2 rl3 vdd vss ser4

* predriver inputs and the logic
cmsb msb vss 3f
cmsbb msbb vss 3f
clsb lsb vss 3f
clsbb lsbb vss 3f
cclk2g clk2g vss 5f

* FIR inputs on the retimed bits
crm0 rm0 vss 1f
crm1 rm1 vss 1f
crm2 rm2 vss 1f
crm3 rm3 vss 1f
crl0 rl0 vss 1f
crl1 rl1 vss 1f
crl2 rl2 vss 1f
crl3 rl3 vss 1f

* solver
.options klu

.control
* measure
tran 0.5p 6575p 0 4p

* thresholds and figures in the transient plot
meas tran vsupply find v(vdd) at=100p
let vth = 0.5*vsupply
meas tran tclk2g when v(clk2g)=$&vth rise=1
let clk2g_delay_ps = (tclk2g - 1800p)*1e12
echo "clk2g_delay_ps = $&clk2g_delay_ps"

* output delay after the clock edge that opens a slot
meas tran tq when v(msb)=$&vth td=2790p cross=1
let q_delay_ps = (tq - 2800p)*1e12
echo "q_delay_ps = $&q_delay_ps"

* single-symbol pulses in each slot
meas tran t1s0a when v(msb)=$&vth td=3685p rise=1
meas tran t1s0b when v(msb)=$&vth td=3685p fall=1
let width1_slot0 = t1s0b - t1s0a
let width1_slot0_ps = width1_slot0*1e12
echo "width1_slot0_ps = $&width1_slot0_ps"
meas tran t0s1a when v(msb)=$&vth td=5247.5p fall=1
meas tran t0s1b when v(msb)=$&vth td=5247.5p rise=1
let width0_slot1 = t0s1b - t0s1a
let width0_slot1_ps = width0_slot1*1e12
echo "width0_slot1_ps = $&width0_slot1_ps"
meas tran t1s2a when v(msb)=$&vth td=2810p rise=1
meas tran t1s2b when v(msb)=$&vth td=2810p fall=1
let width1_slot2 = t1s2b - t1s2a
let width1_slot2_ps = width1_slot2*1e12
echo "width1_slot2_ps = $&width1_slot2_ps"
meas tran t0s2a when v(msb)=$&vth td=5810p fall=1
meas tran t0s2b when v(msb)=$&vth td=5810p rise=1
let width0_slot2 = t0s2b - t0s2a
let width0_slot2_ps = width0_slot2*1e12
echo "width0_slot2_ps = $&width0_slot2_ps"
meas tran t1s3a when v(msb)=$&vth td=5872.5p rise=1
meas tran t1s3b when v(msb)=$&vth td=5872.5p fall=1
let width1_slot3 = t1s3b - t1s3a
let width1_slot3_ps = width1_slot3*1e12
echo "width1_slot3_ps = $&width1_slot3_ps"
meas tran t0s3a when v(msb)=$&vth td=3622.5p fall=1
meas tran t0s3b when v(msb)=$&vth td=3622.5p rise=1
let width0_slot3 = t0s3b - t0s3a
let width0_slot3_ps = width0_slot3*1e12
echo "width0_slot3_ps = $&width0_slot3_ps"
let widths = vector(6)
let widths[0] = width1_slot0
let widths[1] = width0_slot1
let widths[2] = width1_slot2
let widths[3] = width0_slot2
let widths[4] = width1_slot3
let widths[5] = width0_slot3
let width_min_ps = vecmin(widths)*1e12
let width_max_ps = vecmax(widths)*1e12
let slot_error_ps = vecmax(abs(widths - 62.5p))*1e12
echo "width_min_ps = $&width_min_ps"
echo "width_max_ps = $&width_max_ps"
echo "slot_error_ps = $&slot_error_ps"

* capture margins: input word into the latches and launch flops, ser2 word into ser4,
* ser4 data into its slot
meas tran tin when v(dm0)=$&vth td=3380p cross=1
meas tran tclose when v(xser2.cap)=$&vth td=3380p fall=1
meas tran tprev when v(xser2.cap)=$&vth td=3200p fall=1
meas tran tsel when v(xser2.sel)=$&vth td=3380p fall=1
meas tran tlaunch when v(xser2.c270)=$&vth td=$&tsel rise=1
let setup_latch_ps = (tclose - tin)*1e12
let setup_direct_ps = (tlaunch - tin)*1e12
let setup_in_ps = setup_latch_ps
if setup_direct_ps lt setup_in_ps
  let setup_in_ps = setup_direct_ps
end
let hold_latch_ps = (tin - tprev)*1e12
let hold_direct_ps = (tin + 500p - tlaunch)*1e12
let hold_in_ps = hold_latch_ps
if hold_direct_ps lt hold_in_ps
  let hold_in_ps = hold_direct_ps
end
echo "hold_in_ps = $&hold_in_ps"
meas tran tword when v(qm0)=$&vth td=2977.5p cross=1
meas tran tcapw when v(xsermsb.cf90)=$&vth td=2987.5p rise=1
let setup_word_ps = (tcapw - tword)*1e12
meas tran tslotd when v(xsermsb.b0b)=$&vth td=3050p cross=1
meas tran tslot when v(xsermsb.cm180)=$&vth td=3050p rise=1
let setup_slot_ps = (tslot - tslotd)*1e12
let setup_ps = setup_in_ps
if setup_word_ps lt setup_ps
  let setup_ps = setup_word_ps
end
if setup_slot_ps lt setup_ps
  let setup_ps = setup_slot_ps
end
echo "setup_in_ps = $&setup_in_ps"
echo "setup_word_ps = $&setup_word_ps"
echo "setup_slot_ps = $&setup_slot_ps"
echo "setup_ps = $&setup_ps"

* supply power over whole 2 GHz cycles
meas tran isupply avg i(vsup) from=2400p to=6400p
let power_uW = -isupply*vsupply*1e6
echo "power_uW = $&power_uW"

* every symbol at its slot centre, both rails and both polarities
let sample0 = 2456.25p + tq - 2800p
set sample0 = $&sample0
linearize v(msb) v(msbb) v(lsb) v(lsbb) v(vdd)
let vth = 0.5*v(vdd)[10]
compose expm values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
compose expl values 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
let errors = 0
let bits = 0
let n = 0
while n < 64
  let idx = floor(($sample0 + n*62.5p)/0.5p + 0.5)
  let errors = errors + ((v(msb)[$&idx] gt vth) ne expm[$&n]) + ((v(msbb)[$&idx] gt vth) eq expm[$&n])
  let errors = errors + ((v(lsb)[$&idx] gt vth) ne expl[$&n]) + ((v(lsbb)[$&idx] gt vth) eq expl[$&n])
  let bits = bits + 4
  let n = n + 1
end
echo "errors = $&errors"
echo "bits = $&bits"
* end measure
.endc

.end
