.subckt ser4 d0 d1 d2 d3 ck4_0 ck4_90 ck4_180 ck4_270 q qb r0 r1 r2 r3 vdd vss

* clock buffers, loaded alike on every phase
xc0 ck4_0 cb0 vdd vss inv
xc90 ck4_90 cb90 vdd vss inv
xc180 ck4_180 cb180 vdd vss inv
xc270 ck4_270 cb270 vdd vss inv
Npm0 cm0 cb0 vdd vdd pmos_lvt l=20n nfin=4 $ drives four nand3 gates
Nnm0 cm0 cb0 vss vss nmos_lvt l=20n nfin=4 $ drives four nand3 gates
Npm90 cm90 cb90 vdd vdd pmos_lvt l=20n nfin=4 $ drives four nand3 gates
Nnm90 cm90 cb90 vss vss nmos_lvt l=20n nfin=4 $ drives four nand3 gates
Npm180 cm180 cb180 vdd vdd pmos_lvt l=20n nfin=4 $ drives four nand3 gates
Nnm180 cm180 cb180 vss vss nmos_lvt l=20n nfin=4 $ drives four nand3 gates
Npm270 cm270 cb270 vdd vdd pmos_lvt l=20n nfin=4 $ drives four nand3 gates
Nnm270 cm270 cb270 vss vss nmos_lvt l=20n nfin=4 $ drives four nand3 gates
xf0 cb0 cf0 vdd vss inv
xf90 cb90 cf90 vdd vss inv
xf180 cb180 cf180 vdd vss inv
xf270 cb270 cf270 vdd vss inv

* word capture, bits 2 and 3 held a second time
xe0 d0 cf90 b0 b0b vdd vss ser_dff
xe1 d1 cf180 b1 b1b vdd vss ser_dff
xe2 d2 cf90 e2 e2b vdd vss ser_dff
xe3 d3 cf180 e3 e3b vdd vss ser_dff

* each bit is retimed one UI before its slot and holds for two UI after it, which the
* FIR streams at lags of 0 and 1 UI rely on
xb2 e2 cf270 b2 b2b vdd vss ser_dff
xb3 e3 cf0 b3 b3b vdd vss ser_dff

* slot gates, starting clock on top of the stack
xp0 cm180 cm90 b0 p0 vdd vss ser_nand3
xp1 cm270 cm180 b1 p1 vdd vss ser_nand3
xp2 cm0 cm270 b2 p2 vdd vss ser_nand3
xp3 cm90 cm0 b3 p3 vdd vss ser_nand3
xn0 cm180 cm90 b0b n0 vdd vss ser_nand3
xn1 cm270 cm180 b1b n1 vdd vss ser_nand3
xn2 cm0 cm270 b2b n2 vdd vss ser_nand3
xn3 cm90 cm0 b3b n3 vdd vss ser_nand3
xpo p0 p1 p2 p3 qbpre vdd vss ser_nand4
xno n0 n1 n2 n3 qpre vdd vss ser_nand4

* outputs from the opposite rail so q and qb see the same path
Npq q qpre vdd vdd pmos_lvt l=20n nfin=4 $ one fin over the nmos evens rise and fall
Nnq q qpre vss vss nmos_lvt l=20n nfin=3 $ drives 3 fF of predriver
Npqb qb qbpre vdd vdd pmos_lvt l=20n nfin=4 $ one fin over the nmos evens rise and fall
Nnqb qb qbpre vss vss nmos_lvt l=20n nfin=3 $ drives 3 fF of predriver

* retimed bits for the FIR
Npr0 r0 b0b vdd vdd pmos_lvt l=20n nfin=2 $ drives two stream gates and a flop
Nnr0 r0 b0b vss vss nmos_lvt l=20n nfin=2 $ drives two stream gates and a flop
Npr1 r1 b1b vdd vdd pmos_lvt l=20n nfin=2 $ drives two stream gates and a flop
Nnr1 r1 b1b vss vss nmos_lvt l=20n nfin=2 $ drives two stream gates and a flop
Npr2 r2 b2b vdd vdd pmos_lvt l=20n nfin=2 $ drives two stream gates and a flop
Nnr2 r2 b2b vss vss nmos_lvt l=20n nfin=2 $ drives two stream gates and a flop
Npr3 r3 b3b vdd vdd pmos_lvt l=20n nfin=2 $ drives two stream gates and a flop
Nnr3 r3 b3b vss vss nmos_lvt l=20n nfin=2 $ drives two stream gates and a flop

Cw_cb0 cb0 vss {cwire}
Cw_cb90 cb90 vss {cwire}
Cw_cb180 cb180 vss {cwire}
Cw_cb270 cb270 vss {cwire}
Cw_cm0 cm0 vss {cwire}
Cw_cm90 cm90 vss {cwire}
Cw_cm180 cm180 vss {cwire}
Cw_cm270 cm270 vss {cwire}
Cw_cf0 cf0 vss {cwire}
Cw_cf90 cf90 vss {cwire}
Cw_cf180 cf180 vss {cwire}
Cw_cf270 cf270 vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_b0b b0b vss {cwire}
Cw_b1b b1b vss {cwire}
Cw_b2b b2b vss {cwire}
Cw_b3b b3b vss {cwire}
Cw_e2 e2 vss {cwire}
Cw_e3 e3 vss {cwire}
Cw_e2b e2b vss {cwire}
Cw_e3b e3b vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_n0 n0 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_qpre qpre vss {cwire}
Cw_qbpre qbpre vss {cwire}
.ends
