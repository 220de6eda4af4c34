v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=msb}
C {devices/ipin.sym} -400 -180 0 0 {name=p2 lab=msbb}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=lsb}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=lsbb}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=c0}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=c1}
C {devices/ipin.sym} -400 -80 0 0 {name=p7 lab=c2}
C {devices/ipin.sym} -400 -60 0 0 {name=p8 lab=c3}
C {devices/ipin.sym} -400 -40 0 0 {name=p9 lab=c4}
C {devices/ipin.sym} -400 -20 0 0 {name=p10 lab=c5}
C {devices/iopin.sym} -250 0 0 0 {name=p11 lab=outp}
C {devices/iopin.sym} -250 20 0 0 {name=p12 lab=outn}
C {devices/ipin.sym} -400 40 0 0 {name=p13 lab=nb_fir}
C {devices/iopin.sym} -250 60 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -250 80 0 0 {name=p15 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Nref model=nmos_lvt l=20n nfin="2 $ copies the 10 uA reference"
spiceprefix=""}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=nb_fir}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=pref}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=vss}
C {pfet.sym} 200 0 0 0 {name=Npref model=pmos_lvt l=20n nfin="2 $ local mirror diode at 10 uA"
spiceprefix=""}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=pref}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l8 lab=pref}
C {pfet.sym} 400 0 0 0 {name=Npvb model=pmos_lvt l=20n nfin="2 $ 10 uA into the unit diode"
spiceprefix=""}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=pref}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l12 lab=vb}
C {nfet.sym} 600 0 0 0 {name=Nvb model=nmos_lvt l=20n nfin="8 $ eight units set Iu near 1.25 uA"
spiceprefix=""}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=vb}
C {devices/lab_pin.sym} 620 0 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=vb}
C {devices/lab_pin.sym} 620 30 0 0 {name=l16 lab=ven}
C {nfet.sym} 800 0 0 0 {name=Nven model=nmos_lvt l=20n nfin="8 $ replica of the enable switches"
spiceprefix=""}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=ven}
C {devices/lab_pin.sym} 820 30 0 0 {name=l20 lab=vss}
C {pfet.sym} 1000 0 0 0 {name=Nphi model=pmos_lvt l=20n nfin="6 $ 30 uA holds vhi under predriver load"
spiceprefix=""}
C {devices/lab_pin.sym} 980 0 0 0 {name=l21 lab=pref}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l24 lab=vhi}
C {nfet.sym} 1200 0 0 0 {name=Nhi1 model=nmos_lvt l=20n nfin="8 $ two Vgs at switch density set vhi"
spiceprefix=""}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l25 lab=vhi}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l27 lab=vhi}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l28 lab=vmid}
C {nfet.sym} 1400 0 0 0 {name=Nhi2 model=nmos_lvt l=20n nfin="8 $ second Vgs of the vhi stack"
spiceprefix=""}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l29 lab=vmid}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l31 lab=vmid}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l32 lab=vss}
C {pfet.sym} 0 150 0 0 {name=Nsignp model=pmos_lvt l=20n nfin="1 $ static sign inverter"
spiceprefix=""}
C {devices/lab_pin.sym} -20 150 0 0 {name=l33 lab=c5}
C {devices/lab_pin.sym} 20 150 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 20 120 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 180 0 0 {name=l36 lab=signb}
C {nfet.sym} 200 150 0 0 {name=Nsignn model=nmos_lvt l=20n nfin="1 $ static sign inverter"
spiceprefix=""}
C {devices/lab_pin.sym} 180 150 0 0 {name=l37 lab=c5}
C {devices/lab_pin.sym} 220 150 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 220 120 0 0 {name=l39 lab=signb}
C {devices/lab_pin.sym} 220 180 0 0 {name=l40 lab=vss}
C {nfet.sym} 400 150 0 0 {name=Nen0 model=nmos_lvt l=20n nfin="3 $ same density as the tails it enables"
spiceprefix=""}
C {devices/lab_pin.sym} 380 150 0 0 {name=l41 lab=c0}
C {devices/lab_pin.sym} 420 150 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 420 120 0 0 {name=l43 lab=en0}
C {devices/lab_pin.sym} 420 180 0 0 {name=l44 lab=vss}
C {nfet.sym} 600 150 0 0 {name=Ntl0 model=nmos_lvt l=20n nfin="1 $ lsb tail of 2^0 units"
spiceprefix=""}
C {devices/lab_pin.sym} 580 150 0 0 {name=l45 lab=vb}
C {devices/lab_pin.sym} 620 150 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 620 120 0 0 {name=l47 lab=tl0}
C {devices/lab_pin.sym} 620 180 0 0 {name=l48 lab=en0}
C {nfet.sym} 800 150 0 0 {name=Ntm0 model=nmos_lvt l=20n nfin="2 $ msb tail of 2^1 units"
spiceprefix=""}
C {devices/lab_pin.sym} 780 150 0 0 {name=l49 lab=vb}
C {devices/lab_pin.sym} 820 150 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 820 120 0 0 {name=l51 lab=tm0}
C {devices/lab_pin.sym} 820 180 0 0 {name=l52 lab=en0}
C {nfet.sym} 1000 150 0 0 {name=Nslp0 model=nmos_lvt l=20n nfin="1 $ 5 uA per fin, 1 fin at least"
spiceprefix=""}
C {devices/lab_pin.sym} 980 150 0 0 {name=l53 lab=gpl}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l55 lab=outp}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l56 lab=tl0}
C {nfet.sym} 1200 150 0 0 {name=Nsmp0 model=nmos_lvt l=20n nfin="1 $ 5 uA per fin, 1 fin at least"
spiceprefix=""}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l57 lab=gpm}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l59 lab=outp}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l60 lab=tm0}
C {nfet.sym} 1400 150 0 0 {name=Nsln0 model=nmos_lvt l=20n nfin="1 $ 5 uA per fin, 1 fin at least"
spiceprefix=""}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l61 lab=gnl}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l63 lab=outn}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l64 lab=tl0}
C {nfet.sym} 0 300 0 0 {name=Nsmn0 model=nmos_lvt l=20n nfin="1 $ 5 uA per fin, 1 fin at least"
spiceprefix=""}
C {devices/lab_pin.sym} -20 300 0 0 {name=l65 lab=gnm}
C {devices/lab_pin.sym} 20 300 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 20 270 0 0 {name=l67 lab=outn}
C {devices/lab_pin.sym} 20 330 0 0 {name=l68 lab=tm0}
C {nfet.sym} 200 300 0 0 {name=Nen1 model=nmos_lvt l=20n nfin="6 $ same density as the tails it enables"
spiceprefix=""}
C {devices/lab_pin.sym} 180 300 0 0 {name=l69 lab=c1}
C {devices/lab_pin.sym} 220 300 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 220 270 0 0 {name=l71 lab=en1}
C {devices/lab_pin.sym} 220 330 0 0 {name=l72 lab=vss}
C {nfet.sym} 400 300 0 0 {name=Ntl1 model=nmos_lvt l=20n nfin="2 $ lsb tail of 2^1 units"
spiceprefix=""}
C {devices/lab_pin.sym} 380 300 0 0 {name=l73 lab=vb}
C {devices/lab_pin.sym} 420 300 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 420 270 0 0 {name=l75 lab=tl1}
C {devices/lab_pin.sym} 420 330 0 0 {name=l76 lab=en1}
C {nfet.sym} 600 300 0 0 {name=Ntm1 model=nmos_lvt l=20n nfin="4 $ msb tail of 2^2 units"
spiceprefix=""}
C {devices/lab_pin.sym} 580 300 0 0 {name=l77 lab=vb}
C {devices/lab_pin.sym} 620 300 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 620 270 0 0 {name=l79 lab=tm1}
C {devices/lab_pin.sym} 620 330 0 0 {name=l80 lab=en1}
C {nfet.sym} 800 300 0 0 {name=Nslp1 model=nmos_lvt l=20n nfin="1 $ 5 uA per fin, 1 fin at least"
spiceprefix=""}
C {devices/lab_pin.sym} 780 300 0 0 {name=l81 lab=gpl}
C {devices/lab_pin.sym} 820 300 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 820 270 0 0 {name=l83 lab=outp}
C {devices/lab_pin.sym} 820 330 0 0 {name=l84 lab=tl1}
C {nfet.sym} 1000 300 0 0 {name=Nsmp1 model=nmos_lvt l=20n nfin="1 $ 5 uA per fin, 1 fin at least"
spiceprefix=""}
C {devices/lab_pin.sym} 980 300 0 0 {name=l85 lab=gpm}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l87 lab=outp}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l88 lab=tm1}
C {nfet.sym} 1200 300 0 0 {name=Nsln1 model=nmos_lvt l=20n nfin="1 $ 5 uA per fin, 1 fin at least"
spiceprefix=""}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l89 lab=gnl}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l91 lab=outn}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l92 lab=tl1}
C {nfet.sym} 1400 300 0 0 {name=Nsmn1 model=nmos_lvt l=20n nfin="1 $ 5 uA per fin, 1 fin at least"
spiceprefix=""}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l93 lab=gnm}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l95 lab=outn}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l96 lab=tm1}
C {nfet.sym} 0 450 0 0 {name=Nen2 model=nmos_lvt l=20n nfin="12 $ same density as the tails it enables"
spiceprefix=""}
C {devices/lab_pin.sym} -20 450 0 0 {name=l97 lab=c2}
C {devices/lab_pin.sym} 20 450 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 20 420 0 0 {name=l99 lab=en2}
C {devices/lab_pin.sym} 20 480 0 0 {name=l100 lab=vss}
C {nfet.sym} 200 450 0 0 {name=Ntl2 model=nmos_lvt l=20n nfin="4 $ lsb tail of 2^2 units"
spiceprefix=""}
C {devices/lab_pin.sym} 180 450 0 0 {name=l101 lab=vb}
C {devices/lab_pin.sym} 220 450 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 220 420 0 0 {name=l103 lab=tl2}
C {devices/lab_pin.sym} 220 480 0 0 {name=l104 lab=en2}
C {nfet.sym} 400 450 0 0 {name=Ntm2 model=nmos_lvt l=20n nfin="8 $ msb tail of 2^3 units"
spiceprefix=""}
C {devices/lab_pin.sym} 380 450 0 0 {name=l105 lab=vb}
C {devices/lab_pin.sym} 420 450 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 420 420 0 0 {name=l107 lab=tm2}
C {devices/lab_pin.sym} 420 480 0 0 {name=l108 lab=en2}
C {nfet.sym} 600 450 0 0 {name=Nslp2 model=nmos_lvt l=20n nfin="1 $ 5 uA per fin, 1 fin at least"
spiceprefix=""}
C {devices/lab_pin.sym} 580 450 0 0 {name=l109 lab=gpl}
C {devices/lab_pin.sym} 620 450 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 620 420 0 0 {name=l111 lab=outp}
C {devices/lab_pin.sym} 620 480 0 0 {name=l112 lab=tl2}
C {nfet.sym} 800 450 0 0 {name=Nsmp2 model=nmos_lvt l=20n nfin="2 $ 5 uA per fin, 1 fin at least"
spiceprefix=""}
C {devices/lab_pin.sym} 780 450 0 0 {name=l113 lab=gpm}
C {devices/lab_pin.sym} 820 450 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 820 420 0 0 {name=l115 lab=outp}
C {devices/lab_pin.sym} 820 480 0 0 {name=l116 lab=tm2}
C {nfet.sym} 1000 450 0 0 {name=Nsln2 model=nmos_lvt l=20n nfin="1 $ 5 uA per fin, 1 fin at least"
spiceprefix=""}
C {devices/lab_pin.sym} 980 450 0 0 {name=l117 lab=gnl}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l119 lab=outn}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l120 lab=tl2}
C {nfet.sym} 1200 450 0 0 {name=Nsmn2 model=nmos_lvt l=20n nfin="2 $ 5 uA per fin, 1 fin at least"
spiceprefix=""}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l121 lab=gnm}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l123 lab=outn}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l124 lab=tm2}
C {nfet.sym} 1400 450 0 0 {name=Nen3 model=nmos_lvt l=20n nfin="24 $ same density as the tails it enables"
spiceprefix=""}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l125 lab=c3}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l127 lab=en3}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l128 lab=vss}
C {nfet.sym} 0 600 0 0 {name=Ntl3 model=nmos_lvt l=20n nfin="8 $ lsb tail of 2^3 units"
spiceprefix=""}
C {devices/lab_pin.sym} -20 600 0 0 {name=l129 lab=vb}
C {devices/lab_pin.sym} 20 600 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 20 570 0 0 {name=l131 lab=tl3}
C {devices/lab_pin.sym} 20 630 0 0 {name=l132 lab=en3}
C {nfet.sym} 200 600 0 0 {name=Ntm3 model=nmos_lvt l=20n nfin="16 $ msb tail of 2^4 units"
spiceprefix=""}
C {devices/lab_pin.sym} 180 600 0 0 {name=l133 lab=vb}
C {devices/lab_pin.sym} 220 600 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 220 570 0 0 {name=l135 lab=tm3}
C {devices/lab_pin.sym} 220 630 0 0 {name=l136 lab=en3}
C {nfet.sym} 400 600 0 0 {name=Nslp3 model=nmos_lvt l=20n nfin="2 $ 5 uA per fin, 1 fin at least"
spiceprefix=""}
C {devices/lab_pin.sym} 380 600 0 0 {name=l137 lab=gpl}
C {devices/lab_pin.sym} 420 600 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 420 570 0 0 {name=l139 lab=outp}
C {devices/lab_pin.sym} 420 630 0 0 {name=l140 lab=tl3}
C {nfet.sym} 600 600 0 0 {name=Nsmp3 model=nmos_lvt l=20n nfin="4 $ 5 uA per fin, 1 fin at least"
spiceprefix=""}
C {devices/lab_pin.sym} 580 600 0 0 {name=l141 lab=gpm}
C {devices/lab_pin.sym} 620 600 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 620 570 0 0 {name=l143 lab=outp}
C {devices/lab_pin.sym} 620 630 0 0 {name=l144 lab=tm3}
C {nfet.sym} 800 600 0 0 {name=Nsln3 model=nmos_lvt l=20n nfin="2 $ 5 uA per fin, 1 fin at least"
spiceprefix=""}
C {devices/lab_pin.sym} 780 600 0 0 {name=l145 lab=gnl}
C {devices/lab_pin.sym} 820 600 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 820 570 0 0 {name=l147 lab=outn}
C {devices/lab_pin.sym} 820 630 0 0 {name=l148 lab=tl3}
C {nfet.sym} 1000 600 0 0 {name=Nsmn3 model=nmos_lvt l=20n nfin="4 $ 5 uA per fin, 1 fin at least"
spiceprefix=""}
C {devices/lab_pin.sym} 980 600 0 0 {name=l149 lab=gnm}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l151 lab=outn}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l152 lab=tm3}
C {nfet.sym} 1200 600 0 0 {name=Nen4 model=nmos_lvt l=20n nfin="48 $ same density as the tails it enables"
spiceprefix=""}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l153 lab=c4}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l155 lab=en4}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l156 lab=vss}
C {nfet.sym} 1400 600 0 0 {name=Ntl4 model=nmos_lvt l=20n nfin="16 $ lsb tail of 2^4 units"
spiceprefix=""}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l157 lab=vb}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l159 lab=tl4}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l160 lab=en4}
C {nfet.sym} 0 750 0 0 {name=Ntm4 model=nmos_lvt l=20n nfin="32 $ msb tail of 2^5 units"
spiceprefix=""}
C {devices/lab_pin.sym} -20 750 0 0 {name=l161 lab=vb}
C {devices/lab_pin.sym} 20 750 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 20 720 0 0 {name=l163 lab=tm4}
C {devices/lab_pin.sym} 20 780 0 0 {name=l164 lab=en4}
C {nfet.sym} 200 750 0 0 {name=Nslp4 model=nmos_lvt l=20n nfin="4 $ 5 uA per fin, 1 fin at least"
spiceprefix=""}
C {devices/lab_pin.sym} 180 750 0 0 {name=l165 lab=gpl}
C {devices/lab_pin.sym} 220 750 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 220 720 0 0 {name=l167 lab=outp}
C {devices/lab_pin.sym} 220 780 0 0 {name=l168 lab=tl4}
C {nfet.sym} 400 750 0 0 {name=Nsmp4 model=nmos_lvt l=20n nfin="8 $ 5 uA per fin, 1 fin at least"
spiceprefix=""}
C {devices/lab_pin.sym} 380 750 0 0 {name=l169 lab=gpm}
C {devices/lab_pin.sym} 420 750 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 420 720 0 0 {name=l171 lab=outp}
C {devices/lab_pin.sym} 420 780 0 0 {name=l172 lab=tm4}
C {nfet.sym} 600 750 0 0 {name=Nsln4 model=nmos_lvt l=20n nfin="4 $ 5 uA per fin, 1 fin at least"
spiceprefix=""}
C {devices/lab_pin.sym} 580 750 0 0 {name=l173 lab=gnl}
C {devices/lab_pin.sym} 620 750 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 620 720 0 0 {name=l175 lab=outn}
C {devices/lab_pin.sym} 620 780 0 0 {name=l176 lab=tl4}
C {nfet.sym} 800 750 0 0 {name=Nsmn4 model=nmos_lvt l=20n nfin="8 $ 5 uA per fin, 1 fin at least"
spiceprefix=""}
C {devices/lab_pin.sym} 780 750 0 0 {name=l177 lab=gnm}
C {devices/lab_pin.sym} 820 750 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 820 720 0 0 {name=l179 lab=outn}
C {devices/lab_pin.sym} 820 780 0 0 {name=l180 lab=tm4}
C {pfet.sym} 1000 750 0 0 {name=Npdpm0 model=pmos_lvt l=20n nfin="16 $ 4x pull-up for a high crossing"
spiceprefix=""}
C {devices/lab_pin.sym} 980 750 0 0 {name=l181 lab=msbb}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l183 lab=vhi}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l184 lab=xppm0}
C {pfet.sym} 1200 750 0 0 {name=Npepm0 model=pmos_lvt l=20n nfin="16 $ 4x pull-up for a high crossing"
spiceprefix=""}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l185 lab=c5}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l187 lab=xppm0}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l188 lab=gpm}
C {nfet.sym} 1400 750 0 0 {name=Nnepm0 model=nmos_lvt l=20n nfin="4 $ drives the msb switch gates"
spiceprefix=""}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l189 lab=signb}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l191 lab=gpm}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l192 lab=xnpm0}
C {nfet.sym} 0 900 0 0 {name=Nndpm0 model=nmos_lvt l=20n nfin="4 $ drives the msb switch gates"
spiceprefix=""}
C {devices/lab_pin.sym} -20 900 0 0 {name=l193 lab=msbb}
C {devices/lab_pin.sym} 20 900 0 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 20 870 0 0 {name=l195 lab=xnpm0}
C {devices/lab_pin.sym} 20 930 0 0 {name=l196 lab=vss}
C {pfet.sym} 200 900 0 0 {name=Npdpm1 model=pmos_lvt l=20n nfin="16 $ 4x pull-up for a high crossing"
spiceprefix=""}
C {devices/lab_pin.sym} 180 900 0 0 {name=l197 lab=msb}
C {devices/lab_pin.sym} 220 900 0 0 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 220 870 0 0 {name=l199 lab=vhi}
C {devices/lab_pin.sym} 220 930 0 0 {name=l200 lab=xppm1}
C {pfet.sym} 400 900 0 0 {name=Npepm1 model=pmos_lvt l=20n nfin="16 $ 4x pull-up for a high crossing"
spiceprefix=""}
C {devices/lab_pin.sym} 380 900 0 0 {name=l201 lab=signb}
C {devices/lab_pin.sym} 420 900 0 0 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 420 870 0 0 {name=l203 lab=xppm1}
C {devices/lab_pin.sym} 420 930 0 0 {name=l204 lab=gpm}
C {nfet.sym} 600 900 0 0 {name=Nnepm1 model=nmos_lvt l=20n nfin="4 $ drives the msb switch gates"
spiceprefix=""}
C {devices/lab_pin.sym} 580 900 0 0 {name=l205 lab=c5}
C {devices/lab_pin.sym} 620 900 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 620 870 0 0 {name=l207 lab=gpm}
C {devices/lab_pin.sym} 620 930 0 0 {name=l208 lab=xnpm1}
C {nfet.sym} 800 900 0 0 {name=Nndpm1 model=nmos_lvt l=20n nfin="4 $ drives the msb switch gates"
spiceprefix=""}
C {devices/lab_pin.sym} 780 900 0 0 {name=l209 lab=msb}
C {devices/lab_pin.sym} 820 900 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 820 870 0 0 {name=l211 lab=xnpm1}
C {devices/lab_pin.sym} 820 930 0 0 {name=l212 lab=vss}
C {pfet.sym} 1000 900 0 0 {name=Npdnm0 model=pmos_lvt l=20n nfin="16 $ 4x pull-up for a high crossing"
spiceprefix=""}
C {devices/lab_pin.sym} 980 900 0 0 {name=l213 lab=msb}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l215 lab=vhi}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l216 lab=xpnm0}
C {pfet.sym} 1200 900 0 0 {name=Npenm0 model=pmos_lvt l=20n nfin="16 $ 4x pull-up for a high crossing"
spiceprefix=""}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l217 lab=c5}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l219 lab=xpnm0}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l220 lab=gnm}
C {nfet.sym} 1400 900 0 0 {name=Nnenm0 model=nmos_lvt l=20n nfin="4 $ drives the msb switch gates"
spiceprefix=""}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l221 lab=signb}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l223 lab=gnm}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l224 lab=xnnm0}
C {nfet.sym} 0 1050 0 0 {name=Nndnm0 model=nmos_lvt l=20n nfin="4 $ drives the msb switch gates"
spiceprefix=""}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l225 lab=msb}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l226 lab=vss}
C {devices/lab_pin.sym} 20 1020 0 0 {name=l227 lab=xnnm0}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l228 lab=vss}
C {pfet.sym} 200 1050 0 0 {name=Npdnm1 model=pmos_lvt l=20n nfin="16 $ 4x pull-up for a high crossing"
spiceprefix=""}
C {devices/lab_pin.sym} 180 1050 0 0 {name=l229 lab=msbb}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 220 1020 0 0 {name=l231 lab=vhi}
C {devices/lab_pin.sym} 220 1080 0 0 {name=l232 lab=xpnm1}
C {pfet.sym} 400 1050 0 0 {name=Npenm1 model=pmos_lvt l=20n nfin="16 $ 4x pull-up for a high crossing"
spiceprefix=""}
C {devices/lab_pin.sym} 380 1050 0 0 {name=l233 lab=signb}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 420 1020 0 0 {name=l235 lab=xpnm1}
C {devices/lab_pin.sym} 420 1080 0 0 {name=l236 lab=gnm}
C {nfet.sym} 600 1050 0 0 {name=Nnenm1 model=nmos_lvt l=20n nfin="4 $ drives the msb switch gates"
spiceprefix=""}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l237 lab=c5}
C {devices/lab_pin.sym} 620 1050 0 0 {name=l238 lab=vss}
C {devices/lab_pin.sym} 620 1020 0 0 {name=l239 lab=gnm}
C {devices/lab_pin.sym} 620 1080 0 0 {name=l240 lab=xnnm1}
C {nfet.sym} 800 1050 0 0 {name=Nndnm1 model=nmos_lvt l=20n nfin="4 $ drives the msb switch gates"
spiceprefix=""}
C {devices/lab_pin.sym} 780 1050 0 0 {name=l241 lab=msbb}
C {devices/lab_pin.sym} 820 1050 0 0 {name=l242 lab=vss}
C {devices/lab_pin.sym} 820 1020 0 0 {name=l243 lab=xnnm1}
C {devices/lab_pin.sym} 820 1080 0 0 {name=l244 lab=vss}
C {pfet.sym} 1000 1050 0 0 {name=Npdpl0 model=pmos_lvt l=20n nfin="8 $ 4x pull-up for a high crossing"
spiceprefix=""}
C {devices/lab_pin.sym} 980 1050 0 0 {name=l245 lab=lsbb}
C {devices/lab_pin.sym} 1020 1050 0 0 {name=l246 lab=vdd}
C {devices/lab_pin.sym} 1020 1020 0 0 {name=l247 lab=vhi}
C {devices/lab_pin.sym} 1020 1080 0 0 {name=l248 lab=xppl0}
C {pfet.sym} 1200 1050 0 0 {name=Npepl0 model=pmos_lvt l=20n nfin="8 $ 4x pull-up for a high crossing"
spiceprefix=""}
C {devices/lab_pin.sym} 1180 1050 0 0 {name=l249 lab=c5}
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 1220 1020 0 0 {name=l251 lab=xppl0}
C {devices/lab_pin.sym} 1220 1080 0 0 {name=l252 lab=gpl}
C {nfet.sym} 1400 1050 0 0 {name=Nnepl0 model=nmos_lvt l=20n nfin="2 $ drives the lsb switch gates"
spiceprefix=""}
C {devices/lab_pin.sym} 1380 1050 0 0 {name=l253 lab=signb}
C {devices/lab_pin.sym} 1420 1050 0 0 {name=l254 lab=vss}
C {devices/lab_pin.sym} 1420 1020 0 0 {name=l255 lab=gpl}
C {devices/lab_pin.sym} 1420 1080 0 0 {name=l256 lab=xnpl0}
C {nfet.sym} 0 1200 0 0 {name=Nndpl0 model=nmos_lvt l=20n nfin="2 $ drives the lsb switch gates"
spiceprefix=""}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l257 lab=lsbb}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l258 lab=vss}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l259 lab=xnpl0}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l260 lab=vss}
C {pfet.sym} 200 1200 0 0 {name=Npdpl1 model=pmos_lvt l=20n nfin="8 $ 4x pull-up for a high crossing"
spiceprefix=""}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l261 lab=lsb}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l262 lab=vdd}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l263 lab=vhi}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l264 lab=xppl1}
C {pfet.sym} 400 1200 0 0 {name=Npepl1 model=pmos_lvt l=20n nfin="8 $ 4x pull-up for a high crossing"
spiceprefix=""}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l265 lab=signb}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l266 lab=vdd}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l267 lab=xppl1}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l268 lab=gpl}
C {nfet.sym} 600 1200 0 0 {name=Nnepl1 model=nmos_lvt l=20n nfin="2 $ drives the lsb switch gates"
spiceprefix=""}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l269 lab=c5}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l270 lab=vss}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l271 lab=gpl}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l272 lab=xnpl1}
C {nfet.sym} 800 1200 0 0 {name=Nndpl1 model=nmos_lvt l=20n nfin="2 $ drives the lsb switch gates"
spiceprefix=""}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l273 lab=lsb}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l274 lab=vss}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l275 lab=xnpl1}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l276 lab=vss}
C {pfet.sym} 1000 1200 0 0 {name=Npdnl0 model=pmos_lvt l=20n nfin="8 $ 4x pull-up for a high crossing"
spiceprefix=""}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l277 lab=lsb}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l278 lab=vdd}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l279 lab=vhi}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l280 lab=xpnl0}
C {pfet.sym} 1200 1200 0 0 {name=Npenl0 model=pmos_lvt l=20n nfin="8 $ 4x pull-up for a high crossing"
spiceprefix=""}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l281 lab=c5}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l282 lab=vdd}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l283 lab=xpnl0}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l284 lab=gnl}
C {nfet.sym} 1400 1200 0 0 {name=Nnenl0 model=nmos_lvt l=20n nfin="2 $ drives the lsb switch gates"
spiceprefix=""}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l285 lab=signb}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l286 lab=vss}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l287 lab=gnl}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l288 lab=xnnl0}
C {nfet.sym} 0 1350 0 0 {name=Nndnl0 model=nmos_lvt l=20n nfin="2 $ drives the lsb switch gates"
spiceprefix=""}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l289 lab=lsb}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l290 lab=vss}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l291 lab=xnnl0}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l292 lab=vss}
C {pfet.sym} 200 1350 0 0 {name=Npdnl1 model=pmos_lvt l=20n nfin="8 $ 4x pull-up for a high crossing"
spiceprefix=""}
C {devices/lab_pin.sym} 180 1350 0 0 {name=l293 lab=lsbb}
C {devices/lab_pin.sym} 220 1350 0 0 {name=l294 lab=vdd}
C {devices/lab_pin.sym} 220 1320 0 0 {name=l295 lab=vhi}
C {devices/lab_pin.sym} 220 1380 0 0 {name=l296 lab=xpnl1}
C {pfet.sym} 400 1350 0 0 {name=Npenl1 model=pmos_lvt l=20n nfin="8 $ 4x pull-up for a high crossing"
spiceprefix=""}
C {devices/lab_pin.sym} 380 1350 0 0 {name=l297 lab=signb}
C {devices/lab_pin.sym} 420 1350 0 0 {name=l298 lab=vdd}
C {devices/lab_pin.sym} 420 1320 0 0 {name=l299 lab=xpnl1}
C {devices/lab_pin.sym} 420 1380 0 0 {name=l300 lab=gnl}
C {nfet.sym} 600 1350 0 0 {name=Nnenl1 model=nmos_lvt l=20n nfin="2 $ drives the lsb switch gates"
spiceprefix=""}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l301 lab=c5}
C {devices/lab_pin.sym} 620 1350 0 0 {name=l302 lab=vss}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l303 lab=gnl}
C {devices/lab_pin.sym} 620 1380 0 0 {name=l304 lab=xnnl1}
C {nfet.sym} 800 1350 0 0 {name=Nndnl1 model=nmos_lvt l=20n nfin="2 $ drives the lsb switch gates"
spiceprefix=""}
C {devices/lab_pin.sym} 780 1350 0 0 {name=l305 lab=lsbb}
C {devices/lab_pin.sym} 820 1350 0 0 {name=l306 lab=vss}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l307 lab=xnnl1}
C {devices/lab_pin.sym} 820 1380 0 0 {name=l308 lab=vss}
C {devices/capa.sym} 0 1650 0 0 {name=Cvb value="\{50f*cspread\}"}
C {devices/lab_pin.sym} 0 1620 0 0 {name=l309 lab=vb}
C {devices/lab_pin.sym} 0 1680 0 0 {name=l310 lab=vss}
C {devices/capa.sym} 120 1650 0 0 {name=Chi value="\{300f*cspread\}"}
C {devices/lab_pin.sym} 120 1620 0 0 {name=l311 lab=vhi}
C {devices/lab_pin.sym} 120 1680 0 0 {name=l312 lab=vss}
C {devices/capa.sym} 240 1650 0 0 {name=Cw_en0 value="\{cwire\}"}
C {devices/lab_pin.sym} 240 1620 0 0 {name=l313 lab=en0}
C {devices/lab_pin.sym} 240 1680 0 0 {name=l314 lab=vss}
C {devices/capa.sym} 360 1650 0 0 {name=Cw_en1 value="\{cwire\}"}
C {devices/lab_pin.sym} 360 1620 0 0 {name=l315 lab=en1}
C {devices/lab_pin.sym} 360 1680 0 0 {name=l316 lab=vss}
C {devices/capa.sym} 480 1650 0 0 {name=Cw_en2 value="\{cwire\}"}
C {devices/lab_pin.sym} 480 1620 0 0 {name=l317 lab=en2}
C {devices/lab_pin.sym} 480 1680 0 0 {name=l318 lab=vss}
C {devices/capa.sym} 600 1650 0 0 {name=Cw_en3 value="\{cwire\}"}
C {devices/lab_pin.sym} 600 1620 0 0 {name=l319 lab=en3}
C {devices/lab_pin.sym} 600 1680 0 0 {name=l320 lab=vss}
C {devices/capa.sym} 720 1650 0 0 {name=Cw_en4 value="\{cwire\}"}
C {devices/lab_pin.sym} 720 1620 0 0 {name=l321 lab=en4}
C {devices/lab_pin.sym} 720 1680 0 0 {name=l322 lab=vss}
C {devices/capa.sym} 840 1650 0 0 {name=Cw_gnl value="\{cwire\}"}
C {devices/lab_pin.sym} 840 1620 0 0 {name=l323 lab=gnl}
C {devices/lab_pin.sym} 840 1680 0 0 {name=l324 lab=vss}
C {devices/capa.sym} 960 1650 0 0 {name=Cw_gnm value="\{cwire\}"}
C {devices/lab_pin.sym} 960 1620 0 0 {name=l325 lab=gnm}
C {devices/lab_pin.sym} 960 1680 0 0 {name=l326 lab=vss}
C {devices/capa.sym} 1080 1650 0 0 {name=Cw_gpl value="\{cwire\}"}
C {devices/lab_pin.sym} 1080 1620 0 0 {name=l327 lab=gpl}
C {devices/lab_pin.sym} 1080 1680 0 0 {name=l328 lab=vss}
C {devices/capa.sym} 1200 1650 0 0 {name=Cw_gpm value="\{cwire\}"}
C {devices/lab_pin.sym} 1200 1620 0 0 {name=l329 lab=gpm}
C {devices/lab_pin.sym} 1200 1680 0 0 {name=l330 lab=vss}
C {devices/capa.sym} 1320 1650 0 0 {name=Cw_pref value="\{cwire\}"}
C {devices/lab_pin.sym} 1320 1620 0 0 {name=l331 lab=pref}
C {devices/lab_pin.sym} 1320 1680 0 0 {name=l332 lab=vss}
C {devices/capa.sym} 0 1770 0 0 {name=Cw_signb value="\{cwire\}"}
C {devices/lab_pin.sym} 0 1740 0 0 {name=l333 lab=signb}
C {devices/lab_pin.sym} 0 1800 0 0 {name=l334 lab=vss}
C {devices/capa.sym} 120 1770 0 0 {name=Cw_tl0 value="\{cwire\}"}
C {devices/lab_pin.sym} 120 1740 0 0 {name=l335 lab=tl0}
C {devices/lab_pin.sym} 120 1800 0 0 {name=l336 lab=vss}
C {devices/capa.sym} 240 1770 0 0 {name=Cw_tl1 value="\{cwire\}"}
C {devices/lab_pin.sym} 240 1740 0 0 {name=l337 lab=tl1}
C {devices/lab_pin.sym} 240 1800 0 0 {name=l338 lab=vss}
C {devices/capa.sym} 360 1770 0 0 {name=Cw_tl2 value="\{cwire\}"}
C {devices/lab_pin.sym} 360 1740 0 0 {name=l339 lab=tl2}
C {devices/lab_pin.sym} 360 1800 0 0 {name=l340 lab=vss}
C {devices/capa.sym} 480 1770 0 0 {name=Cw_tl3 value="\{cwire\}"}
C {devices/lab_pin.sym} 480 1740 0 0 {name=l341 lab=tl3}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l342 lab=vss}
C {devices/capa.sym} 600 1770 0 0 {name=Cw_tl4 value="\{cwire\}"}
C {devices/lab_pin.sym} 600 1740 0 0 {name=l343 lab=tl4}
C {devices/lab_pin.sym} 600 1800 0 0 {name=l344 lab=vss}
C {devices/capa.sym} 720 1770 0 0 {name=Cw_tm0 value="\{cwire\}"}
C {devices/lab_pin.sym} 720 1740 0 0 {name=l345 lab=tm0}
C {devices/lab_pin.sym} 720 1800 0 0 {name=l346 lab=vss}
C {devices/capa.sym} 840 1770 0 0 {name=Cw_tm1 value="\{cwire\}"}
C {devices/lab_pin.sym} 840 1740 0 0 {name=l347 lab=tm1}
C {devices/lab_pin.sym} 840 1800 0 0 {name=l348 lab=vss}
C {devices/capa.sym} 960 1770 0 0 {name=Cw_tm2 value="\{cwire\}"}
C {devices/lab_pin.sym} 960 1740 0 0 {name=l349 lab=tm2}
C {devices/lab_pin.sym} 960 1800 0 0 {name=l350 lab=vss}
C {devices/capa.sym} 1080 1770 0 0 {name=Cw_tm3 value="\{cwire\}"}
C {devices/lab_pin.sym} 1080 1740 0 0 {name=l351 lab=tm3}
C {devices/lab_pin.sym} 1080 1800 0 0 {name=l352 lab=vss}
C {devices/capa.sym} 1200 1770 0 0 {name=Cw_tm4 value="\{cwire\}"}
C {devices/lab_pin.sym} 1200 1740 0 0 {name=l353 lab=tm4}
C {devices/lab_pin.sym} 1200 1800 0 0 {name=l354 lab=vss}
C {devices/capa.sym} 1320 1770 0 0 {name=Cw_vb value="\{cwire\}"}
C {devices/lab_pin.sym} 1320 1740 0 0 {name=l355 lab=vb}
C {devices/lab_pin.sym} 1320 1800 0 0 {name=l356 lab=vss}
C {devices/capa.sym} 0 1890 0 0 {name=Cw_ven value="\{cwire\}"}
C {devices/lab_pin.sym} 0 1860 0 0 {name=l357 lab=ven}
C {devices/lab_pin.sym} 0 1920 0 0 {name=l358 lab=vss}
C {devices/capa.sym} 120 1890 0 0 {name=Cw_vhi value="\{cwire\}"}
C {devices/lab_pin.sym} 120 1860 0 0 {name=l359 lab=vhi}
C {devices/lab_pin.sym} 120 1920 0 0 {name=l360 lab=vss}
C {devices/capa.sym} 240 1890 0 0 {name=Cw_vmid value="\{cwire\}"}
C {devices/lab_pin.sym} 240 1860 0 0 {name=l361 lab=vmid}
C {devices/lab_pin.sym} 240 1920 0 0 {name=l362 lab=vss}
C {devices/capa.sym} 360 1890 0 0 {name=Cw_xnnl0 value="\{cwire\}"}
C {devices/lab_pin.sym} 360 1860 0 0 {name=l363 lab=xnnl0}
C {devices/lab_pin.sym} 360 1920 0 0 {name=l364 lab=vss}
C {devices/capa.sym} 480 1890 0 0 {name=Cw_xnnl1 value="\{cwire\}"}
C {devices/lab_pin.sym} 480 1860 0 0 {name=l365 lab=xnnl1}
C {devices/lab_pin.sym} 480 1920 0 0 {name=l366 lab=vss}
C {devices/capa.sym} 600 1890 0 0 {name=Cw_xnnm0 value="\{cwire\}"}
C {devices/lab_pin.sym} 600 1860 0 0 {name=l367 lab=xnnm0}
C {devices/lab_pin.sym} 600 1920 0 0 {name=l368 lab=vss}
C {devices/capa.sym} 720 1890 0 0 {name=Cw_xnnm1 value="\{cwire\}"}
C {devices/lab_pin.sym} 720 1860 0 0 {name=l369 lab=xnnm1}
C {devices/lab_pin.sym} 720 1920 0 0 {name=l370 lab=vss}
C {devices/capa.sym} 840 1890 0 0 {name=Cw_xnpl0 value="\{cwire\}"}
C {devices/lab_pin.sym} 840 1860 0 0 {name=l371 lab=xnpl0}
C {devices/lab_pin.sym} 840 1920 0 0 {name=l372 lab=vss}
C {devices/capa.sym} 960 1890 0 0 {name=Cw_xnpl1 value="\{cwire\}"}
C {devices/lab_pin.sym} 960 1860 0 0 {name=l373 lab=xnpl1}
C {devices/lab_pin.sym} 960 1920 0 0 {name=l374 lab=vss}
C {devices/capa.sym} 1080 1890 0 0 {name=Cw_xnpm0 value="\{cwire\}"}
C {devices/lab_pin.sym} 1080 1860 0 0 {name=l375 lab=xnpm0}
C {devices/lab_pin.sym} 1080 1920 0 0 {name=l376 lab=vss}
C {devices/capa.sym} 1200 1890 0 0 {name=Cw_xnpm1 value="\{cwire\}"}
C {devices/lab_pin.sym} 1200 1860 0 0 {name=l377 lab=xnpm1}
C {devices/lab_pin.sym} 1200 1920 0 0 {name=l378 lab=vss}
C {devices/capa.sym} 1320 1890 0 0 {name=Cw_xpnl0 value="\{cwire\}"}
C {devices/lab_pin.sym} 1320 1860 0 0 {name=l379 lab=xpnl0}
C {devices/lab_pin.sym} 1320 1920 0 0 {name=l380 lab=vss}
C {devices/capa.sym} 0 2010 0 0 {name=Cw_xpnl1 value="\{cwire\}"}
C {devices/lab_pin.sym} 0 1980 0 0 {name=l381 lab=xpnl1}
C {devices/lab_pin.sym} 0 2040 0 0 {name=l382 lab=vss}
C {devices/capa.sym} 120 2010 0 0 {name=Cw_xpnm0 value="\{cwire\}"}
C {devices/lab_pin.sym} 120 1980 0 0 {name=l383 lab=xpnm0}
C {devices/lab_pin.sym} 120 2040 0 0 {name=l384 lab=vss}
C {devices/capa.sym} 240 2010 0 0 {name=Cw_xpnm1 value="\{cwire\}"}
C {devices/lab_pin.sym} 240 1980 0 0 {name=l385 lab=xpnm1}
C {devices/lab_pin.sym} 240 2040 0 0 {name=l386 lab=vss}
C {devices/capa.sym} 360 2010 0 0 {name=Cw_xppl0 value="\{cwire\}"}
C {devices/lab_pin.sym} 360 1980 0 0 {name=l387 lab=xppl0}
C {devices/lab_pin.sym} 360 2040 0 0 {name=l388 lab=vss}
C {devices/capa.sym} 480 2010 0 0 {name=Cw_xppl1 value="\{cwire\}"}
C {devices/lab_pin.sym} 480 1980 0 0 {name=l389 lab=xppl1}
C {devices/lab_pin.sym} 480 2040 0 0 {name=l390 lab=vss}
C {devices/capa.sym} 600 2010 0 0 {name=Cw_xppm0 value="\{cwire\}"}
C {devices/lab_pin.sym} 600 1980 0 0 {name=l391 lab=xppm0}
C {devices/lab_pin.sym} 600 2040 0 0 {name=l392 lab=vss}
C {devices/capa.sym} 720 2010 0 0 {name=Cw_xppm1 value="\{cwire\}"}
C {devices/lab_pin.sym} 720 1980 0 0 {name=l393 lab=xppm1}
C {devices/lab_pin.sym} 720 2040 0 0 {name=l394 lab=vss}
