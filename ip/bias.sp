.subckt bias iref nb_hyb nb_fir nb_ctle nb_thr nb_clk vdd vss
* reference input
Nin iref iref vss vss nmos_lvt l=20n nfin=2 $ same diode as every output
Cin iref vss {200f*cspread}
Nsink pgate iref vss vss nmos_lvt l=20n nfin=2 $ 1:1 copy into the pmos diode
Npd pgate pgate vdd vdd pmos_lvt l=20n nfin=2 $ pmos diode at 10 uA
Cpg pgate vdd {200f*cspread}

* reference copies for the fir and the clock receiver
Nphir nb_fir pgate vdd vdd pmos_lvt l=20n nfin=2 $ 1:1 with the pmos diode
Npclk nb_clk pgate vdd vdd pmos_lvt l=20n nfin=2 $ 1:1 with the pmos diode

* constant-gm cell
* gm of the 2-fin diode is set by Rg alone, so gm times any ideal resistor holds over temperature and spread
Ngd gd gd vss vss nmos_lvt l=20n nfin=2 $ the blocks' own diode, 10.1 uA at tt, gm times Rg 1.06
Ngk pcell gd gs vss nmos_lvt l=20n nfin=8 $ four times the diode
Rg gs vss {7.5k*rspread}
Npk pcell pcell vdd vdd pmos_lvt l=20n nfin=4 $ mirror diode of the cell
Npg gd pcell vdd vdd pmos_lvt l=20n nfin=4 $ 1:1 into the gm diode
Cpc pcell vdd {200f*cspread}

* start-up
* the weak pull-up holds st high only while the cell carries no current, so nsu then pulls the mirror on
Nsw st vss vdd vdd pmos_lvt l=200n nfin=1 $ weak pull-up, 7 uA into nss once the cell runs
Nss st gd vss vss nmos_lvt l=20n nfin=2 $ pulls st low as soon as the gm diode conducts
Nsu pcell st gd vss nmos_lvt l=20n nfin=2 $ off in operation, its gate sits below its source

* gm-tracking copies for the hybrid, the ctle and the threshold dacs
Nphyb nb_hyb pcell vdd vdd pmos_lvt l=20n nfin=4 $ 1:1 with the cell
Npctl nb_ctle pcell vdd vdd pmos_lvt l=20n nfin=4 $ 1:1 with the cell
Npthr nb_thr pcell vdd vdd pmos_lvt l=20n nfin=4 $ 1:1 with the cell

* output diodes, each decoupled so that its block's kickback stays local
Ndhyb nb_hyb nb_hyb vss vss nmos_lvt l=20n nfin=2 $ interface diode, 10 uA at tt
Ndfir nb_fir nb_fir vss vss nmos_lvt l=20n nfin=2 $ interface diode, 10 uA
Ndctl nb_ctle nb_ctle vss vss nmos_lvt l=20n nfin=4 $ 2.5 uA per fin, so the ctle tails run at a low vdsat
Ndthr nb_thr nb_thr vss vss nmos_lvt l=20n nfin=2 $ interface diode, 10 uA at tt
Ndclk nb_clk nb_clk vss vss nmos_lvt l=20n nfin=2 $ interface diode, 10 uA
Chyb nb_hyb vss {1p*cspread}
Cfir nb_fir vss {1p*cspread}
Cctl nb_ctle vss {1p*cspread}
Cthr nb_thr vss {1p*cspread}
Cclk nb_clk vss {1p*cspread}

Cw_pgate pgate vss {cwire}
Cw_pcell pcell vss {cwire}
Cw_gd gd vss {cwire}
Cw_gs gs vss {cwire}
Cw_st st vss {cwire}
.ends
