.subckt thr_dac c0 c1 c2 c3 c4 c5 c6 c7 thp thn nb_thr vdd vss

* load
Rp thp vdd {1.93k*rspread} $ 3.0 mV per code on the pair at tt, 2 mV at the slicer input at ss_cold
Rn thn vdd {1.93k*rspread} $ 3.0 mV per code on the pair at tt, 2 mV at the slicer input at ss_cold
Cp thp vss {50f*cspread} $ holds off slicer kickback and settles in under 1 ns
Cn thn vss {50f*cspread} $ holds off slicer kickback and settles in under 1 ns

* common mode
Nbasep thp nb_thr vss vss nmos_lvt l=300n nfin=18 $ with the code current, puts the common mode near vdd - 0.22 V
Nbasen thn nb_thr vss vss nmos_lvt l=300n nfin=18 $ with the code current, puts the common mode near vdd - 0.22 V

* sign swap
xswap c7 onbus offbus thp thn vdd vss thr_dac_steer

* half scale on the on bus
Nfix fix nb_thr vss vss nmos_lvt l=200n nfin=127 $ 127 units, the sum of the bit weights
Rfix onbus fix {97*rspread} $ drops what the off switches drop, so code 0 balances at every corner

* bits, nmos to the on bus and pmos to the off bus
Nsrc0 tail0 nb_thr vss vss nmos_lvt l=200n nfin=1 $ fins follow the weight, one 200 nm fin carries the 0.76 uA unit
Non0 onbus c0 tail0 vss nmos_lvt l=20n nfin=1 $ fins follow the weight so every tail sits at the same voltage
Npoff0 tail0 c0 offbus vdd pmos_lvt l=20n nfin=1 $ one fin a unit keeps the off bus as light as the on bus, so kickback stays balanced
Nsrc1 tail1 nb_thr vss vss nmos_lvt l=200n nfin=2 $ fins follow the weight, one 200 nm fin carries the 0.76 uA unit
Non1 onbus c1 tail1 vss nmos_lvt l=20n nfin=2 $ fins follow the weight so every tail sits at the same voltage
Npoff1 tail1 c1 offbus vdd pmos_lvt l=20n nfin=2 $ one fin a unit keeps the off bus as light as the on bus, so kickback stays balanced
Nsrc2 tail2 nb_thr vss vss nmos_lvt l=200n nfin=4 $ fins follow the weight, one 200 nm fin carries the 0.76 uA unit
Non2 onbus c2 tail2 vss nmos_lvt l=20n nfin=4 $ fins follow the weight so every tail sits at the same voltage
Npoff2 tail2 c2 offbus vdd pmos_lvt l=20n nfin=4 $ one fin a unit keeps the off bus as light as the on bus, so kickback stays balanced
Nsrc3 tail3 nb_thr vss vss nmos_lvt l=200n nfin=8 $ fins follow the weight, one 200 nm fin carries the 0.76 uA unit
Non3 onbus c3 tail3 vss nmos_lvt l=20n nfin=8 $ fins follow the weight so every tail sits at the same voltage
Npoff3 tail3 c3 offbus vdd pmos_lvt l=20n nfin=8 $ one fin a unit keeps the off bus as light as the on bus, so kickback stays balanced
Nsrc4 tail4 nb_thr vss vss nmos_lvt l=200n nfin=16 $ fins follow the weight, one 200 nm fin carries the 0.76 uA unit
Non4 onbus c4 tail4 vss nmos_lvt l=20n nfin=16 $ fins follow the weight so every tail sits at the same voltage
Npoff4 tail4 c4 offbus vdd pmos_lvt l=20n nfin=16 $ one fin a unit keeps the off bus as light as the on bus, so kickback stays balanced
Nsrc5 tail5 nb_thr vss vss nmos_lvt l=200n nfin=32 $ fins follow the weight, one 200 nm fin carries the 0.76 uA unit
Non5 onbus c5 tail5 vss nmos_lvt l=20n nfin=32 $ fins follow the weight so every tail sits at the same voltage
Npoff5 tail5 c5 offbus vdd pmos_lvt l=20n nfin=32 $ one fin a unit keeps the off bus as light as the on bus, so kickback stays balanced
Nsrc6 tail6 nb_thr vss vss nmos_lvt l=200n nfin=64 $ fins follow the weight, one 200 nm fin carries the 0.76 uA unit
Non6 onbus c6 tail6 vss nmos_lvt l=20n nfin=64 $ fins follow the weight so every tail sits at the same voltage
Npoff6 tail6 c6 offbus vdd pmos_lvt l=20n nfin=64 $ one fin a unit keeps the off bus as light as the on bus, so kickback stays balanced

Cw_onbus onbus vss {cwire}
Cw_offbus offbus vss {cwire}
Cw_fix fix vss {cwire}
Cw_tail0 tail0 vss {cwire}
Cw_tail1 tail1 vss {cwire}
Cw_tail2 tail2 vss {cwire}
Cw_tail3 tail3 vss {cwire}
Cw_tail4 tail4 vss {cwire}
Cw_tail5 tail5 vss {cwire}
Cw_tail6 tail6 vss {cwire}
.ends
