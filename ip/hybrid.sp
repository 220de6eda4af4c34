.subckt hybrid padp padn vsp vsn w0 w1 w2 w3 w4 w5 rp0 rp1 rp2 outp outn nb_hyb vdd vss

* sensing resistors
Rrp vsp padp {25*rspread}
Rrn vsn padn {25*rspread}

* vs pole match
* the ideal resistor carries the steady part of the pole and the fingers trim the rest, since the fingers spread far
* more than the resistor
* the network is an earlier 1k, 9.3 fF and 12 to 48 fins scaled by 0.3 with the vs dividers, which keeps its time
* constants
Rmp vsp vfp {300*rspread}
Rmn vsn vfn {300*rspread}
Cmp vfp vss {31f*cspread}
Cmn vfn vss {31f*cspread}
Xirp0 rp0 rpb0 vdd vss inv
Xirp1 rp1 rpb1 vdd vss inv
Xirp2 rp2 rpb2 vdd vss inv
Ntp0 vsp rpb0 vfp vdd pmos_lvt l=20n nfin=40 $ 510 ohm per side at tt, lsb of the pole trim
Ntn0 vsn rpb0 vfn vdd pmos_lvt l=20n nfin=40 $ 510 ohm per side at tt, lsb of the pole trim
Ntp1 vsp rpb1 vfp vdd pmos_lvt l=20n nfin=80 $ twice bit 0
Ntn1 vsn rpb1 vfn vdd pmos_lvt l=20n nfin=80 $ twice bit 0
Ntp2 vsp rpb2 vfp vdd pmos_lvt l=20n nfin=160 $ four times bit 0
Ntn2 vsn rpb2 vfn vdd pmos_lvt l=20n nfin=160 $ four times bit 0

* dividers, k = 0.35
* the low legs meet at vr, which carries no differential current, so it needs no low impedance and its own noise is
* common mode
* rvr puts the gate common mode near 0.49 V at tt and 0.46 V at the slow corners, which shares the headroom between
* pairs and tails at the trough of both waves
R1vp padp gvp {602*rspread} $ 210 ohm at the gate for a third of the earlier dividers' noise
R2vp gvp vr {324*rspread} $ 210 ohm at the gate for a third of the earlier dividers' noise
R1vn padn gvn {602*rspread} $ 210 ohm at the gate for a third of the earlier dividers' noise
R2vn gvn vr {324*rspread} $ 210 ohm at the gate for a third of the earlier dividers' noise
* the vs dividers are 1.38 times the v dividers, as the v pair carries 1.38 times the gate load, so both gate poles match
R1sp vfp gsp {831*rspread} $ 290 ohm at the gate, as the vs pair's lower gain allows more
R2sp gsp vr {447*rspread} $ 290 ohm at the gate, as the vs pair's lower gain allows more
R1sn vfn gsn {831*rspread} $ 290 ohm at the gate, as the vs pair's lower gain allows more
R2sn gsn vr {447*rspread} $ 290 ohm at the gate, as the vs pair's lower gain allows more
Rvr vdd vr {202*rspread}
Cvr vr vss {1p*cspread}

* miller neutralisation, equal to the pairs' gate-drain overlap
Cnvp gvp outp {4.4f*cspread}
Cnvn gvn outn {4.4f*cspread}
Cnsp gsp outn {3.1f*cspread}
Cnsn gsn outp {3.1f*cspread}

* tail bias
Nbm pbias nb_hyb vss vss nmos_lvt l=20n nfin=2 $ same diode as the bias output, 10 uA
Nbp pbias pbias vdd vdd pmos_lvt l=20n nfin=4 $ diode for the 10 uA copy
Nbq ntail pbias vdd vdd pmos_lvt l=20n nfin=3 $ 7.5 uA
Nbd ntail ntail vss vss nmos_lvt l=20n nfin=7 $ 1.07 uA per fin, the density of every tail

* v pair, base of 154 units of 3.2 uA
Nvbp outn gvp svbp vss nmos_lvt l=20n nfin=308 $ 2 fins a unit
Nvbn outp gvn svbn vss nmos_lvt l=20n nfin=308 $ 2 fins a unit
Rvb svbp svbn {364*rspread}
Ntvbp svbp ntail vss vss nmos_lvt l=20n nfin=462 $ 3 fins a unit, 494 uA
Ntvbn svbn ntail vss vss nmos_lvt l=20n nfin=462 $ 3 fins a unit, 494 uA

* v pair weight slices
* every slice drops 0.18 V across its degeneration, as the base and the vs pair do, so the weight follows the unit count
Xiw0 w0 wb0 vdd vss inv
Nsw0 ntail w0 gt0 vss nmos_lvt l=20n nfin=1 $ passes bias, carries no dc
Noff0 gt0 wb0 vss vss nmos_lvt l=20n nfin=1 $ holds the slice off
Nv0p outn gvp sv0p vss nmos_lvt l=20n nfin=2 $ 1 unit
Nv0n outp gvn sv0n vss nmos_lvt l=20n nfin=2 $ 1 unit
Rv0 sv0p sv0n {56000*rspread}
Ntv0p sv0p gt0 vss vss nmos_lvt l=20n nfin=3 $ 3.21 uA
Ntv0n sv0n gt0 vss vss nmos_lvt l=20n nfin=3 $ 3.21 uA
Xiw1 w1 wb1 vdd vss inv
Nsw1 ntail w1 gt1 vss nmos_lvt l=20n nfin=1 $ passes bias, carries no dc
Noff1 gt1 wb1 vss vss nmos_lvt l=20n nfin=1 $ holds the slice off
Nv1p outn gvp sv1p vss nmos_lvt l=20n nfin=4 $ 2 units
Nv1n outp gvn sv1n vss nmos_lvt l=20n nfin=4 $ 2 units
Rv1 sv1p sv1n {28000*rspread}
Ntv1p sv1p gt1 vss vss nmos_lvt l=20n nfin=6 $ 6.42 uA
Ntv1n sv1n gt1 vss vss nmos_lvt l=20n nfin=6 $ 6.42 uA
Xiw2 w2 wb2 vdd vss inv
Nsw2 ntail w2 gt2 vss nmos_lvt l=20n nfin=1 $ passes bias, carries no dc
Noff2 gt2 wb2 vss vss nmos_lvt l=20n nfin=1 $ holds the slice off
Nv2p outn gvp sv2p vss nmos_lvt l=20n nfin=8 $ 4 units
Nv2n outp gvn sv2n vss nmos_lvt l=20n nfin=8 $ 4 units
Rv2 sv2p sv2n {14000*rspread}
Ntv2p sv2p gt2 vss vss nmos_lvt l=20n nfin=12 $ 12.8 uA
Ntv2n sv2n gt2 vss vss nmos_lvt l=20n nfin=12 $ 12.8 uA
Xiw3 w3 wb3 vdd vss inv
Nsw3 ntail w3 gt3 vss nmos_lvt l=20n nfin=1 $ passes bias, carries no dc
Noff3 gt3 wb3 vss vss nmos_lvt l=20n nfin=1 $ holds the slice off
Nv3p outn gvp sv3p vss nmos_lvt l=20n nfin=16 $ 8 units
Nv3n outp gvn sv3n vss nmos_lvt l=20n nfin=16 $ 8 units
Rv3 sv3p sv3n {7000*rspread}
Ntv3p sv3p gt3 vss vss nmos_lvt l=20n nfin=24 $ 25.7 uA
Ntv3n sv3n gt3 vss vss nmos_lvt l=20n nfin=24 $ 25.7 uA
Xiw4 w4 wb4 vdd vss inv
Nsw4 ntail w4 gt4 vss nmos_lvt l=20n nfin=1 $ passes bias, carries no dc
Noff4 gt4 wb4 vss vss nmos_lvt l=20n nfin=1 $ holds the slice off
Nv4p outn gvp sv4p vss nmos_lvt l=20n nfin=32 $ 16 units
Nv4n outp gvn sv4n vss nmos_lvt l=20n nfin=32 $ 16 units
Rv4 sv4p sv4n {3500*rspread}
Ntv4p sv4p gt4 vss vss nmos_lvt l=20n nfin=48 $ 51.4 uA
Ntv4n sv4n gt4 vss vss nmos_lvt l=20n nfin=48 $ 51.4 uA
Xiw5 w5 wb5 vdd vss inv
Nsw5 ntail w5 gt5 vss nmos_lvt l=20n nfin=1 $ passes bias, carries no dc
Noff5 gt5 wb5 vss vss nmos_lvt l=20n nfin=1 $ holds the slice off
Nv5p outn gvp sv5p vss nmos_lvt l=20n nfin=64 $ 32 units
Nv5n outp gvn sv5n vss nmos_lvt l=20n nfin=64 $ 32 units
Rv5 sv5p sv5n {1750*rspread}
Ntv5p sv5p gt5 vss vss nmos_lvt l=20n nfin=96 $ 103 uA
Ntv5n sv5n gt5 vss vss nmos_lvt l=20n nfin=96 $ 103 uA

* vs pair, 134 units, so the weight runs from about 2.43 at code 0 to 3.43 at code 63
Nsp outp gsp ssp vss nmos_lvt l=20n nfin=268 $ 2 fins a unit
Nsn outn gsn ssn vss nmos_lvt l=20n nfin=268 $ 2 fins a unit
Rs ssp ssn {418*rspread}
Ntsp ssp ntail vss vss nmos_lvt l=20n nfin=402 $ 3 fins a unit, 430 uA
Ntsn ssn ntail vss vss nmos_lvt l=20n nfin=402 $ 3 fins a unit, 430 uA

* shared load
Rlp vdd outp {1k*rspread}
Rln vdd outn {1k*rspread}
Nlp outp pg vdd vdd pmos_lvt l=20n nfin=900 $ weak inversion keeps vdsat low, as 150 fins would halve the noise power but cost 73 mV of margin
Nln outn pg vdd vdd pmos_lvt l=20n nfin=900 $ weak inversion keeps vdsat low, as 150 fins would halve the noise power but cost 73 mV of margin

* cmfb, reference near 0.63 vdd
* nrf lifts the reference in weak inversion, about 18 mV more at ff_hot than at ss_hot, because the pairs' sources
* sit higher at the fast corner and the pairs need the higher output there to keep their margin
Rcp outp cm {8k*rspread}
Rcn outn cm {8k*rspread}
Rft vdd ref {19.25k*rspread}
Rfb ref vss {30.75k*rspread}
Nrf vdd vdd ref vss nmos_lvt l=20n nfin=3
Nct ta ntail vss vss nmos_lvt l=20n nfin=16 $ 20 uA tail
Nc1 cd cm ta vss nmos_lvt l=20n nfin=8 $ sense side, wide to keep the tail's margin at ss_cold
Nc2 pg ref ta vss nmos_lvt l=20n nfin=8 $ reference side
Ncd cd cd vdd vdd pmos_lvt l=20n nfin=4 $ mirror diode
Ncm pg cd vdd vdd pmos_lvt l=20n nfin=4 $ mirror output

Cw_vfp vfp vss {cwire}
Cw_vfn vfn vss {cwire}
Cw_rpb0 rpb0 vss {cwire}
Cw_rpb1 rpb1 vss {cwire}
Cw_rpb2 rpb2 vss {cwire}
Cw_gvp gvp vss {cwire}
Cw_gvn gvn vss {cwire}
Cw_gsp gsp vss {cwire}
Cw_gsn gsn vss {cwire}
Cw_vr vr vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_ntail ntail vss {cwire}
Cw_svbp svbp vss {cwire}
Cw_svbn svbn vss {cwire}
Cw_wb0 wb0 vss {cwire}
Cw_gt0 gt0 vss {cwire}
Cw_sv0p sv0p vss {cwire}
Cw_sv0n sv0n vss {cwire}
Cw_wb1 wb1 vss {cwire}
Cw_gt1 gt1 vss {cwire}
Cw_sv1p sv1p vss {cwire}
Cw_sv1n sv1n vss {cwire}
Cw_wb2 wb2 vss {cwire}
Cw_gt2 gt2 vss {cwire}
Cw_sv2p sv2p vss {cwire}
Cw_sv2n sv2n vss {cwire}
Cw_wb3 wb3 vss {cwire}
Cw_gt3 gt3 vss {cwire}
Cw_sv3p sv3p vss {cwire}
Cw_sv3n sv3n vss {cwire}
Cw_wb4 wb4 vss {cwire}
Cw_gt4 gt4 vss {cwire}
Cw_sv4p sv4p vss {cwire}
Cw_sv4n sv4n vss {cwire}
Cw_wb5 wb5 vss {cwire}
Cw_gt5 gt5 vss {cwire}
Cw_sv5p sv5p vss {cwire}
Cw_sv5n sv5n vss {cwire}
Cw_ssp ssp vss {cwire}
Cw_ssn ssn vss {cwire}
Cw_pg pg vss {cwire}
Cw_cm cm vss {cwire}
Cw_ref ref vss {cwire}
Cw_ta ta vss {cwire}
Cw_cd cd vss {cwire}
.ends
