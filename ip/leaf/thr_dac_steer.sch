v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=neg}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=onbus}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=offbus}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=thp}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=thn}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {pfet.sym} 0 0 0 0 {name=Npsign model=pmos_lvt l=20n nfin="1 $ static code logic, smallest device"
spiceprefix=""}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=neg}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=pos}
C {nfet.sym} 240 0 0 0 {name=Nsign model=nmos_lvt l=20n nfin="1 $ static code logic, smallest device"
spiceprefix=""}
C {devices/lab_pin.sym} 220 0 0 0 {name=l5 lab=neg}
C {devices/lab_pin.sym} 260 0 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l7 lab=pos}
C {devices/lab_pin.sym} 260 30 0 0 {name=l8 lab=vss}
C {nfet.sym} 480 0 0 0 {name=Nswnon model=nmos_slvt l=20n nfin="32 $ slvt and 32 fins keep the on bus within 50 mV of its output"
spiceprefix=""}
C {devices/lab_pin.sym} 460 0 0 0 {name=l9 lab=pos}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l11 lab=thn}
C {devices/lab_pin.sym} 500 30 0 0 {name=l12 lab=onbus}
C {nfet.sym} 720 0 0 0 {name=Nswpoff model=nmos_slvt l=20n nfin="32 $ same as the on bus side"
spiceprefix=""}
C {devices/lab_pin.sym} 700 0 0 0 {name=l13 lab=pos}
C {devices/lab_pin.sym} 740 0 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l15 lab=thp}
C {devices/lab_pin.sym} 740 30 0 0 {name=l16 lab=offbus}
C {nfet.sym} 960 0 0 0 {name=Nswpon model=nmos_slvt l=20n nfin="32 $ slvt and 32 fins keep the on bus within 50 mV of its output"
spiceprefix=""}
C {devices/lab_pin.sym} 940 0 0 0 {name=l17 lab=neg}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l19 lab=thp}
C {devices/lab_pin.sym} 980 30 0 0 {name=l20 lab=onbus}
C {nfet.sym} 1200 0 0 0 {name=Nswnoff model=nmos_slvt l=20n nfin="32 $ same as the on bus side"
spiceprefix=""}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l21 lab=neg}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l23 lab=thn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l24 lab=offbus}
C {devices/capa.sym} 0 300 0 0 {name=Cw_pos value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l25 lab=pos}
C {devices/lab_pin.sym} 0 330 0 0 {name=l26 lab=vss}
