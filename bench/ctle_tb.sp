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
Vw0 w0 0 0
Vw1 w1 0 0
Vw2 w2 0 0
Vw3 w3 0 0
Vw4 w4 0 0
Vw5 w5 0 0
Vrp2 rp2 0 {vdd}
Vlong long 0 {vdd}

* our driver held at +1, at +3 and -3 for the margins
Vmsb msb 0 {vdd}
Vmsbb msbb 0 0
Vlsb lsb 0 0
Vlsbb lsbb 0 {vdd}
Xdrv msb msbb lsb lsbb vsp vsn vdd 0 sst_driver

* far end launching far_vppd into 100 ohm at level fd, its pins straight on our pads
* with no channel the launch lands whole on the pad, so 0.32 Vppd stands for the long route's cursor
Vfc fc 0 {vdd/2}
Vfd fd 0 dc 0 ac 1 pwl(0 -1 50p -1 69p 1)
Efp fp0 fc fd 0 {far_vppd/6}
Efn fn0 fc fd 0 {-far_vppd/6}
Rfp fp0 padp 50
Rfn fn0 padn 50
Cfp padp 0 150f
Cfn padn 0 150f
Cpp padp 0 {150f*cspread}
Cpn padn 0 {150f*cspread}

X1 padp padn vsp vsn w0 w1 w2 w3 w4 w5 0 0 rp2 inp inn nb_hyb vdd 0 hybrid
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
* measure
* vds - vdsat of every ctle device at the four inbound levels, our outbound at +3 and -3, weight codes 0 and 20
* the long-peaking switch works in triode by design and is left out
save all @n.xctle.nip[vdssat] @n.xctle.nin[vdssat] @n.xctle.ntp[vdssat] @n.xctle.ntn[vdssat]
+ @n.xctle.ngp[vdssat] @n.xctle.ngn[vdssat] @n.xctle.nt2p[vdssat] @n.xctle.nt2n[vdssat]
set worst = 1e3
set worstdev = none
set least_nip = 1e3
set least_nin = 1e3
set least_ntp = 1e3
set least_ntn = 1e3
set least_ngp = 1e3
set least_ngn = 1e3
set least_nt2p = 1e3
set least_nt2n = 1e3
foreach code 0 20
  if $code eq 20
    alter vw2 dc=$&vddc
    alter vw4 dc=$&vddc
  end
  foreach outbound 3 -3
    if $outbound eq 3
      alter vmsb dc=$&vddc
      alter vmsbb dc=0
      alter vlsb dc=$&vddc
      alter vlsbb dc=0
    else
      alter vmsb dc=0
      alter vmsbb dc=$&vddc
      alter vlsb dc=0
      alter vlsbb dc=$&vddc
    end
    dc vfd -3 3 2
    let m_nip = vecmin(v(xctle.m1n) - v(xctle.s1p) - @n.xctle.nip[vdssat])
    let m_nin = vecmin(v(xctle.m1p) - v(xctle.s1n) - @n.xctle.nin[vdssat])
    let m_ntp = vecmin(v(xctle.s1p) - @n.xctle.ntp[vdssat])
    let m_ntn = vecmin(v(xctle.s1n) - @n.xctle.ntn[vdssat])
    let m_ngp = vecmin(v(outn) - v(xctle.s2p) - @n.xctle.ngp[vdssat])
    let m_ngn = vecmin(v(outp) - v(xctle.s2n) - @n.xctle.ngn[vdssat])
    let m_nt2p = vecmin(v(xctle.s2p) - @n.xctle.nt2p[vdssat])
    let m_nt2n = vecmin(v(xctle.s2n) - @n.xctle.nt2n[vdssat])
    if 1000*m_nip lt $least_nip
      let mg = 1000*m_nip
      set least_nip = "$&mg"
    end
    if 1000*m_nin lt $least_nin
      let mg = 1000*m_nin
      set least_nin = "$&mg"
    end
    if 1000*m_ntp lt $least_ntp
      let mg = 1000*m_ntp
      set least_ntp = "$&mg"
    end
    if 1000*m_ntn lt $least_ntn
      let mg = 1000*m_ntn
      set least_ntn = "$&mg"
    end
    if 1000*m_ngp lt $least_ngp
      let mg = 1000*m_ngp
      set least_ngp = "$&mg"
    end
    if 1000*m_ngn lt $least_ngn
      let mg = 1000*m_ngn
      set least_ngn = "$&mg"
    end
    if 1000*m_nt2p lt $least_nt2p
      let mg = 1000*m_nt2p
      set least_nt2p = "$&mg"
    end
    if 1000*m_nt2n lt $least_nt2n
      let mg = 1000*m_nt2n
      set least_nt2n = "$&mg"
    end
    foreach dev nip nin ntp ntn ngp ngn nt2p nt2n
      let mg = 1000*m_{$dev}
      if mg lt $worst
        set worst = "$&mg"
        set worstdev = "$dev at code $code, outbound $outbound"
      end
    end
  end
end
echo ctle_vds_margin_mV = $worst
echo least vds margin on $worstdev
echo vds margins mV: nip $least_nip nin $least_nin ntp $least_ntp ntn $least_ntn ngp $least_ngp ngn $least_ngn nt2p $least_nt2p nt2n $least_nt2n
alter vmsb dc=$&vddc
alter vmsbb dc=0
alter vlsb dc=0
alter vlsbb dc=$&vddc

* step linearity at weight code 20, our outbound at +1
* each far-end step starts from its own operating point and takes a 19 ps edge; its size is the peak of the
* differential output after the edge less the value before it, and a +/-3 step is compared with three +/-1 steps
* the worse direction counts, on the short setting that the lane runs and on the long one apart
set linearity_0 = 0
set linearity_1 = 0
alter vw2 dc=$&vddc
alter vw4 dc=$&vddc
foreach setting 1 0
  let lng = $setting*vddc
  alter vlong dc=$&lng
  foreach direction 1 -1
    foreach size 1 3
      let from = -1*$direction*$size
      let to = $direction*$size
      alter @vfd[pwl] = [ 0 $&from 50p $&from 69p $&to ]
      tran 1p 400p 0 1p
      let vd = $direction*(v(outp) - v(outn))
      let rise = vecmax(vd) - vd[0]
      set rise_$size = "$&rise"
      let vd = $direction*(v(inp) - v(inn))
      let rise = vecmax(vd) - vd[0]
      set in_$size = "$&rise"
      let vd = $direction*(v(xctle.m1p) - v(xctle.m1n))
      let rise = vecmax(vd) - vd[0]
      set first_$size = "$&rise"
    end
    let ratio = $rise_3/(3*$rise_1)
    let deviation = 100*(1 - ratio)
    let at_input = 100*(1 - $in_3/(3*$in_1))
    let at_first = 100*(1 - $first_3/(3*$first_1))
    echo step linearity with long at $setting, direction $direction: $&deviation %, at the ctle input $&at_input %, first stage $&at_first %
    let worstdev = abs(deviation)
    if $setting eq 0
      if worstdev gt $linearity_0
        set linearity_0 = "$&worstdev"
      end
    else
      if worstdev gt $linearity_1
        set linearity_1 = "$&worstdev"
      end
    end
  end
end
echo ctle_step_linearity_pct = $linearity_0
echo ctle_step_linearity_long_pct = $linearity_1
alter vlong dc=$&vddc
alter vw2 dc=0
alter vw4 dc=0

* slicer-input noise spectra on both settings, at weight code 0; the post script integrates and ranks them
set filetype=ascii
alter vlong dc=0
noise v(outp,outn) vfd dec 20 1meg 18g 1
setplot previous
write ctle_noise_short.raw all
alter vlong dc=$&vddc
noise v(outp,outn) vfd dec 20 1meg 18g 1
setplot previous
write ctle_noise_long.raw all
* end measure
.endc
.end
