.subckt ctle inp inn long outp outn nb_ctle vdd vss

* peaking stage load
Rl1p m1p vdd {410*rspread} $ held low for the input pair and gain stage margins at the hot corners
Rl1n m1n vdd {410*rspread} $ held low for the input pair and gain stage margins at the hot corners

* input pair
Nip m1n inp s1p vss nmos_slvt l=20n nfin=160 $ weak inversion, low vgs leaves the tail 47 mV at ss_hot
Nin m1p inn s1n vss nmos_slvt l=20n nfin=160 $ weak inversion, low vgs leaves the tail 47 mV at ss_hot

* split tails, same fin density as the bias diode
Ntp s1p nb_ctle vss vss nmos_lvt l=20n nfin=180 $ 0.46 mA at tt, 2.5 uA per fin for a low vdsat
Ntn s1n nb_ctle vss vss nmos_lvt l=20n nfin=180 $ 0.46 mA at tt, 2.5 uA per fin for a low vdsat

* degeneration and short peaking
Rs s1p s1n {700*rspread}
Rzs s1p zs {280*rspread}
Cs zs s1n {103f*cspread}

* long peaking
Rzlp s1p pzp {70*rspread}
Rzln s1n pzn {70*rspread}
Cpkp pzp pkp {175f*cspread}
Cpkn pzn pkn {175f*cspread}
Nsw pkp long pkn vss nmos_lvt l=20n nfin=48 $ about 120 ohm on, small beside the caps at 8 GHz
Rbp pkp vss {20k*rspread}
Rbn pkn vss {20k*rspread}

* gain stage
Rl2p outp vdd {310*rspread} $ slicer common mode 0.44 V at ss_hot, 0.48 V at ff_hot
Rl2n outn vdd {310*rspread} $ slicer common mode 0.44 V at ss_hot, 0.48 V at ff_hot
Ngp outn m1p s2p vss nmos_slvt l=20n nfin=140 $ 140 fins split the ss_hot headroom evenly with the tail, 46 mV each
Ngn outp m1n s2n vss nmos_slvt l=20n nfin=140 $ 140 fins split the ss_hot headroom evenly with the tail, 46 mV each
Nt2p s2p nb_ctle vss vss nmos_lvt l=20n nfin=240 $ 0.6 mA at tt, 46 mV of margin at ss_hot
Nt2n s2n nb_ctle vss vss nmos_lvt l=20n nfin=240 $ 0.6 mA at tt, 46 mV of margin at ss_hot
* light degeneration, since more costs the level spacing at ss_hot and ff_hot
Rs2 s2p s2n {45*rspread}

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
