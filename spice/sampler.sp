* StrongARM sampler with NAND SR latch
.subckt sampler vdd vss clkb inp inn q

* input pair
Npt tail clkb vdd vdd pmos_lvt l=20n nfin=32 asej=2.16e-14 adej=2.16e-14 psej=3.328e-06 pdej=3.328e-06 $ half the pair, for a short aperture
Np1 dp inp tail vdd pmos_lvt l=20n nfin=64 asej=4.32e-14 adej=4.32e-14 psej=6.656e-06 pdej=6.656e-06 $ PMOS because the lower crossing sits near 0.17 V; 64 fins for 3.5 mV pair sigma
Np2 dn inn tail vdd pmos_lvt l=20n nfin=64 asej=4.32e-14 adej=4.32e-14 psej=6.656e-06 pdej=6.656e-06 $ as Np1

* input charge balance
* While the tail conducts, the input pair takes channel charge from the ring and kicks it, which moved the ring
* 4.3 ps later a reference cycle at ss and 7.5 ps at ff whether or not a pulse came. Ndm1 and Ndm2 hold an
* inverted channel under each input only while the sampler is in reset, so the ring sees nearly the same
* gate charge in both phases. They have their own buffer because on sampb they delayed the tails 36 ps at ff.
Nnk1 clkx clkb vss vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ small, it loads the sample clock
Npk1 clkx clkb vdd vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as Nnk1
Nnk2 clkd clkx vss vss nmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ drives the balance devices' channels
Npk2 clkd clkx vdd vdd pmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ as Nnk2
Ndm1 clkd inp clkd vdd pmos_lvt l=20n nfin=45 asej=3.038e-14 adej=3.038e-14 psej=4.68e-06 pdej=4.68e-06 $ leaves -0.6 to -1.1 ps of shift at tt, ss and ff; more fins slow the ring
Ndm2 clkd inn clkd vdd pmos_lvt l=20n nfin=45 asej=3.038e-14 adej=3.038e-14 psej=4.68e-06 pdej=4.68e-06 $ as Ndm1

* latch
Np3 op on dp vdd pmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ its threshold reaches the input at 0.4x, so 16 fins
Np4 on op dn vdd pmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ as Np3
Nn3 op on vss vss nmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=8.32e-07 pdej=8.32e-07 $ reaches the input at 0.07x
Nn4 on op vss vss nmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=8.32e-07 pdej=8.32e-07 $ as Nn3

* reset
Nr1 op clkb vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ small node
Nr2 on clkb vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ as Nr1
Nr3 dp clkb vss vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ clears the pair drains within 50 ps, so no decision leaks into the next
Nr4 dn clkb vss vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as Nr3

* output inverters
Nni1 onb on vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ light equal loads on the latch
Npi1 onb on vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ as Nni1
Nni2 opb op vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ as Nni1
Npi2 opb op vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ as Nni1

* SR latch
Nnq1 q onb nq vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ drives one logic input
Nnq2 nq qb vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ as Nnq1
Npq1 q onb vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ sets q when inp wins
Npq2 q qb vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ as Nnq1
Nnb1 qb opb nb vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ as Nnq1
Nnb2 nb q vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ as Nnq1
Npb1 qb opb vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ clears q when inn wins
Npb2 qb q vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ as Nnq1

* wire loads
Cw_tail tail vss {cwire}
Cw_dp dp vss {cwire}
Cw_dn dn vss {cwire}
Cw_op op vss {cwire}
Cw_on on vss {cwire}
Cw_onb onb vss {cwire}
Cw_opb opb vss {cwire}
Cw_q q vss {cwire}
Cw_nq nq vss {cwire}
Cw_qb qb vss {cwire}
Cw_nb nb vss {cwire}
Cw_clkx clkx vss {cwire}
Cw_clkd clkd vss {cwire}
.ends sampler
