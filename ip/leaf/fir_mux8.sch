v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=i0}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=i1}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=i2}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=i3}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=i4}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=i5}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=i6}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=i7}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=s0}
C {devices/ipin.sym} -300 360 0 0 {name=p10 lab=s0b}
C {devices/ipin.sym} -300 400 0 0 {name=p11 lab=s1}
C {devices/ipin.sym} -300 440 0 0 {name=p12 lab=s1b}
C {devices/ipin.sym} -300 480 0 0 {name=p13 lab=s2}
C {devices/ipin.sym} -300 520 0 0 {name=p14 lab=s2b}
C {devices/opin.sym} -300 560 0 0 {name=p15 lab=y}
C {devices/iopin.sym} -300 600 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} -300 640 0 0 {name=p17 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Nn01a model=nmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=s0b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=i0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=m01}
C {pfet.sym} 200 0 0 0 {name=Np01a model=pmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=s0}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=m01}
C {devices/lab_pin.sym} 220 30 0 0 {name=l8 lab=i0}
C {nfet.sym} 400 0 0 0 {name=Nn01b model=nmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=s0}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=i1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l12 lab=m01}
C {pfet.sym} 600 0 0 0 {name=Np01b model=pmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=s0b}
C {devices/lab_pin.sym} 620 0 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=m01}
C {devices/lab_pin.sym} 620 30 0 0 {name=l16 lab=i1}
C {nfet.sym} 800 0 0 0 {name=Nn23a model=nmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=s0b}
C {devices/lab_pin.sym} 820 0 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=i2}
C {devices/lab_pin.sym} 820 30 0 0 {name=l20 lab=m23}
C {pfet.sym} 1000 0 0 0 {name=Np23a model=pmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 980 0 0 0 {name=l21 lab=s0}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 lab=m23}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l24 lab=i2}
C {nfet.sym} 0 160 0 0 {name=Nn23b model=nmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} -20 160 0 0 {name=l25 lab=s0}
C {devices/lab_pin.sym} 20 160 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 20 130 0 0 {name=l27 lab=i3}
C {devices/lab_pin.sym} 20 190 0 0 {name=l28 lab=m23}
C {pfet.sym} 200 160 0 0 {name=Np23b model=pmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 180 160 0 0 {name=l29 lab=s0b}
C {devices/lab_pin.sym} 220 160 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 220 130 0 0 {name=l31 lab=m23}
C {devices/lab_pin.sym} 220 190 0 0 {name=l32 lab=i3}
C {nfet.sym} 400 160 0 0 {name=Nn45a model=nmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 380 160 0 0 {name=l33 lab=s0b}
C {devices/lab_pin.sym} 420 160 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 420 130 0 0 {name=l35 lab=i4}
C {devices/lab_pin.sym} 420 190 0 0 {name=l36 lab=m45}
C {pfet.sym} 600 160 0 0 {name=Np45a model=pmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 580 160 0 0 {name=l37 lab=s0}
C {devices/lab_pin.sym} 620 160 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 620 130 0 0 {name=l39 lab=m45}
C {devices/lab_pin.sym} 620 190 0 0 {name=l40 lab=i4}
C {nfet.sym} 800 160 0 0 {name=Nn45b model=nmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 780 160 0 0 {name=l41 lab=s0}
C {devices/lab_pin.sym} 820 160 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 820 130 0 0 {name=l43 lab=i5}
C {devices/lab_pin.sym} 820 190 0 0 {name=l44 lab=m45}
C {pfet.sym} 1000 160 0 0 {name=Np45b model=pmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 980 160 0 0 {name=l45 lab=s0b}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l47 lab=m45}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l48 lab=i5}
C {nfet.sym} 0 320 0 0 {name=Nn67a model=nmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} -20 320 0 0 {name=l49 lab=s0b}
C {devices/lab_pin.sym} 20 320 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 20 290 0 0 {name=l51 lab=i6}
C {devices/lab_pin.sym} 20 350 0 0 {name=l52 lab=m67}
C {pfet.sym} 200 320 0 0 {name=Np67a model=pmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 180 320 0 0 {name=l53 lab=s0}
C {devices/lab_pin.sym} 220 320 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 220 290 0 0 {name=l55 lab=m67}
C {devices/lab_pin.sym} 220 350 0 0 {name=l56 lab=i6}
C {nfet.sym} 400 320 0 0 {name=Nn67b model=nmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 380 320 0 0 {name=l57 lab=s0}
C {devices/lab_pin.sym} 420 320 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 420 290 0 0 {name=l59 lab=i7}
C {devices/lab_pin.sym} 420 350 0 0 {name=l60 lab=m67}
C {pfet.sym} 600 320 0 0 {name=Np67b model=pmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 580 320 0 0 {name=l61 lab=s0b}
C {devices/lab_pin.sym} 620 320 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 620 290 0 0 {name=l63 lab=m67}
C {devices/lab_pin.sym} 620 350 0 0 {name=l64 lab=i7}
C {nfet.sym} 800 320 0 0 {name=Nn03a model=nmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 780 320 0 0 {name=l65 lab=s1b}
C {devices/lab_pin.sym} 820 320 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 820 290 0 0 {name=l67 lab=m01}
C {devices/lab_pin.sym} 820 350 0 0 {name=l68 lab=m03}
C {pfet.sym} 1000 320 0 0 {name=Np03a model=pmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 980 320 0 0 {name=l69 lab=s1}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l71 lab=m03}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l72 lab=m01}
C {nfet.sym} 0 480 0 0 {name=Nn03b model=nmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} -20 480 0 0 {name=l73 lab=s1}
C {devices/lab_pin.sym} 20 480 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 20 450 0 0 {name=l75 lab=m23}
C {devices/lab_pin.sym} 20 510 0 0 {name=l76 lab=m03}
C {pfet.sym} 200 480 0 0 {name=Np03b model=pmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 180 480 0 0 {name=l77 lab=s1b}
C {devices/lab_pin.sym} 220 480 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 220 450 0 0 {name=l79 lab=m03}
C {devices/lab_pin.sym} 220 510 0 0 {name=l80 lab=m23}
C {nfet.sym} 400 480 0 0 {name=Nn47a model=nmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 380 480 0 0 {name=l81 lab=s1b}
C {devices/lab_pin.sym} 420 480 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 420 450 0 0 {name=l83 lab=m45}
C {devices/lab_pin.sym} 420 510 0 0 {name=l84 lab=m47}
C {pfet.sym} 600 480 0 0 {name=Np47a model=pmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 580 480 0 0 {name=l85 lab=s1}
C {devices/lab_pin.sym} 620 480 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 620 450 0 0 {name=l87 lab=m47}
C {devices/lab_pin.sym} 620 510 0 0 {name=l88 lab=m45}
C {nfet.sym} 800 480 0 0 {name=Nn47b model=nmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 780 480 0 0 {name=l89 lab=s1}
C {devices/lab_pin.sym} 820 480 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 820 450 0 0 {name=l91 lab=m67}
C {devices/lab_pin.sym} 820 510 0 0 {name=l92 lab=m47}
C {pfet.sym} 1000 480 0 0 {name=Np47b model=pmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 980 480 0 0 {name=l93 lab=s1b}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l95 lab=m47}
C {devices/lab_pin.sym} 1020 510 0 0 {name=l96 lab=m67}
C {nfet.sym} 0 640 0 0 {name=Nn07a model=nmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} -20 640 0 0 {name=l97 lab=s2b}
C {devices/lab_pin.sym} 20 640 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 20 610 0 0 {name=l99 lab=m03}
C {devices/lab_pin.sym} 20 670 0 0 {name=l100 lab=m07}
C {pfet.sym} 200 640 0 0 {name=Np07a model=pmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 180 640 0 0 {name=l101 lab=s2}
C {devices/lab_pin.sym} 220 640 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 220 610 0 0 {name=l103 lab=m07}
C {devices/lab_pin.sym} 220 670 0 0 {name=l104 lab=m03}
C {nfet.sym} 400 640 0 0 {name=Nn07b model=nmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 380 640 0 0 {name=l105 lab=s2}
C {devices/lab_pin.sym} 420 640 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 420 610 0 0 {name=l107 lab=m47}
C {devices/lab_pin.sym} 420 670 0 0 {name=l108 lab=m07}
C {pfet.sym} 600 640 0 0 {name=Np07b model=pmos_lvt l=20n nfin="1 $ static select, one fin is enough"
spiceprefix=""}
C {devices/lab_pin.sym} 580 640 0 0 {name=l109 lab=s2b}
C {devices/lab_pin.sym} 620 640 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 620 610 0 0 {name=l111 lab=m07}
C {devices/lab_pin.sym} 620 670 0 0 {name=l112 lab=m47}
C {pfet.sym} 800 640 0 0 {name=Npr model=pmos_lvt l=20n nfin="1 $ restores the level after three gates"
spiceprefix=""}
C {devices/lab_pin.sym} 780 640 0 0 {name=l113 lab=m07}
C {devices/lab_pin.sym} 820 640 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 820 610 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 820 670 0 0 {name=l116 lab=yb}
C {nfet.sym} 1000 640 0 0 {name=Nnr model=nmos_lvt l=20n nfin="1 $ restores the level after three gates"
spiceprefix=""}
C {devices/lab_pin.sym} 980 640 0 0 {name=l117 lab=m07}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1020 610 0 0 {name=l119 lab=yb}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l120 lab=vss}
C {pfet.sym} 0 800 0 0 {name=Npy model=pmos_lvt l=20n nfin="2 $ drives four flop inputs"
spiceprefix=""}
C {devices/lab_pin.sym} -20 800 0 0 {name=l121 lab=yb}
C {devices/lab_pin.sym} 20 800 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 20 770 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 20 830 0 0 {name=l124 lab=y}
C {nfet.sym} 200 800 0 0 {name=Nny model=nmos_lvt l=20n nfin="2 $ drives four flop inputs"
spiceprefix=""}
C {devices/lab_pin.sym} 180 800 0 0 {name=l125 lab=yb}
C {devices/lab_pin.sym} 220 800 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 220 770 0 0 {name=l127 lab=y}
C {devices/lab_pin.sym} 220 830 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 0 1060 0 0 {name=Cw_m01 value="\{cwire\}"}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l129 lab=m01}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 120 1060 0 0 {name=Cw_m03 value="\{cwire\}"}
C {devices/lab_pin.sym} 120 1030 0 0 {name=l131 lab=m03}
C {devices/lab_pin.sym} 120 1090 0 0 {name=l132 lab=vss}
C {devices/capa.sym} 240 1060 0 0 {name=Cw_m07 value="\{cwire\}"}
C {devices/lab_pin.sym} 240 1030 0 0 {name=l133 lab=m07}
C {devices/lab_pin.sym} 240 1090 0 0 {name=l134 lab=vss}
C {devices/capa.sym} 360 1060 0 0 {name=Cw_m23 value="\{cwire\}"}
C {devices/lab_pin.sym} 360 1030 0 0 {name=l135 lab=m23}
C {devices/lab_pin.sym} 360 1090 0 0 {name=l136 lab=vss}
C {devices/capa.sym} 480 1060 0 0 {name=Cw_m45 value="\{cwire\}"}
C {devices/lab_pin.sym} 480 1030 0 0 {name=l137 lab=m45}
C {devices/lab_pin.sym} 480 1090 0 0 {name=l138 lab=vss}
C {devices/capa.sym} 600 1060 0 0 {name=Cw_m47 value="\{cwire\}"}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l139 lab=m47}
C {devices/lab_pin.sym} 600 1090 0 0 {name=l140 lab=vss}
C {devices/capa.sym} 720 1060 0 0 {name=Cw_m67 value="\{cwire\}"}
C {devices/lab_pin.sym} 720 1030 0 0 {name=l141 lab=m67}
C {devices/lab_pin.sym} 720 1090 0 0 {name=l142 lab=vss}
C {devices/capa.sym} 840 1060 0 0 {name=Cw_yb value="\{cwire\}"}
C {devices/lab_pin.sym} 840 1030 0 0 {name=l143 lab=yb}
C {devices/lab_pin.sym} 840 1090 0 0 {name=l144 lab=vss}
