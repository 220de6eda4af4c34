bias testbench
.param cwire=0.15f

Vdd vdd 0 {vdd}
Iref vdd iref 10u
X1 iref nb_hyb nb_fir nb_ctle nb_thr nb_clk vdd 0 bias

* each output loaded by a block mirror into a 0.45 V node
Vtail tail 0 0.45
Nlhyb tail nb_hyb 0 0 nmos_lvt l=20n nfin=2
Nlfir tail nb_fir 0 0 nmos_lvt l=20n nfin=2
Nlctl tail nb_ctle 0 0 nmos_lvt l=20n nfin=2
Nlthr tail nb_thr 0 0 nmos_lvt l=20n nfin=2
Nlclk tail nb_clk 0 0 nmos_lvt l=20n nfin=2

* switching block on nb_fir, 2 fF of gate-drain overlap toggled at 8 GHz
Vkick kicks 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
Rkick kicks kick 200
Ckick kick nb_fir 2f

.control
op
let i_hyb_uA = @n.x1.ndhyb[ids] * 1e6
let i_fir_uA = @n.x1.ndfir[ids] * 1e6
let i_ctle_uA = @n.x1.ndctl[ids] * 1e6
let i_thr_uA = @n.x1.ndthr[ids] * 1e6
let i_clk_uA = @n.x1.ndclk[ids] * 1e6
print i_hyb_uA i_fir_uA i_ctle_uA i_thr_uA i_clk_uA
let v_iref_mV = v(iref) * 1000
let v_hyb_mV = v(nb_hyb) * 1000
let v_fir_mV = v(nb_fir) * 1000
let v_ctle_mV = v(nb_ctle) * 1000
let v_thr_mV = v(nb_thr) * 1000
let v_clk_mV = v(nb_clk) * 1000
print v_iref_mV v_hyb_mV v_fir_mV v_ctle_mV v_thr_mV v_clk_mV
let power_uW = -v(vdd) * i(Vdd) * 1e6
print power_uW
tran 0.5p 2n
let vf = v(nb_fir) * 1000
meas tran fir_kick_mVpp pp vf from=1n to=2n
let vh = v(nb_hyb) * 1000
meas tran hyb_kick_mVpp pp vh from=1n to=2n
.endc
.end
