clk_rx testbench
.param cwire=0.15f

* far-end clock, 0.6 Vppd open circuit about 0.35 V, 20 ps edges
* the first half-edge falls, so the n-th rising crossing of the source makes the n-th rising edge of clk
Vsp srcp 0 pwl(0 0.35 10p 0.2 52.5p 0.2 72.5p 0.5 115p 0.5 125p 0.35 r=0)
Vsn srcn 0 pwl(0 0.35 10p 0.5 52.5p 0.5 72.5p 0.2 115p 0.2 125p 0.35 r=0)
Esrc srcd 0 srcp srcn 1

* lumped long route, 50 ohm, 20 ps, 3 dB at 8 GHz
.subckt line a b
R0 a n1 3.45
L0 n1 n2 100p
C0 n2 0 40f
R1 n2 n3 3.45
L1 n3 n4 100p
C1 n4 0 40f
R2 n4 n5 3.45
L2 n5 n6 100p
C2 n6 0 40f
R3 n6 n7 3.45
L3 n7 n8 100p
C3 n8 0 40f
R4 n8 n9 3.45
L4 n9 n10 100p
C4 n10 0 40f
R5 n10 n11 3.45
L5 n11 n12 100p
C5 n12 0 40f
R6 n12 n13 3.45
L6 n13 n14 100p
C6 n14 0 40f
R7 n14 n15 3.45
L7 n15 n16 100p
C7 n16 0 40f
R8 n16 n17 3.45
L8 n17 n18 100p
C8 n18 0 40f
R9 n18 n19 3.45
L9 n19 b 100p
C9 b 0 40f
.ends

Vdd vdd 0 {vdd}
Iref vdd nbx 10u
Nd nbx nbx 0 0 nmos_lvt l=20n nfin=2

* each output carries three slicer clock inputs (4 fF in all) and the demux clock input
* (4.5 fF, its charge per clock edge in the demux testbench at tt)

* code 0
Rsp0 srcp lp0 50
Rsn0 srcn ln0 50
xlp0 lp0 padp0 line
xln0 ln0 padn0 line
Cpp0 padp0 0 150f
Cpn0 padn0 0 150f
x0 padp0 padn0 0 0 0 0 0 0 0 clk0 clkb0 nbx vdd 0 clk_rx
Csp0 clk0 0 4f
Csn0 clkb0 0 4f
Cdp0 clk0 0 4.5f
Cdn0 clkb0 0 4.5f

* code 1
Rsp1 srcp lp1 50
Rsn1 srcn ln1 50
xlp1 lp1 padp1 line
xln1 ln1 padn1 line
Cpp1 padp1 0 150f
Cpn1 padn1 0 150f
x1 padp1 padn1 vdd 0 0 0 0 0 0 clk1 clkb1 nbx vdd 0 clk_rx
Csp1 clk1 0 4f
Csn1 clkb1 0 4f
Cdp1 clk1 0 4.5f
Cdn1 clkb1 0 4.5f

* code 63
Rsp63 srcp lp63 50
Rsn63 srcn ln63 50
xlp63 lp63 padp63 line
xln63 ln63 padn63 line
Cpp63 padp63 0 150f
Cpn63 padn63 0 150f
x63 padp63 padn63 vdd vdd vdd vdd vdd vdd 0 clk63 clkb63 nbx vdd 0 clk_rx
Csp63 clk63 0 4f
Csn63 clkb63 0 4f
Cdp63 clk63 0 4.5f
Cdn63 clkb63 0 4.5f

* code 64
Vdd64 vdd64 0 {vdd}
Rsp64 srcp lp64 50
Rsn64 srcn ln64 50
xlp64 lp64 padp64 line
xln64 ln64 padn64 line
Cpp64 padp64 0 150f
Cpn64 padn64 0 150f
x64 padp64 padn64 0 0 0 0 0 0 vdd clk64 clkb64 nbx vdd64 0 clk_rx
Csp64 clk64 0 4f
Csn64 clkb64 0 4f
Cdp64 clk64 0 4.5f
Cdn64 clkb64 0 4.5f

* code 126
Rsp126 srcp lp126 50
Rsn126 srcn ln126 50
xlp126 lp126 padp126 line
xln126 ln126 padn126 line
Cpp126 padp126 0 150f
Cpn126 padn126 0 150f
x126 padp126 padn126 0 vdd vdd vdd vdd vdd vdd clk126 clkb126 nbx vdd 0 clk_rx
Csp126 clk126 0 4f
Csn126 clkb126 0 4f
Cdp126 clk126 0 4.5f
Cdn126 clkb126 0 4.5f

* code 127
Rsp127 srcp lp127 50
Rsn127 srcn ln127 50
xlp127 lp127 padp127 line
xln127 ln127 padn127 line
Cpp127 padp127 0 150f
Cpn127 padn127 0 150f
x127 padp127 padn127 vdd vdd vdd vdd vdd vdd vdd clk127 clkb127 nbx vdd 0 clk_rx
Csp127 clk127 0 4f
Csn127 clkb127 0 4f
Cdp127 clk127 0 4.5f
Cdn127 clkb127 0 4.5f

.tran 0.5p 1.9n

* delay from the source's rising zero crossing
.meas tran tsrc when v(srcd)=0 rise=11
.meas tran tr0 when v(clk0)={vdd/2} rise=11
.meas tran tr1 when v(clk1)={vdd/2} rise=11
.meas tran tr63 when v(clk63)={vdd/2} rise=11
.meas tran tr64 when v(clk64)={vdd/2} rise=11
.meas tran tr126 when v(clk126)={vdd/2} rise=11
.meas tran tr127 when v(clk127)={vdd/2} rise=11
.meas tran tf0 when v(clk0)={vdd/2} fall=11
.meas tran tn0 when v(clk0)={vdd/2} rise=12
.meas tran bf0 when v(clkb0)={vdd/2} fall=11
.meas tran br0 when v(clkb0)={vdd/2} rise=11
.meas tran tf64 when v(clk64)={vdd/2} fall=11
.meas tran tn64 when v(clk64)={vdd/2} rise=12
.meas tran bf64 when v(clkb64)={vdd/2} fall=11
.meas tran br64 when v(clkb64)={vdd/2} rise=11
.meas tran tf127 when v(clk127)={vdd/2} fall=11
.meas tran tn127 when v(clk127)={vdd/2} rise=12
.meas tran bf127 when v(clkb127)={vdd/2} fall=11
.meas tran br127 when v(clkb127)={vdd/2} rise=11
.meas tran delay_code0_ps param='(tr0-tsrc)*1e12'
.meas tran delay_code64_ps param='(tr64-tsrc)*1e12'
.meas tran delay_code127_ps param='(tr127-tsrc)*1e12'
.meas tran range_ps param='(tr127-tr0)*1e12'

* steps at the low end, the carry into the msb and the top
.meas tran step_low_ps param='(tr1-tr0)*1e12'
.meas tran step_mid_ps param='(tr64-tr63)*1e12'
.meas tran step_top_ps param='(tr127-tr126)*1e12'
.meas tran step_max_ps param='max(max(step_low_ps,step_mid_ps),step_top_ps)'
.meas tran step_min_ps param='min(min(step_low_ps,step_mid_ps),step_top_ps)'

* duty and clk to clkb crossing, worst of codes 0, 64 and 127
.meas tran duty0 param='abs((tf0-tr0)-(tn0-tr0)/2)*1e12'
.meas tran skew0 param='max(abs(bf0-tr0),abs(br0-tf0))*1e12'
.meas tran duty64 param='abs((tf64-tr64)-(tn64-tr64)/2)*1e12'
.meas tran skew64 param='max(abs(bf64-tr64),abs(br64-tf64))*1e12'
.meas tran duty127 param='abs((tf127-tr127)-(tn127-tr127)/2)*1e12'
.meas tran skew127 param='max(abs(bf127-tr127),abs(br127-tf127))*1e12'
.meas tran duty_error_ps param='max(max(duty0,duty64),duty127)'
.meas tran skew_clk_clkb_ps param='max(max(skew0,skew64),skew127)'

* edges and power at code 64
.meas tran rise64 trig v(clk64) val={0.2*vdd} rise=11 targ v(clk64) val={0.8*vdd} rise=11
.meas tran fall64 trig v(clk64) val={0.8*vdd} fall=11 targ v(clk64) val={0.2*vdd} fall=11
.meas tran edge_rise_ps param='rise64*1e12'
.meas tran edge_fall_ps param='fall64*1e12'
.meas tran ivdd avg i(Vdd64) from=0.875n to=1.875n
.meas tran power_mW param='-ivdd*vdd*1e3'
.end
