v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=ck}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=ckb}
C {devices/opin.sym} 300 120 0 0 {name=p4 lab=q}
C {devices/iopin.sym} 300 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 300 200 0 0 {name=p6 lab=vss}
C {nfet.sym} 0 200 0 0 {name=Nntin model=nmos_lvt l=20n nfin="1 $ one fin, the smallest load on the 8 GHz clocks"
spiceprefix=""}
C {devices/lab_pin.sym} -20 200 0 0 {name=l1 lab=ckb}
C {devices/lab_pin.sym} 20 200 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 170 0 0 {name=l3 lab=d}
C {devices/lab_pin.sym} 20 230 0 0 {name=l4 lab=m}
C {pfet.sym} 200 200 0 0 {name=Nptin model=pmos_lvt l=20n nfin="1 $ one fin, the smallest load on the 8 GHz clocks"
spiceprefix=""}
C {devices/lab_pin.sym} 180 200 0 0 {name=l5 lab=ck}
C {devices/lab_pin.sym} 220 200 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 170 0 0 {name=l7 lab=m}
C {devices/lab_pin.sym} 220 230 0 0 {name=l8 lab=d}
C {pfet.sym} 400 200 0 0 {name=Npm model=pmos_lvt l=20n nfin="1 $ drives one pass gate"
spiceprefix=""}
C {devices/lab_pin.sym} 380 200 0 0 {name=l9 lab=m}
C {devices/lab_pin.sym} 420 200 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 170 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 230 0 0 {name=l12 lab=mb}
C {nfet.sym} 600 200 0 0 {name=Nnm model=nmos_lvt l=20n nfin="1 $ drives one pass gate"
spiceprefix=""}
C {devices/lab_pin.sym} 580 200 0 0 {name=l13 lab=m}
C {devices/lab_pin.sym} 620 200 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 620 170 0 0 {name=l15 lab=mb}
C {devices/lab_pin.sym} 620 230 0 0 {name=l16 lab=vss}
C {pfet.sym} 800 200 0 0 {name=Npmf model=pmos_lvt l=20n nfin="1 $ keeper, one fin is enough for a static hold"
spiceprefix=""}
C {devices/lab_pin.sym} 780 200 0 0 {name=l17 lab=mb}
C {devices/lab_pin.sym} 820 200 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 820 170 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 230 0 0 {name=l20 lab=mf}
C {nfet.sym} 1000 200 0 0 {name=Nnmf model=nmos_lvt l=20n nfin="1 $ keeper, one fin is enough for a static hold"
spiceprefix=""}
C {devices/lab_pin.sym} 980 200 0 0 {name=l21 lab=mb}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l23 lab=mf}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l24 lab=vss}
C {nfet.sym} 0 360 0 0 {name=Nntmf model=nmos_lvt l=20n nfin="1 $ keeper, one fin is enough for a static hold"
spiceprefix=""}
C {devices/lab_pin.sym} -20 360 0 0 {name=l25 lab=ck}
C {devices/lab_pin.sym} 20 360 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=mf}
C {devices/lab_pin.sym} 20 390 0 0 {name=l28 lab=m}
C {pfet.sym} 200 360 0 0 {name=Nptmf model=pmos_lvt l=20n nfin="1 $ keeper, one fin is enough for a static hold"
spiceprefix=""}
C {devices/lab_pin.sym} 180 360 0 0 {name=l29 lab=ckb}
C {devices/lab_pin.sym} 220 360 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 220 330 0 0 {name=l31 lab=m}
C {devices/lab_pin.sym} 220 390 0 0 {name=l32 lab=mf}
C {nfet.sym} 400 360 0 0 {name=Nnts model=nmos_lvt l=20n nfin="1 $ one fin, the smallest load on the 8 GHz clocks"
spiceprefix=""}
C {devices/lab_pin.sym} 380 360 0 0 {name=l33 lab=ck}
C {devices/lab_pin.sym} 420 360 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 420 330 0 0 {name=l35 lab=mb}
C {devices/lab_pin.sym} 420 390 0 0 {name=l36 lab=s}
C {pfet.sym} 600 360 0 0 {name=Npts model=pmos_lvt l=20n nfin="1 $ one fin, the smallest load on the 8 GHz clocks"
spiceprefix=""}
C {devices/lab_pin.sym} 580 360 0 0 {name=l37 lab=ckb}
C {devices/lab_pin.sym} 620 360 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 620 330 0 0 {name=l39 lab=s}
C {devices/lab_pin.sym} 620 390 0 0 {name=l40 lab=mb}
C {pfet.sym} 800 360 0 0 {name=Npq model=pmos_lvt l=20n nfin="1 $ drives the next flop"
spiceprefix=""}
C {devices/lab_pin.sym} 780 360 0 0 {name=l41 lab=s}
C {devices/lab_pin.sym} 820 360 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 820 330 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 820 390 0 0 {name=l44 lab=q}
C {nfet.sym} 1000 360 0 0 {name=Nnq model=nmos_lvt l=20n nfin="1 $ drives the next flop"
spiceprefix=""}
C {devices/lab_pin.sym} 980 360 0 0 {name=l45 lab=s}
C {devices/lab_pin.sym} 1020 360 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l47 lab=q}
C {devices/lab_pin.sym} 1020 390 0 0 {name=l48 lab=vss}
C {pfet.sym} 0 520 0 0 {name=Npsf model=pmos_lvt l=20n nfin="1 $ keeper, one fin is enough for a static hold"
spiceprefix=""}
C {devices/lab_pin.sym} -20 520 0 0 {name=l49 lab=q}
C {devices/lab_pin.sym} 20 520 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 20 490 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 550 0 0 {name=l52 lab=sf}
C {nfet.sym} 200 520 0 0 {name=Nnsf model=nmos_lvt l=20n nfin="1 $ keeper, one fin is enough for a static hold"
spiceprefix=""}
C {devices/lab_pin.sym} 180 520 0 0 {name=l53 lab=q}
C {devices/lab_pin.sym} 220 520 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 220 490 0 0 {name=l55 lab=sf}
C {devices/lab_pin.sym} 220 550 0 0 {name=l56 lab=vss}
C {nfet.sym} 400 520 0 0 {name=Nntsf model=nmos_lvt l=20n nfin="1 $ keeper, one fin is enough for a static hold"
spiceprefix=""}
C {devices/lab_pin.sym} 380 520 0 0 {name=l57 lab=ckb}
C {devices/lab_pin.sym} 420 520 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 420 490 0 0 {name=l59 lab=sf}
C {devices/lab_pin.sym} 420 550 0 0 {name=l60 lab=s}
C {pfet.sym} 600 520 0 0 {name=Nptsf model=pmos_lvt l=20n nfin="1 $ keeper, one fin is enough for a static hold"
spiceprefix=""}
C {devices/lab_pin.sym} 580 520 0 0 {name=l61 lab=ck}
C {devices/lab_pin.sym} 620 520 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 620 490 0 0 {name=l63 lab=s}
C {devices/lab_pin.sym} 620 550 0 0 {name=l64 lab=sf}
C {devices/capa.sym} 800 520 0 0 {name=Cw_m value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 800 490 0 0 {name=l65 lab=m}
C {devices/lab_pin.sym} 800 550 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 1000 520 0 0 {name=Cw_mb value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 1000 490 0 0 {name=l67 lab=mb}
C {devices/lab_pin.sym} 1000 550 0 0 {name=l68 lab=vss}
C {devices/capa.sym} 0 680 0 0 {name=Cw_mf value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 0 650 0 0 {name=l69 lab=mf}
C {devices/lab_pin.sym} 0 710 0 0 {name=l70 lab=vss}
C {devices/capa.sym} 200 680 0 0 {name=Cw_s value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 200 650 0 0 {name=l71 lab=s}
C {devices/lab_pin.sym} 200 710 0 0 {name=l72 lab=vss}
C {devices/capa.sym} 400 680 0 0 {name=Cw_sf value="\{cwire\}" m=1}
C {devices/lab_pin.sym} 400 650 0 0 {name=l73 lab=sf}
C {devices/lab_pin.sym} 400 710 0 0 {name=l74 lab=vss}
