.subckt sst_driver msb msbb lsb lsbb outp outn vdd vss
* msb and lsb segments of outp
Nmpp0 mp1 msb vdd vdd pmos_lvt l=20n nfin=4 $ input stage, under 1 fF on the mux
Nmpn0 mp1 msb vss vss nmos_lvt l=20n nfin=4 $ input stage, under 1 fF on the mux
Nmpp1 mp2 mp1 vdd vdd pmos_lvt l=20n nfin=20 $ fanout of four
Nmpn1 mp2 mp1 vss vss nmos_lvt l=20n nfin=16 $ fanout of four
Nmpp2 mp3 mp2 vdd vdd pmos_lvt l=20n nfin=96 $ fanout of four into the segment
Nmpn2 mp3 mp2 vss vss nmos_lvt l=20n nfin=72 $ fanout of four into the segment
Nmpp3 smp mp3 vdd vdd pmos_lvt l=20n nfin=448 $ on-resistance near 30 % of the segment
Nmpn3 smp mp3 vss vss nmos_lvt l=20n nfin=320 $ on-resistance near 30 % of the segment
Nlpp0 lp1 lsb vdd vdd pmos_lvt l=20n nfin=2 $ input stage, under 1 fF on the mux
Nlpn0 lp1 lsb vss vss nmos_lvt l=20n nfin=2 $ input stage, under 1 fF on the mux
Nlpp1 lp2 lp1 vdd vdd pmos_lvt l=20n nfin=10 $ fanout of four
Nlpn1 lp2 lp1 vss vss nmos_lvt l=20n nfin=8 $ fanout of four
Nlpp2 lp3 lp2 vdd vdd pmos_lvt l=20n nfin=48 $ fanout of four into the segment
Nlpn2 lp3 lp2 vss vss nmos_lvt l=20n nfin=36 $ fanout of four into the segment
Nlpp3 slp lp3 vdd vdd pmos_lvt l=20n nfin=224 $ on-resistance near 30 % of the segment
Nlpn3 slp lp3 vss vss nmos_lvt l=20n nfin=160 $ on-resistance near 30 % of the segment
Rmp smp outp {40.6*rspread}
Rlp slp outp {81.2*rspread}
* split segments hold about a third of the conductance at fixed opposite
* states, so the swing drops to 0.45 Vppd while the impedance stays 25 ohm
Nphi shp vss vdd vdd pmos_lvt l=20n nfin=184 $ split half held high
Nplo skp vdd vss vss nmos_lvt l=20n nfin=136 $ split half held low
Rhp shp outp {85*rspread}
Rkp skp outp {85*rspread}
* msb and lsb segments of outn
Nmnp0 mn1 msbb vdd vdd pmos_lvt l=20n nfin=4 $ input stage, under 1 fF on the mux
Nmnn0 mn1 msbb vss vss nmos_lvt l=20n nfin=4 $ input stage, under 1 fF on the mux
Nmnp1 mn2 mn1 vdd vdd pmos_lvt l=20n nfin=20 $ fanout of four
Nmnn1 mn2 mn1 vss vss nmos_lvt l=20n nfin=16 $ fanout of four
Nmnp2 mn3 mn2 vdd vdd pmos_lvt l=20n nfin=96 $ fanout of four into the segment
Nmnn2 mn3 mn2 vss vss nmos_lvt l=20n nfin=72 $ fanout of four into the segment
Nmnp3 smn mn3 vdd vdd pmos_lvt l=20n nfin=448 $ on-resistance near 30 % of the segment
Nmnn3 smn mn3 vss vss nmos_lvt l=20n nfin=320 $ on-resistance near 30 % of the segment
Nlnp0 ln1 lsbb vdd vdd pmos_lvt l=20n nfin=2 $ input stage, under 1 fF on the mux
Nlnn0 ln1 lsbb vss vss nmos_lvt l=20n nfin=2 $ input stage, under 1 fF on the mux
Nlnp1 ln2 ln1 vdd vdd pmos_lvt l=20n nfin=10 $ fanout of four
Nlnn1 ln2 ln1 vss vss nmos_lvt l=20n nfin=8 $ fanout of four
Nlnp2 ln3 ln2 vdd vdd pmos_lvt l=20n nfin=48 $ fanout of four into the segment
Nlnn2 ln3 ln2 vss vss nmos_lvt l=20n nfin=36 $ fanout of four into the segment
Nlnp3 sln ln3 vdd vdd pmos_lvt l=20n nfin=224 $ on-resistance near 30 % of the segment
Nlnn3 sln ln3 vss vss nmos_lvt l=20n nfin=160 $ on-resistance near 30 % of the segment
Rmn smn outn {40.6*rspread}
Rln sln outn {81.2*rspread}
Nnhi shn vss vdd vdd pmos_lvt l=20n nfin=184 $ split half held high
Nnlo skn vdd vss vss nmos_lvt l=20n nfin=136 $ split half held low
Rhn shn outn {85*rspread}
Rkn skn outn {85*rspread}
Cw_ln1 ln1 vss {cwire}
Cw_ln2 ln2 vss {cwire}
Cw_ln3 ln3 vss {cwire}
Cw_lp1 lp1 vss {cwire}
Cw_lp2 lp2 vss {cwire}
Cw_lp3 lp3 vss {cwire}
Cw_mn1 mn1 vss {cwire}
Cw_mn2 mn2 vss {cwire}
Cw_mn3 mn3 vss {cwire}
Cw_mp1 mp1 vss {cwire}
Cw_mp2 mp2 vss {cwire}
Cw_mp3 mp3 vss {cwire}
Cw_shn shn vss {cwire}
Cw_shp shp vss {cwire}
Cw_skn skn vss {cwire}
Cw_skp skp vss {cwire}
Cw_sln sln vss {cwire}
Cw_slp slp vss {cwire}
Cw_smn smn vss {cwire}
Cw_smp smp vss {cwire}
.ends
