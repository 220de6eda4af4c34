v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=thp}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=thn}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=q}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Ntail model=nmos_lvt l=20n nfin="32 $ wide so that both pairs see a grounded source and stay linear"
spiceprefix=""}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=td}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=vss}
C {nfet.sym} 240 0 0 0 {name=Ninp model=nmos_lvt l=20n nfin="16 $ 16 fins hold the pair offset sigma near 8.8 mV"
spiceprefix=""}
C {devices/lab_pin.sym} 220 0 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 260 0 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l7 lab=xa}
C {devices/lab_pin.sym} 260 30 0 0 {name=l8 lab=td}
C {nfet.sym} 480 0 0 0 {name=Ninn model=nmos_lvt l=20n nfin="16 $ 16 fins hold the pair offset sigma near 8.8 mV"
spiceprefix=""}
C {devices/lab_pin.sym} 460 0 0 0 {name=l9 lab=inn}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l11 lab=xb}
C {devices/lab_pin.sym} 500 30 0 0 {name=l12 lab=td}
C {nfet.sym} 720 0 0 0 {name=Nthn model=nmos_lvt l=20n nfin="16 $ equal to the data pair so the threshold gain is near one"
spiceprefix=""}
C {devices/lab_pin.sym} 700 0 0 0 {name=l13 lab=thn}
C {devices/lab_pin.sym} 740 0 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l15 lab=xa}
C {devices/lab_pin.sym} 740 30 0 0 {name=l16 lab=td}
C {nfet.sym} 960 0 0 0 {name=Nthp model=nmos_lvt l=20n nfin="16 $ equal to the data pair so the threshold gain is near one"
spiceprefix=""}
C {devices/lab_pin.sym} 940 0 0 0 {name=l17 lab=thp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l19 lab=xb}
C {devices/lab_pin.sym} 980 30 0 0 {name=l20 lab=td}
C {nfet.sym} 1200 0 0 0 {name=Nlatm model=nmos_lvt l=20n nfin="4 $ regeneration against the pair drain load"
spiceprefix=""}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l23 lab=outm}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l24 lab=xa}
C {nfet.sym} 0 200 0 0 {name=Nlatp model=nmos_lvt l=20n nfin="4 $ regeneration against the pair drain load"
spiceprefix=""}
C {devices/lab_pin.sym} -20 200 0 0 {name=l25 lab=outm}
C {devices/lab_pin.sym} 20 200 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 20 170 0 0 {name=l27 lab=outp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l28 lab=xb}
C {pfet.sym} 240 200 0 0 {name=Nplatm model=pmos_lvt l=20n nfin="4 $ matches the nmos latch strength"
spiceprefix=""}
C {devices/lab_pin.sym} 220 200 0 0 {name=l29 lab=outp}
C {devices/lab_pin.sym} 260 200 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 260 170 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 260 230 0 0 {name=l32 lab=outm}
C {pfet.sym} 480 200 0 0 {name=Nplatp model=pmos_lvt l=20n nfin="4 $ matches the nmos latch strength"
spiceprefix=""}
C {devices/lab_pin.sym} 460 200 0 0 {name=l33 lab=outm}
C {devices/lab_pin.sym} 500 200 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 500 170 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 500 230 0 0 {name=l36 lab=outp}
C {pfet.sym} 720 200 0 0 {name=Npreom model=pmos_lvt l=20n nfin="2 $ resets the output within the low phase"
spiceprefix=""}
C {devices/lab_pin.sym} 700 200 0 0 {name=l37 lab=clk}
C {devices/lab_pin.sym} 740 200 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 740 170 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 740 230 0 0 {name=l40 lab=outm}
C {pfet.sym} 960 200 0 0 {name=Npreop model=pmos_lvt l=20n nfin="2 $ resets the output within the low phase"
spiceprefix=""}
C {devices/lab_pin.sym} 940 200 0 0 {name=l41 lab=clk}
C {devices/lab_pin.sym} 980 200 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 980 170 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 980 230 0 0 {name=l44 lab=outp}
C {pfet.sym} 1200 200 0 0 {name=Nprexa model=pmos_lvt l=20n nfin="2 $ resets the pair drain within the low phase"
spiceprefix=""}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l45 lab=clk}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l48 lab=xa}
C {pfet.sym} 0 400 0 0 {name=Nprexb model=pmos_lvt l=20n nfin="2 $ resets the pair drain within the low phase"
spiceprefix=""}
C {devices/lab_pin.sym} -20 400 0 0 {name=l49 lab=clk}
C {devices/lab_pin.sym} 20 400 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 20 370 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 430 0 0 {name=l52 lab=xb}
C {pfet.sym} 240 400 0 0 {name=Npinvm model=pmos_lvt l=20n nfin="2 $ light equal load on both latch outputs"
spiceprefix=""}
C {devices/lab_pin.sym} 220 400 0 0 {name=l53 lab=outm}
C {devices/lab_pin.sym} 260 400 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 260 370 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 260 430 0 0 {name=l56 lab=sa}
C {nfet.sym} 480 400 0 0 {name=Ninvm model=nmos_lvt l=20n nfin="2 $ light equal load on both latch outputs"
spiceprefix=""}
C {devices/lab_pin.sym} 460 400 0 0 {name=l57 lab=outm}
C {devices/lab_pin.sym} 500 400 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 500 370 0 0 {name=l59 lab=sa}
C {devices/lab_pin.sym} 500 430 0 0 {name=l60 lab=vss}
C {pfet.sym} 720 400 0 0 {name=Npinvp model=pmos_lvt l=20n nfin="2 $ light equal load on both latch outputs"
spiceprefix=""}
C {devices/lab_pin.sym} 700 400 0 0 {name=l61 lab=outp}
C {devices/lab_pin.sym} 740 400 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 740 370 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 740 430 0 0 {name=l64 lab=sb}
C {nfet.sym} 960 400 0 0 {name=Ninvp model=nmos_lvt l=20n nfin="2 $ light equal load on both latch outputs"
spiceprefix=""}
C {devices/lab_pin.sym} 940 400 0 0 {name=l65 lab=outp}
C {devices/lab_pin.sym} 980 400 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 980 370 0 0 {name=l67 lab=sb}
C {devices/lab_pin.sym} 980 430 0 0 {name=l68 lab=vss}
C {pfet.sym} 1200 400 0 0 {name=Npq model=pmos_lvt l=20n nfin="3 $ drives the demultiplexer input"
spiceprefix=""}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l69 lab=outm}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l72 lab=q}
C {nfet.sym} 0 600 0 0 {name=Nq model=nmos_lvt l=20n nfin="3 $ drives the demultiplexer input"
spiceprefix=""}
C {devices/lab_pin.sym} -20 600 0 0 {name=l73 lab=sb}
C {devices/lab_pin.sym} 20 600 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 20 570 0 0 {name=l75 lab=q}
C {devices/lab_pin.sym} 20 630 0 0 {name=l76 lab=vss}
C {pfet.sym} 240 600 0 0 {name=Npqb model=pmos_lvt l=20n nfin="3 $ same as the q side"
spiceprefix=""}
C {devices/lab_pin.sym} 220 600 0 0 {name=l77 lab=outp}
C {devices/lab_pin.sym} 260 600 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 260 570 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 260 630 0 0 {name=l80 lab=qb}
C {nfet.sym} 480 600 0 0 {name=Nqb model=nmos_lvt l=20n nfin="3 $ same as the q side"
spiceprefix=""}
C {devices/lab_pin.sym} 460 600 0 0 {name=l81 lab=sa}
C {devices/lab_pin.sym} 500 600 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 500 570 0 0 {name=l83 lab=qb}
C {devices/lab_pin.sym} 500 630 0 0 {name=l84 lab=vss}
C {pfet.sym} 720 600 0 0 {name=Npkeepq model=pmos_lvt l=20n nfin="1 $ weak keeper that the drivers overpower"
spiceprefix=""}
C {devices/lab_pin.sym} 700 600 0 0 {name=l85 lab=qb}
C {devices/lab_pin.sym} 740 600 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 740 570 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 740 630 0 0 {name=l88 lab=q}
C {nfet.sym} 960 600 0 0 {name=Nkeepq model=nmos_lvt l=20n nfin="1 $ weak keeper that the drivers overpower"
spiceprefix=""}
C {devices/lab_pin.sym} 940 600 0 0 {name=l89 lab=qb}
C {devices/lab_pin.sym} 980 600 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 980 570 0 0 {name=l91 lab=q}
C {devices/lab_pin.sym} 980 630 0 0 {name=l92 lab=vss}
C {pfet.sym} 1200 600 0 0 {name=Npkeepqb model=pmos_lvt l=20n nfin="1 $ weak keeper that the drivers overpower"
spiceprefix=""}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l93 lab=q}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l96 lab=qb}
C {nfet.sym} 0 800 0 0 {name=Nkeepqb model=nmos_lvt l=20n nfin="1 $ weak keeper that the drivers overpower"
spiceprefix=""}
C {devices/lab_pin.sym} -20 800 0 0 {name=l97 lab=q}
C {devices/lab_pin.sym} 20 800 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 20 770 0 0 {name=l99 lab=qb}
C {devices/lab_pin.sym} 20 830 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 0 1100 0 0 {name=Cw_td value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l101 lab=td}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 240 1100 0 0 {name=Cw_xa value=\{cwire\} m=1}
C {devices/lab_pin.sym} 240 1070 0 0 {name=l103 lab=xa}
C {devices/lab_pin.sym} 240 1130 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 480 1100 0 0 {name=Cw_xb value=\{cwire\} m=1}
C {devices/lab_pin.sym} 480 1070 0 0 {name=l105 lab=xb}
C {devices/lab_pin.sym} 480 1130 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 720 1100 0 0 {name=Cw_outm value=\{cwire\} m=1}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l107 lab=outm}
C {devices/lab_pin.sym} 720 1130 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 960 1100 0 0 {name=Cw_outp value=\{cwire\} m=1}
C {devices/lab_pin.sym} 960 1070 0 0 {name=l109 lab=outp}
C {devices/lab_pin.sym} 960 1130 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 1200 1100 0 0 {name=Cw_sa value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l111 lab=sa}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l112 lab=vss}
C {devices/capa.sym} 0 1240 0 0 {name=Cw_sb value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 1210 0 0 {name=l113 lab=sb}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 240 1240 0 0 {name=Cw_qb value=\{cwire\} m=1}
C {devices/lab_pin.sym} 240 1210 0 0 {name=l115 lab=qb}
C {devices/lab_pin.sym} 240 1270 0 0 {name=l116 lab=vss}
