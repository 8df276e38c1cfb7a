* reference buffer
.subckt refbuf vdd vss ref_in ref

* squaring stage
Nn1 r1 ref_in vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-7 pdej=2.08e-7 $ small load on the source impedance
Np1 r1 ref_in vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-7 pdej=2.08e-7 $ equal fins put the threshold near mid-supply
Nn2 r2 r1 vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-7 pdej=2.08e-7 $ fan-out of one keeps the first edge fast
Np2 r2 r1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-7 pdej=2.08e-7 $ as Nn2

* output drive
Nn3 r3 r2 vss vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-7 pdej=4.16e-7 $ taper of two
Np3 r3 r2 vdd vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-7 pdej=4.16e-7 $ as Nn3
Nn4 ref r3 vss vss nmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=8.32e-7 pdej=8.32e-7 $ drives the pulse NAND and the delay chain
Np4 ref r3 vdd vdd pmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=8.32e-7 pdej=8.32e-7 $ as Nn4

* wire loads
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_ref ref vss {cwire}
.ends refbuf
