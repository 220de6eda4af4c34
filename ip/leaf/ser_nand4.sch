v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=c}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=d}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=y}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Npa model=pmos_lvt l=20n nfin="2 $ one pull-up per slot"
spiceprefix=""}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=y}
C {pfet.sym} 200 0 0 0 {name=Npb model=pmos_lvt l=20n nfin="2 $ one pull-up per slot"
spiceprefix=""}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=b}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l8 lab=y}
C {pfet.sym} 400 0 0 0 {name=Npc model=pmos_lvt l=20n nfin="2 $ one pull-up per slot"
spiceprefix=""}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=c}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l12 lab=y}
C {pfet.sym} 600 0 0 0 {name=Npd model=pmos_lvt l=20n nfin="2 $ one pull-up per slot"
spiceprefix=""}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=d}
C {devices/lab_pin.sym} 620 0 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l16 lab=y}
C {nfet.sym} 800 0 0 0 {name=Nn0a model=nmos_lvt l=20n nfin="1 $ one of four rotated stacks, equal delay per input"
spiceprefix=""}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} 820 0 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=y}
C {devices/lab_pin.sym} 820 30 0 0 {name=l20 lab=s01}
C {nfet.sym} 1000 0 0 0 {name=Nn0b model=nmos_lvt l=20n nfin="1 $ one of four rotated stacks, equal delay per input"
spiceprefix=""}
C {devices/lab_pin.sym} 980 0 0 0 {name=l21 lab=b}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 lab=s01}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l24 lab=s02}
C {nfet.sym} 0 160 0 0 {name=Nn0c model=nmos_lvt l=20n nfin="1 $ one of four rotated stacks, equal delay per input"
spiceprefix=""}
C {devices/lab_pin.sym} -20 160 0 0 {name=l25 lab=c}
C {devices/lab_pin.sym} 20 160 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 20 130 0 0 {name=l27 lab=s02}
C {devices/lab_pin.sym} 20 190 0 0 {name=l28 lab=s03}
C {nfet.sym} 200 160 0 0 {name=Nn0d model=nmos_lvt l=20n nfin="1 $ one of four rotated stacks, equal delay per input"
spiceprefix=""}
C {devices/lab_pin.sym} 180 160 0 0 {name=l29 lab=d}
C {devices/lab_pin.sym} 220 160 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 220 130 0 0 {name=l31 lab=s03}
C {devices/lab_pin.sym} 220 190 0 0 {name=l32 lab=vss}
C {nfet.sym} 400 160 0 0 {name=Nn1b model=nmos_lvt l=20n nfin="1 $ one of four rotated stacks, equal delay per input"
spiceprefix=""}
C {devices/lab_pin.sym} 380 160 0 0 {name=l33 lab=b}
C {devices/lab_pin.sym} 420 160 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 420 130 0 0 {name=l35 lab=y}
C {devices/lab_pin.sym} 420 190 0 0 {name=l36 lab=s11}
C {nfet.sym} 600 160 0 0 {name=Nn1c model=nmos_lvt l=20n nfin="1 $ one of four rotated stacks, equal delay per input"
spiceprefix=""}
C {devices/lab_pin.sym} 580 160 0 0 {name=l37 lab=c}
C {devices/lab_pin.sym} 620 160 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 620 130 0 0 {name=l39 lab=s11}
C {devices/lab_pin.sym} 620 190 0 0 {name=l40 lab=s12}
C {nfet.sym} 800 160 0 0 {name=Nn1d model=nmos_lvt l=20n nfin="1 $ one of four rotated stacks, equal delay per input"
spiceprefix=""}
C {devices/lab_pin.sym} 780 160 0 0 {name=l41 lab=d}
C {devices/lab_pin.sym} 820 160 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 820 130 0 0 {name=l43 lab=s12}
C {devices/lab_pin.sym} 820 190 0 0 {name=l44 lab=s13}
C {nfet.sym} 1000 160 0 0 {name=Nn1a model=nmos_lvt l=20n nfin="1 $ one of four rotated stacks, equal delay per input"
spiceprefix=""}
C {devices/lab_pin.sym} 980 160 0 0 {name=l45 lab=a}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l47 lab=s13}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l48 lab=vss}
C {nfet.sym} 0 320 0 0 {name=Nn2c model=nmos_lvt l=20n nfin="1 $ one of four rotated stacks, equal delay per input"
spiceprefix=""}
C {devices/lab_pin.sym} -20 320 0 0 {name=l49 lab=c}
C {devices/lab_pin.sym} 20 320 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 20 290 0 0 {name=l51 lab=y}
C {devices/lab_pin.sym} 20 350 0 0 {name=l52 lab=s21}
C {nfet.sym} 200 320 0 0 {name=Nn2d model=nmos_lvt l=20n nfin="1 $ one of four rotated stacks, equal delay per input"
spiceprefix=""}
C {devices/lab_pin.sym} 180 320 0 0 {name=l53 lab=d}
C {devices/lab_pin.sym} 220 320 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 220 290 0 0 {name=l55 lab=s21}
C {devices/lab_pin.sym} 220 350 0 0 {name=l56 lab=s22}
C {nfet.sym} 400 320 0 0 {name=Nn2a model=nmos_lvt l=20n nfin="1 $ one of four rotated stacks, equal delay per input"
spiceprefix=""}
C {devices/lab_pin.sym} 380 320 0 0 {name=l57 lab=a}
C {devices/lab_pin.sym} 420 320 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 420 290 0 0 {name=l59 lab=s22}
C {devices/lab_pin.sym} 420 350 0 0 {name=l60 lab=s23}
C {nfet.sym} 600 320 0 0 {name=Nn2b model=nmos_lvt l=20n nfin="1 $ one of four rotated stacks, equal delay per input"
spiceprefix=""}
C {devices/lab_pin.sym} 580 320 0 0 {name=l61 lab=b}
C {devices/lab_pin.sym} 620 320 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 620 290 0 0 {name=l63 lab=s23}
C {devices/lab_pin.sym} 620 350 0 0 {name=l64 lab=vss}
C {nfet.sym} 800 320 0 0 {name=Nn3d model=nmos_lvt l=20n nfin="1 $ one of four rotated stacks, equal delay per input"
spiceprefix=""}
C {devices/lab_pin.sym} 780 320 0 0 {name=l65 lab=d}
C {devices/lab_pin.sym} 820 320 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 820 290 0 0 {name=l67 lab=y}
C {devices/lab_pin.sym} 820 350 0 0 {name=l68 lab=s31}
C {nfet.sym} 1000 320 0 0 {name=Nn3a model=nmos_lvt l=20n nfin="1 $ one of four rotated stacks, equal delay per input"
spiceprefix=""}
C {devices/lab_pin.sym} 980 320 0 0 {name=l69 lab=a}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l71 lab=s31}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l72 lab=s32}
C {nfet.sym} 0 480 0 0 {name=Nn3b model=nmos_lvt l=20n nfin="1 $ one of four rotated stacks, equal delay per input"
spiceprefix=""}
C {devices/lab_pin.sym} -20 480 0 0 {name=l73 lab=b}
C {devices/lab_pin.sym} 20 480 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 20 450 0 0 {name=l75 lab=s32}
C {devices/lab_pin.sym} 20 510 0 0 {name=l76 lab=s33}
C {nfet.sym} 200 480 0 0 {name=Nn3c model=nmos_lvt l=20n nfin="1 $ one of four rotated stacks, equal delay per input"
spiceprefix=""}
C {devices/lab_pin.sym} 180 480 0 0 {name=l77 lab=c}
C {devices/lab_pin.sym} 220 480 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 220 450 0 0 {name=l79 lab=s33}
C {devices/lab_pin.sym} 220 510 0 0 {name=l80 lab=vss}
C {devices/capa.sym} 0 740 0 0 {name=Cw_s01 value="\{cwire\}"}
C {devices/lab_pin.sym} 0 710 0 0 {name=l81 lab=s01}
C {devices/lab_pin.sym} 0 770 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 120 740 0 0 {name=Cw_s02 value="\{cwire\}"}
C {devices/lab_pin.sym} 120 710 0 0 {name=l83 lab=s02}
C {devices/lab_pin.sym} 120 770 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 240 740 0 0 {name=Cw_s03 value="\{cwire\}"}
C {devices/lab_pin.sym} 240 710 0 0 {name=l85 lab=s03}
C {devices/lab_pin.sym} 240 770 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 360 740 0 0 {name=Cw_s11 value="\{cwire\}"}
C {devices/lab_pin.sym} 360 710 0 0 {name=l87 lab=s11}
C {devices/lab_pin.sym} 360 770 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 480 740 0 0 {name=Cw_s12 value="\{cwire\}"}
C {devices/lab_pin.sym} 480 710 0 0 {name=l89 lab=s12}
C {devices/lab_pin.sym} 480 770 0 0 {name=l90 lab=vss}
C {devices/capa.sym} 600 740 0 0 {name=Cw_s13 value="\{cwire\}"}
C {devices/lab_pin.sym} 600 710 0 0 {name=l91 lab=s13}
C {devices/lab_pin.sym} 600 770 0 0 {name=l92 lab=vss}
C {devices/capa.sym} 720 740 0 0 {name=Cw_s21 value="\{cwire\}"}
C {devices/lab_pin.sym} 720 710 0 0 {name=l93 lab=s21}
C {devices/lab_pin.sym} 720 770 0 0 {name=l94 lab=vss}
C {devices/capa.sym} 840 740 0 0 {name=Cw_s22 value="\{cwire\}"}
C {devices/lab_pin.sym} 840 710 0 0 {name=l95 lab=s22}
C {devices/lab_pin.sym} 840 770 0 0 {name=l96 lab=vss}
C {devices/capa.sym} 0 860 0 0 {name=Cw_s23 value="\{cwire\}"}
C {devices/lab_pin.sym} 0 830 0 0 {name=l97 lab=s23}
C {devices/lab_pin.sym} 0 890 0 0 {name=l98 lab=vss}
C {devices/capa.sym} 120 860 0 0 {name=Cw_s31 value="\{cwire\}"}
C {devices/lab_pin.sym} 120 830 0 0 {name=l99 lab=s31}
C {devices/lab_pin.sym} 120 890 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 240 860 0 0 {name=Cw_s32 value="\{cwire\}"}
C {devices/lab_pin.sym} 240 830 0 0 {name=l101 lab=s32}
C {devices/lab_pin.sym} 240 890 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 360 860 0 0 {name=Cw_s33 value="\{cwire\}"}
C {devices/lab_pin.sym} 360 830 0 0 {name=l103 lab=s33}
C {devices/lab_pin.sym} 360 890 0 0 {name=l104 lab=vss}
