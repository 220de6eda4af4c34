.subckt ctle inp inn long outp outn nb_ctle vdd vss

* load
Rlp outp vdd {210*rspread} $ 1 mA drop puts output cm near 0.49 V
Rln outn vdd {210*rspread} $ 1 mA drop puts output cm near 0.49 V
Cop outp vss {20f*cspread} $ with the slicers, a pole near 20 GHz limits noise
Con outn vss {20f*cspread} $ with the slicers, a pole near 20 GHz limits noise

* input pair
Nip outn inp srcp vss nmos_slvt l=20n nfin=160 $ low vgs keeps 0.16 V on the tail
Nin outp inn srcn vss nmos_slvt l=20n nfin=160 $ low vgs keeps 0.16 V on the tail

* split tails
Ntp srcp nb_ctle vss vss nmos_lvt l=20n nfin=220 $ 1 mA from the 10 uA reference at 0.16 V vds
Ntn srcn nb_ctle vss vss nmos_lvt l=20n nfin=220 $ 1 mA from the 10 uA reference at 0.16 V vds

* degeneration and short peaking
Rs srcp srcn {400*rspread} $ sets dc gain near -1.7 dB
Rzs srcp zs {465*rspread} $ flattens the short boost above 8 GHz
Cs zs srcn {110f*cspread} $ zero for 2 dB at 8 GHz

* long peaking
Rzlp srcp pzp {35*rspread} $ with the switch, flattens the long boost above 8 GHz
Rzln srcn pzn {35*rspread} $ with the switch, flattens the long boost above 8 GHz
Cpkp pzp pkp {350f*cspread} $ two in series add the long zero
Cpkn pzn pkn {350f*cspread} $ two in series add the long zero
Nsw pkp long pkn vss nmos_lvt l=20n nfin=96 $ about 60 ohm on, small beside the caps at 8 GHz
Rbp pkp vss {20k*rspread} $ holds the switch at vss, far above the cap reactance
Rbn pkn vss {20k*rspread} $ holds the switch at vss, far above the cap reactance

Cw_srcp srcp vss {cwire}
Cw_srcn srcn vss {cwire}
Cw_zs zs vss {cwire}
Cw_pzp pzp vss {cwire}
Cw_pzn pzn vss {cwire}
Cw_pkp pkp vss {cwire}
Cw_pkn pkn vss {cwire}
.ends
