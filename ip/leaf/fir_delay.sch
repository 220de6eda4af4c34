v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Np0 model=pmos_lvt l=20n nfin="1 $ smallest stage, sets the half-UI delay"
spiceprefix=""}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=x0}
C {nfet.sym} 200 0 0 0 {name=Nn0 model=nmos_lvt l=20n nfin="1 $ smallest stage, sets the half-UI delay"
spiceprefix=""}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=x0}
C {devices/lab_pin.sym} 220 30 0 0 {name=l8 lab=vss}
C {pfet.sym} 400 0 0 0 {name=Np1 model=pmos_lvt l=20n nfin="1 $ smallest stage, sets the half-UI delay"
spiceprefix=""}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=x0}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l12 lab=x1}
C {nfet.sym} 600 0 0 0 {name=Nn1 model=nmos_lvt l=20n nfin="1 $ smallest stage, sets the half-UI delay"
spiceprefix=""}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=x0}
C {devices/lab_pin.sym} 620 0 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=x1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l16 lab=vss}
C {pfet.sym} 800 0 0 0 {name=Np2 model=pmos_lvt l=20n nfin="1 $ smallest stage, sets the half-UI delay"
spiceprefix=""}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=x1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l20 lab=x2}
C {nfet.sym} 1000 0 0 0 {name=Nn2 model=nmos_lvt l=20n nfin="1 $ smallest stage, sets the half-UI delay"
spiceprefix=""}
C {devices/lab_pin.sym} 980 0 0 0 {name=l21 lab=x1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 lab=x2}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l24 lab=vss}
C {pfet.sym} 0 160 0 0 {name=Np3 model=pmos_lvt l=20n nfin="1 $ smallest stage, sets the half-UI delay"
spiceprefix=""}
C {devices/lab_pin.sym} -20 160 0 0 {name=l25 lab=x2}
C {devices/lab_pin.sym} 20 160 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 130 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 190 0 0 {name=l28 lab=x3}
C {nfet.sym} 200 160 0 0 {name=Nn3 model=nmos_lvt l=20n nfin="1 $ smallest stage, sets the half-UI delay"
spiceprefix=""}
C {devices/lab_pin.sym} 180 160 0 0 {name=l29 lab=x2}
C {devices/lab_pin.sym} 220 160 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 220 130 0 0 {name=l31 lab=x3}
C {devices/lab_pin.sym} 220 190 0 0 {name=l32 lab=vss}
C {pfet.sym} 400 160 0 0 {name=Np4 model=pmos_lvt l=20n nfin="1 $ smallest stage, sets the half-UI delay"
spiceprefix=""}
C {devices/lab_pin.sym} 380 160 0 0 {name=l33 lab=x3}
C {devices/lab_pin.sym} 420 160 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 420 130 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 420 190 0 0 {name=l36 lab=x4}
C {nfet.sym} 600 160 0 0 {name=Nn4 model=nmos_lvt l=20n nfin="1 $ smallest stage, sets the half-UI delay"
spiceprefix=""}
C {devices/lab_pin.sym} 580 160 0 0 {name=l37 lab=x3}
C {devices/lab_pin.sym} 620 160 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 620 130 0 0 {name=l39 lab=x4}
C {devices/lab_pin.sym} 620 190 0 0 {name=l40 lab=vss}
C {pfet.sym} 800 160 0 0 {name=Np5 model=pmos_lvt l=20n nfin="1 $ smallest stage, sets the half-UI delay"
spiceprefix=""}
C {devices/lab_pin.sym} 780 160 0 0 {name=l41 lab=x4}
C {devices/lab_pin.sym} 820 160 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 820 130 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 820 190 0 0 {name=l44 lab=x5}
C {nfet.sym} 1000 160 0 0 {name=Nn5 model=nmos_lvt l=20n nfin="1 $ smallest stage, sets the half-UI delay"
spiceprefix=""}
C {devices/lab_pin.sym} 980 160 0 0 {name=l45 lab=x4}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l47 lab=x5}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l48 lab=vss}
C {pfet.sym} 0 320 0 0 {name=Np6 model=pmos_lvt l=20n nfin="2 $ tapers up to the clock load"
spiceprefix=""}
C {devices/lab_pin.sym} -20 320 0 0 {name=l49 lab=x5}
C {devices/lab_pin.sym} 20 320 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 20 290 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 350 0 0 {name=l52 lab=x6}
C {nfet.sym} 200 320 0 0 {name=Nn6 model=nmos_lvt l=20n nfin="2 $ tapers up to the clock load"
spiceprefix=""}
C {devices/lab_pin.sym} 180 320 0 0 {name=l53 lab=x5}
C {devices/lab_pin.sym} 220 320 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 220 290 0 0 {name=l55 lab=x6}
C {devices/lab_pin.sym} 220 350 0 0 {name=l56 lab=vss}
C {pfet.sym} 400 320 0 0 {name=Np7 model=pmos_lvt l=20n nfin="4 $ drives a select switch and two slot gates"
spiceprefix=""}
C {devices/lab_pin.sym} 380 320 0 0 {name=l57 lab=x6}
C {devices/lab_pin.sym} 420 320 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 420 290 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 420 350 0 0 {name=l60 lab=y}
C {nfet.sym} 600 320 0 0 {name=Nn7 model=nmos_lvt l=20n nfin="4 $ drives a select switch and two slot gates"
spiceprefix=""}
C {devices/lab_pin.sym} 580 320 0 0 {name=l61 lab=x6}
C {devices/lab_pin.sym} 620 320 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 620 290 0 0 {name=l63 lab=y}
C {devices/lab_pin.sym} 620 350 0 0 {name=l64 lab=vss}
C {devices/capa.sym} 0 580 0 0 {name=Cw_x0 value="\{cwire\}"}
C {devices/lab_pin.sym} 0 550 0 0 {name=l65 lab=x0}
C {devices/lab_pin.sym} 0 610 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 120 580 0 0 {name=Cw_x1 value="\{cwire\}"}
C {devices/lab_pin.sym} 120 550 0 0 {name=l67 lab=x1}
C {devices/lab_pin.sym} 120 610 0 0 {name=l68 lab=vss}
C {devices/capa.sym} 240 580 0 0 {name=Cw_x2 value="\{cwire\}"}
C {devices/lab_pin.sym} 240 550 0 0 {name=l69 lab=x2}
C {devices/lab_pin.sym} 240 610 0 0 {name=l70 lab=vss}
C {devices/capa.sym} 360 580 0 0 {name=Cw_x3 value="\{cwire\}"}
C {devices/lab_pin.sym} 360 550 0 0 {name=l71 lab=x3}
C {devices/lab_pin.sym} 360 610 0 0 {name=l72 lab=vss}
C {devices/capa.sym} 480 580 0 0 {name=Cw_x4 value="\{cwire\}"}
C {devices/lab_pin.sym} 480 550 0 0 {name=l73 lab=x4}
C {devices/lab_pin.sym} 480 610 0 0 {name=l74 lab=vss}
C {devices/capa.sym} 600 580 0 0 {name=Cw_x5 value="\{cwire\}"}
C {devices/lab_pin.sym} 600 550 0 0 {name=l75 lab=x5}
C {devices/lab_pin.sym} 600 610 0 0 {name=l76 lab=vss}
C {devices/capa.sym} 720 580 0 0 {name=Cw_x6 value="\{cwire\}"}
C {devices/lab_pin.sym} 720 550 0 0 {name=l77 lab=x6}
C {devices/lab_pin.sym} 720 610 0 0 {name=l78 lab=vss}
