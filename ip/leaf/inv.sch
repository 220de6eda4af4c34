v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} 100 0 0 0 {name=p2 lab=y}
C {devices/iopin.sym} 100 -100 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 100 100 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 -40 0 0 {name=Np model=pmos_lvt l=20n nfin=2
spiceprefix=""}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l3 lab=y}
C {devices/lab_pin.sym} 20 -40 0 0 {name=l4 lab=vdd}
C {nfet.sym} 0 40 0 0 {name=Nn model=nmos_lvt l=20n nfin=2
spiceprefix=""}
C {devices/lab_pin.sym} -20 40 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 20 10 0 0 {name=l6 lab=y}
C {devices/lab_pin.sym} 20 70 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 40 0 0 {name=l8 lab=vss}
