v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=enb}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Nnin model=nmos_lvt l=20n nfin="1 $ input gate, one logic load"
spiceprefix=""}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=m}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=d}
C {pfet.sym} 200 0 0 0 {name=Npin model=pmos_lvt l=20n nfin="1 $ input gate, one logic load"
spiceprefix=""}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=d}
C {devices/lab_pin.sym} 220 30 0 0 {name=l8 lab=m}
C {pfet.sym} 400 0 0 0 {name=Npi1 model=pmos_lvt l=20n nfin="1 $ drives one inverter"
spiceprefix=""}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=m}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l12 lab=mb}
C {nfet.sym} 600 0 0 0 {name=Nni1 model=nmos_lvt l=20n nfin="1 $ drives one inverter"
spiceprefix=""}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=m}
C {devices/lab_pin.sym} 620 0 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=mb}
C {devices/lab_pin.sym} 620 30 0 0 {name=l16 lab=vss}
C {pfet.sym} 800 0 0 0 {name=Npi2 model=pmos_lvt l=20n nfin="2 $ drives a mux input and the keeper"
spiceprefix=""}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=mb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l20 lab=q}
C {nfet.sym} 1000 0 0 0 {name=Nni2 model=nmos_lvt l=20n nfin="2 $ drives a mux input and the keeper"
spiceprefix=""}
C {devices/lab_pin.sym} 980 0 0 0 {name=l21 lab=mb}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 lab=q}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l24 lab=vss}
C {nfet.sym} 0 160 0 0 {name=Nnk model=nmos_lvt l=20n nfin="1 $ keeper gate, weakest size"
spiceprefix=""}
C {devices/lab_pin.sym} -20 160 0 0 {name=l25 lab=enb}
C {devices/lab_pin.sym} 20 160 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 20 130 0 0 {name=l27 lab=m}
C {devices/lab_pin.sym} 20 190 0 0 {name=l28 lab=q}
C {pfet.sym} 200 160 0 0 {name=Npk model=pmos_lvt l=20n nfin="1 $ keeper gate, weakest size"
spiceprefix=""}
C {devices/lab_pin.sym} 180 160 0 0 {name=l29 lab=en}
C {devices/lab_pin.sym} 220 160 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 220 130 0 0 {name=l31 lab=q}
C {devices/lab_pin.sym} 220 190 0 0 {name=l32 lab=m}
C {devices/capa.sym} 0 420 0 0 {name=Cw_m value="\{cwire\}"}
C {devices/lab_pin.sym} 0 390 0 0 {name=l33 lab=m}
C {devices/lab_pin.sym} 0 450 0 0 {name=l34 lab=vss}
C {devices/capa.sym} 120 420 0 0 {name=Cw_mb value="\{cwire\}"}
C {devices/lab_pin.sym} 120 390 0 0 {name=l35 lab=mb}
C {devices/lab_pin.sym} 120 450 0 0 {name=l36 lab=vss}
