termination: differential return loss at the line pads
.param cwire=0.15f
vsupply vdd 0 {vdd}
iref vdd iref 10u
xbias iref nb_hyb nb_fir nb_ctle nb_thr nb_clk vdd 0 bias

* driver held at an inner level; the segments keep 25 ohm in every state
vmsb msb 0 {vdd}
vmsbb msbb 0 0
vlsb lsb 0 0
vlsbb lsbb 0 {vdd}
xdriver msb msbb lsb lsbb vsp vsn vdd 0 sst_driver

* pads
cpadp padp 0 {150f*cspread}
cpadn padn 0 {150f*cspread}

* hybrid at weight 32 and Vs trim 4, loaded by the equaliser's inputs
xhybrid padp padn vsp vsn w0 w1 w2 w3 w4 w5 rp0 rp1 rp2 outp outn nb_hyb vdd 0 hybrid
vw0 w0 0 0
vw1 w1 0 0
vw2 w2 0 0
vw3 w3 0 0
vw4 w4 0 0
vw5 w5 0 {vdd}
vrp0 rp0 0 0
vrp1 rp1 0 0
vrp2 rp2 0 {vdd}
cloadp outp 0 6f
cloadn outn 0 6f

* 100 ohm differential port at the pads' common mode
vportp portp 0 dc 0.35 ac 0.5
vportn portn 0 dc 0.35 ac 0.5 180
rportp portp padp 50
rportn portn padn 50

.ac dec 40 10meg 8g
.control
run
let s11 = 2*(v(padp) - v(padn)) - 1
let rl = -db(s11)
let return_loss_dB = vecmin(rl)
print return_loss_dB
meas ac return_loss_dc_dB find rl at=10meg
meas ac return_loss_8g_dB find rl at=8g
.endc
.end
