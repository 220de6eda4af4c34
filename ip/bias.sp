.subckt bias iref nb_hyb nb_fir nb_ctle nb_thr nb_clk vdd vss
* reference input
Nin iref iref vss vss nmos_lvt l=20n nfin=2 $ same diode as every output
Cin iref vss {200f*cspread}
Nsink pgate iref vss vss nmos_lvt l=20n nfin=2 $ 1:1 copy into the pmos diode
Npd pgate pgate vdd vdd pmos_lvt l=20n nfin=2 $ pmos diode at 10 uA
Cpg pgate vdd {200f*cspread}

* one 10 uA copy per output diode
Nphyb nb_hyb pgate vdd vdd pmos_lvt l=20n nfin=2 $ 1:1 with the pmos diode
Nphir nb_fir pgate vdd vdd pmos_lvt l=20n nfin=2 $ 1:1 with the pmos diode
Npctl nb_ctle pgate vdd vdd pmos_lvt l=20n nfin=2 $ 1:1 with the pmos diode
Npthr nb_thr pgate vdd vdd pmos_lvt l=20n nfin=2 $ 1:1 with the pmos diode
Npclk nb_clk pgate vdd vdd pmos_lvt l=20n nfin=2 $ 1:1 with the pmos diode

* output diodes, each decoupled so that its block's kickback stays local
Ndhyb nb_hyb nb_hyb vss vss nmos_lvt l=20n nfin=2 $ interface diode, 10 uA
Ndfir nb_fir nb_fir vss vss nmos_lvt l=20n nfin=2 $ interface diode, 10 uA
Ndctl nb_ctle nb_ctle vss vss nmos_lvt l=20n nfin=2 $ interface diode, 10 uA
Ndthr nb_thr nb_thr vss vss nmos_lvt l=20n nfin=2 $ interface diode, 10 uA
Ndclk nb_clk nb_clk vss vss nmos_lvt l=20n nfin=2 $ interface diode, 10 uA
Chyb nb_hyb vss {1p*cspread}
Cfir nb_fir vss {1p*cspread}
Cctl nb_ctle vss {1p*cspread}
Cthr nb_thr vss {1p*cspread}
Cclk nb_clk vss {1p*cspread}

Cw_pgate pgate vss {cwire}
.ends
