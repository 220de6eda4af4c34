ctle unit testbench: gain, peaking, bandwidth, compression, power and noise
.param cwire=0.15f

* supplies and bias
Vsup vdd 0 {vdd}
Vsupl vddl 0 {vdd}
Vsups vdds 0 {vdd}
Vlong on 0 {vdd}
Iref vdd nbx 10u
Nd nbx nbx 0 0 nmos_lvt l=20n nfin=2

* differential source, cm 0.45 V, 50 ohm per side
Vcm cm 0 0.45
Vdif dif 0 dc 0 ac 1
Ep srcp cm dif 0 0.5
En srcn cm dif 0 -0.5
Rslp srcp inlp 50 noisy=0
Rsln srcn inln 50 noisy=0
Rssp srcp insp 50 noisy=0
Rssn srcn insn 50 noisy=0

* long and short settings side by side, each with six slicer gates and wire
Xlong inlp inln on olp oln nbx vddl 0 ctle
Xshort insp insn 0 osp osn nbx vdds 0 ctle
Clp olp 0 12f
Cln oln 0 12f
Csp osp 0 12f
Csn osn 0 12f

.control
op
let out_cm = (v(olp) + v(oln)) / 2
let power = -i(vsupl) * v(vddl) * 1e3
echo "out_cm_V = $&out_cm"
echo "power_mW = $&power"

ac dec 100 1e6 100e9
let glong = db(v(olp) - v(oln))
let gshort = db(v(osp) - v(osn))
meas ac dc_long find glong at=1e6
meas ac dc_short find gshort at=1e6
meas ac hf_long find glong at=8e9
meas ac hf_short find gshort at=8e9
let peak_long = hf_long - dc_long
let peak_short = hf_short - dc_short
let corner_level = dc_long - 3
meas ac f3db when glong=corner_level fall=last
let bw = f3db / 1e9
echo "dc_gain_dB = $&dc_long"
echo "peak_dB_long = $&peak_long"
echo "peak_dB_short = $&peak_short"
echo "bw_GHz = $&bw"

dc vdif -0.175 0.175 0.005
let vout = v(olp) - v(oln)
meas dc small_hi find vout at=0.005
meas dc small_lo find vout at=-0.005
meas dc large_hi find vout at=0.175
meas dc large_lo find vout at=-0.175
let slope = (small_hi - small_lo) / 0.01
let compression = 100 * (1 - (large_hi - large_lo) / (0.35 * slope))
echo "compression_pct = $&compression"

noise v(olp, oln) vdif dec 20 1e6 16e9 1
setplot noise2
let noise_in = inoise_total * 1e6
echo "noise_in_uVrms = $&noise_in"
.endc

.end
