v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=q}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Npcb model=pmos_lvt l=20n nfin="2 $ drives four transmission gates"
spiceprefix=""}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=clkb}
C {nfet.sym} 200 0 0 0 {name=Nncb model=nmos_lvt l=20n nfin="2 $ drives four transmission gates"
spiceprefix=""}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=clkb}
C {devices/lab_pin.sym} 220 30 0 0 {name=l8 lab=vss}
C {pfet.sym} 400 0 0 0 {name=Npci model=pmos_lvt l=20n nfin="2 $ drives four transmission gates"
spiceprefix=""}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=clkb}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l12 lab=clki}
C {nfet.sym} 600 0 0 0 {name=Nnci model=nmos_lvt l=20n nfin="2 $ drives four transmission gates"
spiceprefix=""}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=clkb}
C {devices/lab_pin.sym} 620 0 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=clki}
C {devices/lab_pin.sym} 620 30 0 0 {name=l16 lab=vss}
C {nfet.sym} 800 0 0 0 {name=Nnt1 model=nmos_lvt l=20n nfin="2 $ master input"
spiceprefix=""}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=clkb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=d}
C {devices/lab_pin.sym} 820 30 0 0 {name=l20 lab=m1}
C {pfet.sym} 1000 0 0 0 {name=Npt1 model=pmos_lvt l=20n nfin="2 $ master input"
spiceprefix=""}
C {devices/lab_pin.sym} 980 0 0 0 {name=l21 lab=clki}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 lab=m1}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l24 lab=d}
C {pfet.sym} 0 160 0 0 {name=Npi1 model=pmos_lvt l=20n nfin="2 $ drives the slave gate"
spiceprefix=""}
C {devices/lab_pin.sym} -20 160 0 0 {name=l25 lab=m1}
C {devices/lab_pin.sym} 20 160 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 130 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 190 0 0 {name=l28 lab=m2}
C {nfet.sym} 200 160 0 0 {name=Nni1 model=nmos_lvt l=20n nfin="2 $ drives the slave gate"
spiceprefix=""}
C {devices/lab_pin.sym} 180 160 0 0 {name=l29 lab=m1}
C {devices/lab_pin.sym} 220 160 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 220 130 0 0 {name=l31 lab=m2}
C {devices/lab_pin.sym} 220 190 0 0 {name=l32 lab=vss}
C {pfet.sym} 400 160 0 0 {name=Npi2 model=pmos_lvt l=20n nfin="1 $ keeper, weakest size"
spiceprefix=""}
C {devices/lab_pin.sym} 380 160 0 0 {name=l33 lab=m2}
C {devices/lab_pin.sym} 420 160 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 420 130 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 420 190 0 0 {name=l36 lab=m3}
C {nfet.sym} 600 160 0 0 {name=Nni2 model=nmos_lvt l=20n nfin="1 $ keeper, weakest size"
spiceprefix=""}
C {devices/lab_pin.sym} 580 160 0 0 {name=l37 lab=m2}
C {devices/lab_pin.sym} 620 160 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 620 130 0 0 {name=l39 lab=m3}
C {devices/lab_pin.sym} 620 190 0 0 {name=l40 lab=vss}
C {nfet.sym} 800 160 0 0 {name=Nnt2 model=nmos_lvt l=20n nfin="1 $ keeper gate, weakest size"
spiceprefix=""}
C {devices/lab_pin.sym} 780 160 0 0 {name=l41 lab=clki}
C {devices/lab_pin.sym} 820 160 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 820 130 0 0 {name=l43 lab=m3}
C {devices/lab_pin.sym} 820 190 0 0 {name=l44 lab=m1}
C {pfet.sym} 1000 160 0 0 {name=Npt2 model=pmos_lvt l=20n nfin="1 $ keeper gate, weakest size"
spiceprefix=""}
C {devices/lab_pin.sym} 980 160 0 0 {name=l45 lab=clkb}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l47 lab=m1}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l48 lab=m3}
C {nfet.sym} 0 320 0 0 {name=Nnt3 model=nmos_lvt l=20n nfin="2 $ slave input"
spiceprefix=""}
C {devices/lab_pin.sym} -20 320 0 0 {name=l49 lab=clki}
C {devices/lab_pin.sym} 20 320 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 20 290 0 0 {name=l51 lab=m2}
C {devices/lab_pin.sym} 20 350 0 0 {name=l52 lab=s1}
C {pfet.sym} 200 320 0 0 {name=Npt3 model=pmos_lvt l=20n nfin="2 $ slave input"
spiceprefix=""}
C {devices/lab_pin.sym} 180 320 0 0 {name=l53 lab=clkb}
C {devices/lab_pin.sym} 220 320 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 220 290 0 0 {name=l55 lab=s1}
C {devices/lab_pin.sym} 220 350 0 0 {name=l56 lab=m2}
C {pfet.sym} 400 320 0 0 {name=Npi3 model=pmos_lvt l=20n nfin="2 $ drives the output load"
spiceprefix=""}
C {devices/lab_pin.sym} 380 320 0 0 {name=l57 lab=s1}
C {devices/lab_pin.sym} 420 320 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 420 290 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 420 350 0 0 {name=l60 lab=q}
C {nfet.sym} 600 320 0 0 {name=Nni3 model=nmos_lvt l=20n nfin="2 $ drives the output load"
spiceprefix=""}
C {devices/lab_pin.sym} 580 320 0 0 {name=l61 lab=s1}
C {devices/lab_pin.sym} 620 320 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 620 290 0 0 {name=l63 lab=q}
C {devices/lab_pin.sym} 620 350 0 0 {name=l64 lab=vss}
C {pfet.sym} 800 320 0 0 {name=Npi4 model=pmos_lvt l=20n nfin="2 $ drives one gate and the keeper"
spiceprefix=""}
C {devices/lab_pin.sym} 780 320 0 0 {name=l65 lab=q}
C {devices/lab_pin.sym} 820 320 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 820 290 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 820 350 0 0 {name=l68 lab=qb}
C {nfet.sym} 1000 320 0 0 {name=Nni4 model=nmos_lvt l=20n nfin="2 $ drives one gate and the keeper"
spiceprefix=""}
C {devices/lab_pin.sym} 980 320 0 0 {name=l69 lab=q}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l71 lab=qb}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l72 lab=vss}
C {nfet.sym} 0 480 0 0 {name=Nnt4 model=nmos_lvt l=20n nfin="1 $ keeper gate, weakest size"
spiceprefix=""}
C {devices/lab_pin.sym} -20 480 0 0 {name=l73 lab=clkb}
C {devices/lab_pin.sym} 20 480 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 20 450 0 0 {name=l75 lab=qb}
C {devices/lab_pin.sym} 20 510 0 0 {name=l76 lab=s1}
C {pfet.sym} 200 480 0 0 {name=Npt4 model=pmos_lvt l=20n nfin="1 $ keeper gate, weakest size"
spiceprefix=""}
C {devices/lab_pin.sym} 180 480 0 0 {name=l77 lab=clki}
C {devices/lab_pin.sym} 220 480 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 220 450 0 0 {name=l79 lab=s1}
C {devices/lab_pin.sym} 220 510 0 0 {name=l80 lab=qb}
C {devices/capa.sym} 0 740 0 0 {name=Cw_clkb value="\{cwire\}"}
C {devices/lab_pin.sym} 0 710 0 0 {name=l81 lab=clkb}
C {devices/lab_pin.sym} 0 770 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 120 740 0 0 {name=Cw_clki value="\{cwire\}"}
C {devices/lab_pin.sym} 120 710 0 0 {name=l83 lab=clki}
C {devices/lab_pin.sym} 120 770 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 240 740 0 0 {name=Cw_m1 value="\{cwire\}"}
C {devices/lab_pin.sym} 240 710 0 0 {name=l85 lab=m1}
C {devices/lab_pin.sym} 240 770 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 360 740 0 0 {name=Cw_m2 value="\{cwire\}"}
C {devices/lab_pin.sym} 360 710 0 0 {name=l87 lab=m2}
C {devices/lab_pin.sym} 360 770 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 480 740 0 0 {name=Cw_m3 value="\{cwire\}"}
C {devices/lab_pin.sym} 480 710 0 0 {name=l89 lab=m3}
C {devices/lab_pin.sym} 480 770 0 0 {name=l90 lab=vss}
C {devices/capa.sym} 600 740 0 0 {name=Cw_s1 value="\{cwire\}"}
C {devices/lab_pin.sym} 600 710 0 0 {name=l91 lab=s1}
C {devices/lab_pin.sym} 600 770 0 0 {name=l92 lab=vss}
