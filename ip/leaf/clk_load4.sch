v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 300 0 0 0 {name=p1 lab=y}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=enb}
C {devices/iopin.sym} 300 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 300 160 0 0 {name=p5 lab=vss}
C {nfet.sym} 0 200 0 0 {name=Nn model=nmos_lvt l=20n nfin="4 $ 4 units, same RC as the unit load"
spiceprefix=""}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 20 200 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 170 0 0 {name=l3 lab=y}
C {devices/lab_pin.sym} 20 230 0 0 {name=l4 lab=c}
C {pfet.sym} 200 200 0 0 {name=Np model=pmos_lvt l=20n nfin="4 $ 4 units, passes the upper half of the swing"
spiceprefix=""}
C {devices/lab_pin.sym} 180 200 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 220 200 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 170 0 0 {name=l7 lab=c}
C {devices/lab_pin.sym} 220 230 0 0 {name=l8 lab=y}
C {devices/capa.sym} 600 200 0 0 {name=Cu value="\{0.8f*cspread\} $ 4 unit loads" m=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l13 lab=c}
C {devices/lab_pin.sym} 600 230 0 0 {name=l14 lab=vss}
C {devices/capa.sym} 800 200 0 0 {name=Cw_c value="\{4*cwire\} $ the capacitor spans four unit wires" m=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l15 lab=c}
C {devices/lab_pin.sym} 800 230 0 0 {name=l16 lab=vss}
C {devices/res.sym} 1000 200 0 0 {name=Rb value="\{250k*rspread\} $ 1000k per unit, same bleed as the unit load" m=1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l17 lab=c}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l18 lab=vss}
