ctle between the hybrid and six slicers
.param cwire=0.15f
.param far_vppd=0.32
.csparam vddc={vdd}
.csparam far_vppd={far_vppd}
.options rshunt=1e9
.nodeset v(iref)=0.3 v(nb_hyb)=0.3 v(nb_fir)=0.3 v(nb_ctle)=0.3 v(nb_thr)=0.3 v(nb_clk)=0.3

* supplies, reference and bias
Vdd vdd 0 {vdd}
Vdc vdc 0 {vdd}
Iref vdd iref 10u
Xbias iref nb_hyb nb_fir nb_ctle nb_thr nb_clk vdd 0 bias

* weight at code 0, the low end near a = 2.45, pole trim 4, route set in the control part
Vrp2 rp2 0 {vdd}
Vlong long 0 {vdd}

* our driver held at +1
Xdrv vdd 0 0 vdd vsp vsn vdd 0 sst_driver

* far end launching far_vppd into 100 ohm at level fd, its pins straight on our pads
* with no channel the launch lands whole on the pad, so 0.32 Vppd stands for the long route's cursor
Vfc fc 0 {vdd/2}
Vfd fd 0 dc 0 ac 1
Efp fp0 fc fd 0 {far_vppd/6}
Efn fn0 fc fd 0 {-far_vppd/6}
Rfp fp0 padp 50
Rfn fn0 padn 50
Cfp padp 0 150f
Cfn padn 0 150f
Cpp padp 0 {150f*cspread}
Cpn padn 0 {150f*cspread}

X1 padp padn vsp vsn 0 0 0 0 0 0 0 0 rp2 inp inn nb_hyb vdd 0 hybrid
Xt0 0 vdd 0 vdd 0 0 0 0 0 0 inp inn nb_fir vdd 0 fir_tap
Xt1 0 vdd 0 vdd 0 0 0 0 0 0 inp inn nb_fir vdd 0 fir_tap
Xt2 0 vdd 0 vdd 0 0 0 0 0 0 inp inn nb_fir vdd 0 fir_tap
Xt3 0 vdd 0 vdd 0 0 0 0 0 0 inp inn nb_fir vdd 0 fir_tap

Xctle inp inn long outp outn nb_ctle vdc 0 ctle

* six slicers in reset with their threshold dacs at code 0
Xs0 outp outn thp0 thn0 0 q0 vdd 0 slicer
Xd0 0 0 0 0 0 0 0 0 thp0 thn0 nb_thr vdd 0 thr_dac
Xs1 outp outn thp1 thn1 0 q1 vdd 0 slicer
Xd1 0 0 0 0 0 0 0 0 thp1 thn1 nb_thr vdd 0 thr_dac
Xs2 outp outn thp2 thn2 0 q2 vdd 0 slicer
Xd2 0 0 0 0 0 0 0 0 thp2 thn2 nb_thr vdd 0 thr_dac
Xs3 outp outn thp3 thn3 0 q3 vdd 0 slicer
Xd3 0 0 0 0 0 0 0 0 thp3 thn3 nb_thr vdd 0 thr_dac
Xs4 outp outn thp4 thn4 0 q4 vdd 0 slicer
Xd4 0 0 0 0 0 0 0 0 thp4 thn4 nb_thr vdd 0 thr_dac
Xs5 outp outn thp5 thn5 0 q5 vdd 0 slicer
Xd5 0 0 0 0 0 0 0 0 thp5 thn5 nb_thr vdd 0 thr_dac

.control
* measure
op
let out_cm = (v(outp)+v(outn))/2
let in_cm = (v(inp)+v(inn))/2
let power = -i(vdc)*vddc*1000
echo out_cm_V = $&out_cm
echo in_cm_V = $&in_cm
echo power_mW = $&power

* long setting, pad to slicer input and ctle alone
ac dec 20 1meg 8g
let chain = mag((v(outp)-v(outn))/(v(padp)-v(padn)))
let own = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
let dc_gain = own[0]
let dc_gain_dB = db(own[0])
let chain_dc = chain[0]
let peak_long = db(chain[length(chain)-1]/chain[0])
let own_long = db(own[length(own)-1]/own[0])
let first = mag((v(xctle.m1p)-v(xctle.m1n))/(v(inp)-v(inn)))
let first_dc = first[0]
let first_8g = first[length(first)-1]
echo first_stage_dc = $&first_dc
echo first_stage_8g = $&first_8g
echo dc_gain = $&dc_gain
echo dc_gain_dB = $&dc_gain_dB
echo pad_to_slicer_gain_dc = $&chain_dc
let spacing = 1000*chain_dc*far_vppd/3
echo level_spacing_mV = $&spacing
echo peak_dB_long = $&peak_long
echo ctle_alone_peak_dB_long = $&own_long

* short setting
alter vlong dc=0
ac dec 20 1meg 8g
let chain = mag((v(outp)-v(outn))/(v(padp)-v(padn)))
let own = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
let peak_short = db(chain[length(chain)-1]/chain[0])
let own_short = db(own[length(own)-1]/own[0])
echo peak_dB_short = $&peak_short
echo ctle_alone_peak_dB_short = $&own_short
alter vlong dc=$&vddc

* compression of the ctle alone, far end at its outer levels against a small step
dc vfd -3 3 6
let gbig = (v(outp)[1]-v(outn)[1]-v(outp)[0]+v(outn)[0])/(v(inp)[1]-v(inn)[1]-v(inp)[0]+v(inn)[0])
let swing = v(inp)[1]-v(inn)[1]-v(inp)[0]+v(inn)[0]
set gb = "$&gbig"
set sw = "$&swing"
dc vfd -0.1 0.1 0.2
let gsmall = (v(outp)[1]-v(outn)[1]-v(outp)[0]+v(outn)[0])/(v(inp)[1]-v(inn)[1]-v(inp)[0]+v(inn)[0])
let compression = 100*(1 - $gb/gsmall)
echo input_swing_Vppd = $sw
echo compression_pct = $&compression

* output noise at the slicer inputs up to 16 GHz, hybrid included
noise v(outp,outn) vfd dec 20 1meg 16g 1
let noise_out = onoise_total*1e6
echo noise_out_uVrms = $&noise_out
* end measure
.endc
.end
