clk_rx testbench
.param cwire=0.15f

* far-end clock, 0.6 Vppd open circuit about 0.35 V, 20 ps edges
* the first half-edge falls, so the n-th rising crossing of the source makes the n-th rising edge of clk
* the source stops low after its 26th pulse, so once the line has drained every code shows exactly 26 rising edges
Vrp rawp 0 pwl(0 0.35 10p 0.2 52.5p 0.2 72.5p 0.5 115p 0.5 125p 0.35 r=0)
Vrn rawn 0 pwl(0 0.35 10p 0.5 52.5p 0.5 72.5p 0.2 115p 0.2 125p 0.35 r=0)
Vgate gate 0 pwl(0 1 3260p 1 3261p 0)
Bsp srcp 0 v=0.2+(v(rawp)-0.2)*v(gate)
Bsn srcn 0 v=0.5+(v(rawn)-0.5)*v(gate)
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
* codes on both sides of every carry from bit 3 upwards, and the ends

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

* code 7
Rsp7 srcp lp7 50
Rsn7 srcn ln7 50
xlp7 lp7 padp7 line
xln7 ln7 padn7 line
Cpp7 padp7 0 150f
Cpn7 padn7 0 150f
x7 padp7 padn7 vdd vdd vdd 0 0 0 0 clk7 clkb7 nbx vdd 0 clk_rx
Csp7 clk7 0 4f
Csn7 clkb7 0 4f
Cdp7 clk7 0 4.5f
Cdn7 clkb7 0 4.5f

* code 8
Rsp8 srcp lp8 50
Rsn8 srcn ln8 50
xlp8 lp8 padp8 line
xln8 ln8 padn8 line
Cpp8 padp8 0 150f
Cpn8 padn8 0 150f
x8 padp8 padn8 0 0 0 vdd 0 0 0 clk8 clkb8 nbx vdd 0 clk_rx
Csp8 clk8 0 4f
Csn8 clkb8 0 4f
Cdp8 clk8 0 4.5f
Cdn8 clkb8 0 4.5f

* code 15
Rsp15 srcp lp15 50
Rsn15 srcn ln15 50
xlp15 lp15 padp15 line
xln15 ln15 padn15 line
Cpp15 padp15 0 150f
Cpn15 padn15 0 150f
x15 padp15 padn15 vdd vdd vdd vdd 0 0 0 clk15 clkb15 nbx vdd 0 clk_rx
Csp15 clk15 0 4f
Csn15 clkb15 0 4f
Cdp15 clk15 0 4.5f
Cdn15 clkb15 0 4.5f

* code 16
Rsp16 srcp lp16 50
Rsn16 srcn ln16 50
xlp16 lp16 padp16 line
xln16 ln16 padn16 line
Cpp16 padp16 0 150f
Cpn16 padn16 0 150f
x16 padp16 padn16 0 0 0 0 vdd 0 0 clk16 clkb16 nbx vdd 0 clk_rx
Csp16 clk16 0 4f
Csn16 clkb16 0 4f
Cdp16 clk16 0 4.5f
Cdn16 clkb16 0 4.5f

* code 31
Rsp31 srcp lp31 50
Rsn31 srcn ln31 50
xlp31 lp31 padp31 line
xln31 ln31 padn31 line
Cpp31 padp31 0 150f
Cpn31 padn31 0 150f
x31 padp31 padn31 vdd vdd vdd vdd vdd 0 0 clk31 clkb31 nbx vdd 0 clk_rx
Csp31 clk31 0 4f
Csn31 clkb31 0 4f
Cdp31 clk31 0 4.5f
Cdn31 clkb31 0 4.5f

* code 32
Rsp32 srcp lp32 50
Rsn32 srcn ln32 50
xlp32 lp32 padp32 line
xln32 ln32 padn32 line
Cpp32 padp32 0 150f
Cpn32 padn32 0 150f
x32 padp32 padn32 0 0 0 0 0 vdd 0 clk32 clkb32 nbx vdd 0 clk_rx
Csp32 clk32 0 4f
Csn32 clkb32 0 4f
Cdp32 clk32 0 4.5f
Cdn32 clkb32 0 4.5f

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

* code 95
Rsp95 srcp lp95 50
Rsn95 srcn ln95 50
xlp95 lp95 padp95 line
xln95 ln95 padn95 line
Cpp95 padp95 0 150f
Cpn95 padn95 0 150f
x95 padp95 padn95 vdd vdd vdd vdd vdd 0 vdd clk95 clkb95 nbx vdd 0 clk_rx
Csp95 clk95 0 4f
Csn95 clkb95 0 4f
Cdp95 clk95 0 4.5f
Cdn95 clkb95 0 4.5f

* code 96
Rsp96 srcp lp96 50
Rsn96 srcn ln96 50
xlp96 lp96 padp96 line
xln96 ln96 padn96 line
Cpp96 padp96 0 150f
Cpn96 padn96 0 150f
x96 padp96 padn96 0 0 0 0 0 vdd vdd clk96 clkb96 nbx vdd 0 clk_rx
Csp96 clk96 0 4f
Csn96 clkb96 0 4f
Cdp96 clk96 0 4.5f
Cdn96 clkb96 0 4.5f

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

* measure
* klu is left off because the operating point at ff_hot diverges under it
* a 4 ps cap moved duty and steps by up to 0.5 ps
* the receiver's input bias settles over about 2 ns at ss, and the 26th rising edge of code 127 must come before the end
.tran 0.5p 3.7n 0 1p

* delay from the source's rising zero crossing
.meas tran tsrc when v(srcd)=0 rise=25
.meas tran tr0 when v(clk0)={vdd/2} rise=25
.meas tran tr1 when v(clk1)={vdd/2} rise=25
.meas tran tr7 when v(clk7)={vdd/2} rise=25
.meas tran tr8 when v(clk8)={vdd/2} rise=25
.meas tran tr15 when v(clk15)={vdd/2} rise=25
.meas tran tr16 when v(clk16)={vdd/2} rise=25
.meas tran tr31 when v(clk31)={vdd/2} rise=25
.meas tran tr32 when v(clk32)={vdd/2} rise=25
.meas tran tr63 when v(clk63)={vdd/2} rise=25
.meas tran tr64 when v(clk64)={vdd/2} rise=25
.meas tran tr95 when v(clk95)={vdd/2} rise=25
.meas tran tr96 when v(clk96)={vdd/2} rise=25
.meas tran tr126 when v(clk126)={vdd/2} rise=25
.meas tran tr127 when v(clk127)={vdd/2} rise=25
.meas tran tf0 when v(clk0)={vdd/2} fall=25
.meas tran tn0 when v(clk0)={vdd/2} rise=26
.meas tran bf0 when v(clkb0)={vdd/2} fall=25
.meas tran br0 when v(clkb0)={vdd/2} rise=25
.meas tran tf64 when v(clk64)={vdd/2} fall=25
.meas tran tn64 when v(clk64)={vdd/2} rise=26
.meas tran bf64 when v(clkb64)={vdd/2} fall=25
.meas tran br64 when v(clkb64)={vdd/2} rise=25
.meas tran tf127 when v(clk127)={vdd/2} fall=25
.meas tran tn127 when v(clk127)={vdd/2} rise=26
.meas tran bf127 when v(clkb127)={vdd/2} fall=25
.meas tran br127 when v(clkb127)={vdd/2} rise=25
* pulse count: a lost pulse leaves the 26th rising edge unmeasured, an extra one puts edges after it
.meas tran tn1 when v(clk1)={vdd/2} rise=26
.meas tran tn7 when v(clk7)={vdd/2} rise=26
.meas tran tn8 when v(clk8)={vdd/2} rise=26
.meas tran tn15 when v(clk15)={vdd/2} rise=26
.meas tran tn16 when v(clk16)={vdd/2} rise=26
.meas tran tn31 when v(clk31)={vdd/2} rise=26
.meas tran tn32 when v(clk32)={vdd/2} rise=26
.meas tran tn63 when v(clk63)={vdd/2} rise=26
.meas tran tn95 when v(clk95)={vdd/2} rise=26
.meas tran tn96 when v(clk96)={vdd/2} rise=26
.meas tran tn126 when v(clk126)={vdd/2} rise=26
.meas tran tl0 when v(clk0)={vdd/2} rise=last
.meas tran tl1 when v(clk1)={vdd/2} rise=last
.meas tran tl7 when v(clk7)={vdd/2} rise=last
.meas tran tl8 when v(clk8)={vdd/2} rise=last
.meas tran tl15 when v(clk15)={vdd/2} rise=last
.meas tran tl16 when v(clk16)={vdd/2} rise=last
.meas tran tl31 when v(clk31)={vdd/2} rise=last
.meas tran tl32 when v(clk32)={vdd/2} rise=last
.meas tran tl63 when v(clk63)={vdd/2} rise=last
.meas tran tl64 when v(clk64)={vdd/2} rise=last
.meas tran tl95 when v(clk95)={vdd/2} rise=last
.meas tran tl96 when v(clk96)={vdd/2} rise=last
.meas tran tl126 when v(clk126)={vdd/2} rise=last
.meas tran tl127 when v(clk127)={vdd/2} rise=last
.meas tran extra_rise_ps param='max(max(max(max(tl0-tn0,tl1-tn1),max(tl7-tn7,tl8-tn8)),max(max(tl15-tn15,tl16-tn16),max(tl31-tn31,tl32-tn32))),max(max(max(tl63-tn63,tl64-tn64),max(tl95-tn95,tl96-tn96)),max(tl126-tn126,tl127-tn127)))*1e12'

.meas tran delay_code0_ps param='(tr0-tsrc)*1e12'
.meas tran delay_code64_ps param='(tr64-tsrc)*1e12'
.meas tran delay_code127_ps param='(tr127-tsrc)*1e12'
.meas tran range_ps param='(tr127-tr0)*1e12'

* steps at every carry and at the ends
.meas tran step_low_ps param='(tr1-tr0)*1e12'
.meas tran step_carry8_ps param='(tr8-tr7)*1e12'
.meas tran step_carry16_ps param='(tr16-tr15)*1e12'
.meas tran step_carry32_ps param='(tr32-tr31)*1e12'
.meas tran step_mid_ps param='(tr64-tr63)*1e12'
.meas tran step_carry96_ps param='(tr96-tr95)*1e12'
.meas tran step_top_ps param='(tr127-tr126)*1e12'
.meas tran step_max_ps param='max(max(max(step_low_ps,step_carry8_ps),max(step_carry16_ps,step_carry32_ps)),max(max(step_mid_ps,step_carry96_ps),step_top_ps))'
.meas tran step_min_ps param='min(min(min(step_low_ps,step_carry8_ps),min(step_carry16_ps,step_carry32_ps)),min(min(step_mid_ps,step_carry96_ps),step_top_ps))'

* mean step over each run of codes between the measured pairs
* a clock pulse lost at start-up moves the edge count of one code by a period and shows here
.meas tran step_mean_max_ps param='max(max(max((tr7-tr1)/6,(tr15-tr8)/7),max((tr31-tr16)/15,(tr63-tr32)/31)),max((tr95-tr64)/31,(tr126-tr96)/30))*1e12'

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
.meas tran rise64 trig v(clk64) val={0.2*vdd} rise=25 targ v(clk64) val={0.8*vdd} rise=25
.meas tran fall64 trig v(clk64) val={0.8*vdd} fall=25 targ v(clk64) val={0.2*vdd} fall=25
.meas tran edge_rise_ps param='rise64*1e12'
.meas tran edge_fall_ps param='fall64*1e12'
* eight periods that end before the source stops
.meas tran ivdd avg i(Vdd64) from=2.25n to=3.25n
.meas tran power_mW param='-ivdd*vdd*1e3'
* end measure
.end
