v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=s}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=y}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Nps model=pmos_lvt l=20n nfin="1 $ select changes well before the clock"
spiceprefix=""}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=s}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=sb}
C {nfet.sym} 200 0 0 0 {name=Nns model=nmos_lvt l=20n nfin="1 $ select changes well before the clock"
spiceprefix=""}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=s}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=sb}
C {devices/lab_pin.sym} 220 30 0 0 {name=l8 lab=vss}
C {pfet.sym} 400 0 0 0 {name=Npa1 model=pmos_lvt l=20n nfin="1 $ data settles long before the clock"
spiceprefix=""}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l12 lab=na}
C {pfet.sym} 600 0 0 0 {name=Npa2 model=pmos_lvt l=20n nfin="1 $ data settles long before the clock"
spiceprefix=""}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=sb}
C {devices/lab_pin.sym} 620 0 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l16 lab=na}
C {nfet.sym} 800 0 0 0 {name=Nna1 model=nmos_lvt l=20n nfin="2 $ series pair, data settles early"
spiceprefix=""}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} 820 0 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=na}
C {devices/lab_pin.sym} 820 30 0 0 {name=l20 lab=xa}
C {nfet.sym} 1000 0 0 0 {name=Nna2 model=nmos_lvt l=20n nfin="2 $ series pair, data settles early"
spiceprefix=""}
C {devices/lab_pin.sym} 980 0 0 0 {name=l21 lab=sb}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 lab=xa}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l24 lab=vss}
C {pfet.sym} 0 160 0 0 {name=Npb1 model=pmos_lvt l=20n nfin="1 $ data settles long before the clock"
spiceprefix=""}
C {devices/lab_pin.sym} -20 160 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} 20 160 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 130 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 190 0 0 {name=l28 lab=nb}
C {pfet.sym} 200 160 0 0 {name=Npb2 model=pmos_lvt l=20n nfin="1 $ data settles long before the clock"
spiceprefix=""}
C {devices/lab_pin.sym} 180 160 0 0 {name=l29 lab=s}
C {devices/lab_pin.sym} 220 160 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 220 130 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 220 190 0 0 {name=l32 lab=nb}
C {nfet.sym} 400 160 0 0 {name=Nnb1 model=nmos_lvt l=20n nfin="2 $ series pair, data settles early"
spiceprefix=""}
C {devices/lab_pin.sym} 380 160 0 0 {name=l33 lab=b}
C {devices/lab_pin.sym} 420 160 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 420 130 0 0 {name=l35 lab=nb}
C {devices/lab_pin.sym} 420 190 0 0 {name=l36 lab=xb}
C {nfet.sym} 600 160 0 0 {name=Nnb2 model=nmos_lvt l=20n nfin="2 $ series pair, data settles early"
spiceprefix=""}
C {devices/lab_pin.sym} 580 160 0 0 {name=l37 lab=s}
C {devices/lab_pin.sym} 620 160 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 620 130 0 0 {name=l39 lab=xb}
C {devices/lab_pin.sym} 620 190 0 0 {name=l40 lab=vss}
C {pfet.sym} 800 160 0 0 {name=Npy1 model=pmos_lvt l=20n nfin="2 $ drives one flop input"
spiceprefix=""}
C {devices/lab_pin.sym} 780 160 0 0 {name=l41 lab=na}
C {devices/lab_pin.sym} 820 160 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 820 130 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 820 190 0 0 {name=l44 lab=y}
C {pfet.sym} 1000 160 0 0 {name=Npy2 model=pmos_lvt l=20n nfin="2 $ drives one flop input"
spiceprefix=""}
C {devices/lab_pin.sym} 980 160 0 0 {name=l45 lab=nb}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l48 lab=y}
C {nfet.sym} 0 320 0 0 {name=Nny1 model=nmos_lvt l=20n nfin="2 $ series pair, drives one flop input"
spiceprefix=""}
C {devices/lab_pin.sym} -20 320 0 0 {name=l49 lab=na}
C {devices/lab_pin.sym} 20 320 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 20 290 0 0 {name=l51 lab=y}
C {devices/lab_pin.sym} 20 350 0 0 {name=l52 lab=xy}
C {nfet.sym} 200 320 0 0 {name=Nny2 model=nmos_lvt l=20n nfin="2 $ series pair, drives one flop input"
spiceprefix=""}
C {devices/lab_pin.sym} 180 320 0 0 {name=l53 lab=nb}
C {devices/lab_pin.sym} 220 320 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 220 290 0 0 {name=l55 lab=xy}
C {devices/lab_pin.sym} 220 350 0 0 {name=l56 lab=vss}
C {devices/capa.sym} 0 580 0 0 {name=Cw_na value="\{cwire\}"}
C {devices/lab_pin.sym} 0 550 0 0 {name=l57 lab=na}
C {devices/lab_pin.sym} 0 610 0 0 {name=l58 lab=vss}
C {devices/capa.sym} 120 580 0 0 {name=Cw_nb value="\{cwire\}"}
C {devices/lab_pin.sym} 120 550 0 0 {name=l59 lab=nb}
C {devices/lab_pin.sym} 120 610 0 0 {name=l60 lab=vss}
C {devices/capa.sym} 240 580 0 0 {name=Cw_sb value="\{cwire\}"}
C {devices/lab_pin.sym} 240 550 0 0 {name=l61 lab=sb}
C {devices/lab_pin.sym} 240 610 0 0 {name=l62 lab=vss}
C {devices/capa.sym} 360 580 0 0 {name=Cw_xa value="\{cwire\}"}
C {devices/lab_pin.sym} 360 550 0 0 {name=l63 lab=xa}
C {devices/lab_pin.sym} 360 610 0 0 {name=l64 lab=vss}
C {devices/capa.sym} 480 580 0 0 {name=Cw_xb value="\{cwire\}"}
C {devices/lab_pin.sym} 480 550 0 0 {name=l65 lab=xb}
C {devices/lab_pin.sym} 480 610 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 600 580 0 0 {name=Cw_xy value="\{cwire\}"}
C {devices/lab_pin.sym} 600 550 0 0 {name=l67 lab=xy}
C {devices/lab_pin.sym} 600 610 0 0 {name=l68 lab=vss}
