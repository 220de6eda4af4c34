.subckt ctle inp inn long outp outn nb_ctle vdd vss

* peaking stage load
Rl1p m1p vdd {500*rspread} $ 0.45 mA drop puts the gain stage input near 0.48 V
Rl1n m1n vdd {500*rspread} $ 0.45 mA drop puts the gain stage input near 0.48 V

* input pair
Nip m1n inp s1p vss nmos_slvt l=20n nfin=80 $ low vgs keeps the tail in saturation under a 0.44 V input
Nin m1p inn s1n vss nmos_slvt l=20n nfin=80 $ low vgs keeps the tail in saturation under a 0.44 V input

* split tails, same fin density as the bias diode
Ntp s1p nb_ctle vss vss nmos_lvt l=20n nfin=90 $ 0.45 mA at 5 uA per fin
Ntn s1n nb_ctle vss vss nmos_lvt l=20n nfin=90 $ 0.45 mA at 5 uA per fin

* degeneration and short peaking
Rs s1p s1n {1500*rspread}
Rzs s1p zs {700*rspread}
Cs zs s1n {80f*cspread}

* long peaking
Rzlp s1p pzp {70*rspread}
Rzln s1n pzn {70*rspread}
Cpkp pzp pkp {175f*cspread}
Cpkn pzn pkn {175f*cspread}
Nsw pkp long pkn vss nmos_lvt l=20n nfin=48 $ about 120 ohm on, small beside the caps at 8 GHz
Rbp pkp vss {20k*rspread}
Rbn pkn vss {20k*rspread}

* gain stage
Rl2p outp vdd {330*rspread} $ keeps the slicer common mode at 0.45 V or more at ss
Rl2n outn vdd {330*rspread} $ keeps the slicer common mode at 0.45 V or more at ss
Ngp outn m1p s2p vss nmos_slvt l=20n nfin=160 $ low density for gm, its gate load is small beside the first stage
Ngn outp m1n s2n vss nmos_slvt l=20n nfin=160 $ low density for gm, its gate load is small beside the first stage
Nt2p s2p nb_ctle vss vss nmos_lvt l=20n nfin=120 $ 0.6 mA at 5 uA per fin, the larger share for the larger swing
Nt2n s2n nb_ctle vss vss nmos_lvt l=20n nfin=120 $ 0.6 mA at 5 uA per fin, the larger share for the larger swing
Rs2 s2p s2n {30*rspread}

Cw_m1p m1p vss {cwire}
Cw_m1n m1n vss {cwire}
Cw_s1p s1p vss {cwire}
Cw_s1n s1n vss {cwire}
Cw_zs zs vss {cwire}
Cw_pzp pzp vss {cwire}
Cw_pzn pzn vss {cwire}
Cw_pkp pkp vss {cwire}
Cw_pkn pkn vss {cwire}
Cw_s2p s2p vss {cwire}
Cw_s2n s2n vss {cwire}
.ends
