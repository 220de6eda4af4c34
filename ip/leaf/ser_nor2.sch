v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=b}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Npa model=pmos_lvt l=20n nfin="2 $ series pair, drives one flop input"
spiceprefix=""}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=x}
C {pfet.sym} 200 0 0 0 {name=Npb model=pmos_lvt l=20n nfin="2 $ series pair, drives one flop input"
spiceprefix=""}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=b}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=x}
C {devices/lab_pin.sym} 220 30 0 0 {name=l8 lab=y}
C {nfet.sym} 400 0 0 0 {name=Nna model=nmos_lvt l=20n nfin="1 $ parallel, matches the series pmos"
spiceprefix=""}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=y}
C {devices/lab_pin.sym} 420 30 0 0 {name=l12 lab=vss}
C {nfet.sym} 600 0 0 0 {name=Nnb model=nmos_lvt l=20n nfin="1 $ parallel, matches the series pmos"
spiceprefix=""}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=b}
C {devices/lab_pin.sym} 620 0 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=y}
C {devices/lab_pin.sym} 620 30 0 0 {name=l16 lab=vss}
C {devices/capa.sym} 0 260 0 0 {name=Cw_x value="\{cwire\}"}
C {devices/lab_pin.sym} 0 230 0 0 {name=l17 lab=x}
C {devices/lab_pin.sym} 0 290 0 0 {name=l18 lab=vss}
