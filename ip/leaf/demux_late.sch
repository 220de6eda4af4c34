v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=ck}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=ckb}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=enb}
C {devices/opin.sym} 300 200 0 0 {name=p6 lab=qb}
C {devices/iopin.sym} 300 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 300 280 0 0 {name=p8 lab=vss}
C {pfet.sym} 0 200 0 0 {name=Npmd model=pmos_lvt l=20n nfin="1 $ one fin, the smallest load on the stream"
spiceprefix=""}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1 lab=d}
C {devices/lab_pin.sym} 20 200 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 170 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 0 {name=l4 lab=x1}
C {pfet.sym} 200 200 0 0 {name=Npmc model=pmos_lvt l=20n nfin="1 $ one fin, the smallest load on the 2 GHz phases"
spiceprefix=""}
C {devices/lab_pin.sym} 180 200 0 0 {name=l5 lab=ck}
C {devices/lab_pin.sym} 220 200 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 170 0 0 {name=l7 lab=x1}
C {devices/lab_pin.sym} 220 230 0 0 {name=l8 lab=m}
C {nfet.sym} 400 200 0 0 {name=Nnmc model=nmos_lvt l=20n nfin="1 $ one fin, the smallest load on the 2 GHz phases"
spiceprefix=""}
C {devices/lab_pin.sym} 380 200 0 0 {name=l9 lab=ckb}
C {devices/lab_pin.sym} 420 200 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 420 170 0 0 {name=l11 lab=m}
C {devices/lab_pin.sym} 420 230 0 0 {name=l12 lab=y1}
C {nfet.sym} 600 200 0 0 {name=Nnmd model=nmos_lvt l=20n nfin="1 $ one fin, the smallest load on the stream"
spiceprefix=""}
C {devices/lab_pin.sym} 580 200 0 0 {name=l13 lab=d}
C {devices/lab_pin.sym} 620 200 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 620 170 0 0 {name=l15 lab=y1}
C {devices/lab_pin.sym} 620 230 0 0 {name=l16 lab=vss}
C {pfet.sym} 800 200 0 0 {name=Npsd model=pmos_lvt l=20n nfin="1 $ drives one inverter"
spiceprefix=""}
C {devices/lab_pin.sym} 780 200 0 0 {name=l17 lab=m}
C {devices/lab_pin.sym} 820 200 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 820 170 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 230 0 0 {name=l20 lab=x2}
C {pfet.sym} 1000 200 0 0 {name=Npse model=pmos_lvt l=20n nfin="1 $ one fin, the smallest load on the 2 GHz phases"
spiceprefix=""}
C {devices/lab_pin.sym} 980 200 0 0 {name=l21 lab=enb}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l23 lab=x2}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l24 lab=x3}
C {pfet.sym} 0 360 0 0 {name=Npsc model=pmos_lvt l=20n nfin="1 $ one fin, the smallest load on the 2 GHz phases"
spiceprefix=""}
C {devices/lab_pin.sym} -20 360 0 0 {name=l25 lab=ckb}
C {devices/lab_pin.sym} 20 360 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=x3}
C {devices/lab_pin.sym} 20 390 0 0 {name=l28 lab=s}
C {nfet.sym} 200 360 0 0 {name=Nnsc model=nmos_lvt l=20n nfin="1 $ one fin, the smallest load on the 2 GHz phases"
spiceprefix=""}
C {devices/lab_pin.sym} 180 360 0 0 {name=l29 lab=ck}
C {devices/lab_pin.sym} 220 360 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 220 330 0 0 {name=l31 lab=s}
C {devices/lab_pin.sym} 220 390 0 0 {name=l32 lab=y3}
C {nfet.sym} 400 360 0 0 {name=Nnse model=nmos_lvt l=20n nfin="1 $ one fin, the smallest load on the 2 GHz phases"
spiceprefix=""}
C {devices/lab_pin.sym} 380 360 0 0 {name=l33 lab=en}
C {devices/lab_pin.sym} 420 360 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 420 330 0 0 {name=l35 lab=y3}
C {devices/lab_pin.sym} 420 390 0 0 {name=l36 lab=y2}
C {nfet.sym} 600 360 0 0 {name=Nnsd model=nmos_lvt l=20n nfin="1 $ drives one inverter"
spiceprefix=""}
C {devices/lab_pin.sym} 580 360 0 0 {name=l37 lab=m}
C {devices/lab_pin.sym} 620 360 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 620 330 0 0 {name=l39 lab=y2}
C {devices/lab_pin.sym} 620 390 0 0 {name=l40 lab=vss}
C {pfet.sym} 800 360 0 0 {name=Npq model=pmos_lvt l=20n nfin="2 $ drives the wire to the logic"
spiceprefix=""}
C {devices/lab_pin.sym} 780 360 0 0 {name=l41 lab=s}
C {devices/lab_pin.sym} 820 360 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 820 330 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 820 390 0 0 {name=l44 lab=qb}
C {nfet.sym} 1000 360 0 0 {name=Nnq model=nmos_lvt l=20n nfin="2 $ drives the wire to the logic"
spiceprefix=""}
C {devices/lab_pin.sym} 980 360 0 0 {name=l45 lab=s}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l47 lab=qb}
C {devices/lab_pin.sym} 1020 390 0 0 {name=l48 lab=vss}
C {devices/capa.sym} 0 520 0 0 {name=Cw_x1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=l49 lab=x1}
C {devices/lab_pin.sym} 0 550 0 0 {name=l50 lab=vss}
C {devices/capa.sym} 200 520 0 0 {name=Cw_y1 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 200 490 0 0 {name=l51 lab=y1}
C {devices/lab_pin.sym} 200 550 0 0 {name=l52 lab=vss}
C {devices/capa.sym} 400 520 0 0 {name=Cw_m value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 400 490 0 0 {name=l53 lab=m}
C {devices/lab_pin.sym} 400 550 0 0 {name=l54 lab=vss}
C {devices/capa.sym} 600 520 0 0 {name=Cw_x2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 600 490 0 0 {name=l55 lab=x2}
C {devices/lab_pin.sym} 600 550 0 0 {name=l56 lab=vss}
C {devices/capa.sym} 800 520 0 0 {name=Cw_y2 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 800 490 0 0 {name=l57 lab=y2}
C {devices/lab_pin.sym} 800 550 0 0 {name=l58 lab=vss}
C {devices/capa.sym} 1000 520 0 0 {name=Cw_x3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1000 490 0 0 {name=l59 lab=x3}
C {devices/lab_pin.sym} 1000 550 0 0 {name=l60 lab=vss}
C {devices/capa.sym} 0 680 0 0 {name=Cw_y3 value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 650 0 0 {name=l61 lab=y3}
C {devices/lab_pin.sym} 0 710 0 0 {name=l62 lab=vss}
C {devices/capa.sym} 200 680 0 0 {name=Cw_s value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 200 650 0 0 {name=l63 lab=s}
C {devices/lab_pin.sym} 200 710 0 0 {name=l64 lab=vss}
