bias testbench
.param cwire=0.15f
.csparam vddc={vdd}
.csparam rspreadc={rspread}

* supply ramped from 0 V for the start-up run, steady for the operating point
Vdd vdd 0 dc {vdd} pwl(0 0 1n {vdd})
Iref vdd iref 10u
X1 iref nb_hyb nb_fir nb_ctle nb_thr nb_clk vdd 0 bias

* each output loaded by a block mirror into a 0.45 V node
Vtail tail 0 0.45
Nlhyb tail nb_hyb 0 0 nmos_lvt l=20n nfin=2
Nlfir tail nb_fir 0 0 nmos_lvt l=20n nfin=2
Nlctl tail nb_ctle 0 0 nmos_lvt l=20n nfin=4
Nlthr tail nb_thr 0 0 nmos_lvt l=20n nfin=2
Nlclk tail nb_clk 0 0 nmos_lvt l=20n nfin=2

* switching block on nb_fir, 2 fF of gate-drain overlap toggled at 8 GHz
Vkick kicks 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
Rkick kicks kick 200
Ckick kick nb_fir 2f

.control
* measure
op
let i_hyb_uA = @n.x1.ndhyb[ids] * 1e6
let i_fir_uA = @n.x1.ndfir[ids] * 1e6
let i_ctle_uA = @n.x1.ndctl[ids] * 1e6
let i_thr_uA = @n.x1.ndthr[ids] * 1e6
let i_clk_uA = @n.x1.ndclk[ids] * 1e6
let i_cell_uA = @n.x1.ngd[ids] * 1e6
let gm_r_cell = @n.x1.ngd[gm] * 7.5e3 * rspreadc
print i_hyb_uA i_fir_uA i_ctle_uA i_thr_uA i_clk_uA i_cell_uA gm_r_cell
let v_iref_mV = v(iref) * 1000
let v_hyb_mV = v(nb_hyb) * 1000
let v_fir_mV = v(nb_fir) * 1000
let v_ctle_mV = v(nb_ctle) * 1000
let v_thr_mV = v(nb_thr) * 1000
let v_clk_mV = v(nb_clk) * 1000
print v_iref_mV v_hyb_mV v_fir_mV v_ctle_mV v_thr_mV v_clk_mV
let power_uW = -v(vdd) * i(Vdd) * 1e6
print power_uW

* start-up from 0 V
* every output current is read 150 ns after the 1 ns ramp, once the 1 pF filters have charged, against its
* operating point; a cell that stays off gives a ratio near 0
set op_hyb = "$&i_hyb_uA"
set op_fir = "$&i_fir_uA"
set op_ctle = "$&i_ctle_uA"
set op_thr = "$&i_thr_uA"
set op_clk = "$&i_clk_uA"
save @n.x1.ndhyb[ids] @n.x1.ndfir[ids] @n.x1.ndctl[ids] @n.x1.ndthr[ids] @n.x1.ndclk[ids] v(nb_hyb) v(nb_fir)
tran 10p 151n 0 20p
let last = length(time) - 1
let r_hyb = @n.x1.ndhyb[ids][last] * 1e6 / $op_hyb
let r_fir = @n.x1.ndfir[ids][last] * 1e6 / $op_fir
let r_ctle = @n.x1.ndctl[ids][last] * 1e6 / $op_ctle
let r_thr = @n.x1.ndthr[ids][last] * 1e6 / $op_thr
let r_clk = @n.x1.ndclk[ids][last] * 1e6 / $op_clk
let start_ratio_min = 1e3
let start_ratio_max = 0
foreach out hyb fir ctle thr clk
  let ratio = r_{$out}
  if ratio lt start_ratio_min
    let start_ratio_min = ratio
    set lowest = $out
  end
  if ratio gt start_ratio_max
    let start_ratio_max = ratio
  end
end
echo start_ratio_min = $&start_ratio_min
echo start_ratio_max = $&start_ratio_max
echo lowest start on nb_$lowest

* kickback on the decoupled outputs, supply steady
alter @vdd[pwl] = [ 0 $&vddc 1n $&vddc ]
tran 0.5p 2n
let vf = v(nb_fir) * 1000
meas tran fir_kick_mVpp pp vf from=1n to=2n
let vh = v(nb_hyb) * 1000
meas tran hyb_kick_mVpp pp vh from=1n to=2n
* end measure
.endc
.end
