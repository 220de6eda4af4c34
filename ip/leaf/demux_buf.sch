v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} 300 40 0 0 {name=p2 lab=y}
C {devices/iopin.sym} 300 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 300 120 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 200 0 0 {name=Np model=pmos_lvt l=20n nfin="4 $ drives a phase line of twelve flops, or clk2g"
spiceprefix=""}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 200 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 170 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 0 {name=l4 lab=y}
C {nfet.sym} 200 200 0 0 {name=Nn model=nmos_lvt l=20n nfin="4 $ drives a phase line of twelve flops, or clk2g"
spiceprefix=""}
C {devices/lab_pin.sym} 180 200 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 220 200 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 220 170 0 0 {name=l7 lab=y}
C {devices/lab_pin.sym} 220 230 0 0 {name=l8 lab=vss}
