* Seven-bit binary current DAC on a base current with a two-bit coarse range
.subckt idac vdd vss iref r0 r1 d0 d1 d2 d3 d4 d5 d6 itune

* reference
Nref iref iref vdd vdd pmos_lvt l=40n nfin=90 asej=6.075e-14 adej=6.075e-14 psej=9.36e-06 pdej=9.36e-06 $ near weak inversion, so a source needs only ~0.1 V across it
Cw_iref iref vss {cwire}

* base and coarse range
* Range r = 0..3 gives 0.5, 0.75, 1.0 and 1.25 of the base; r = 2 is the base alone.
Nbase itune iref vdd vdd pmos_lvt l=40n nfin=107 asej=7.223e-14 adej=7.223e-14 psej=1.113e-05 pdej=1.113e-05 $ half the base stays on at every range
Nsrcr0 xr0 iref vdd vdd pmos_lvt l=40n nfin=54 asej=3.645e-14 adej=3.645e-14 psej=5.616e-06 pdej=5.616e-06 $ a quarter of the base
Nonr0 itune nr0 xr0 vdd pmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=6.24e-07 pdej=6.24e-07 $ steered like the DAC bits
Noffr0 vss r0 xr0 vdd pmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=6.24e-07 pdej=6.24e-07
Ninvnr0 nr0 r0 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Ninvpr0 nr0 r0 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Nsrcr1 xr1 iref vdd vdd pmos_lvt l=40n nfin=107 asej=7.223e-14 adej=7.223e-14 psej=1.113e-05 pdej=1.113e-05 $ half of the base
Nonr1 itune nr1 xr1 vdd pmos_lvt l=20n nfin=12 asej=8.1e-15 adej=8.1e-15 psej=1.248e-06 pdej=1.248e-06 $ steered like the DAC bits
Noffr1 vss r1 xr1 vdd pmos_lvt l=20n nfin=12 asej=8.1e-15 adej=8.1e-15 psej=1.248e-06 pdej=1.248e-06
Ninvnr1 nr1 r1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Ninvpr1 nr1 r1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Cw_xr0 xr0 vss {cwire}
Cw_nr0 nr0 vss {cwire}
Cw_xr1 xr1 vss {cwire}
Cw_nr1 nr1 vss {cwire}

* bit 0
Nsrc0 x0 iref vdd vdd pmos_lvt l=40n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ one fin is the LSB
Non0 itune n0 x0 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ steered, not switched, so the source never leaves saturation
Noff0 vss d0 x0 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Ninvn0 n0 d0 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Ninvp0 n0 d0 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Cw_x0 x0 vss {cwire}
Cw_n0 n0 vss {cwire}

* bit 1
Nsrc1 x1 iref vdd vdd pmos_lvt l=40n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07
Non1 itune n1 x1 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Noff1 vss d1 x1 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Ninvn1 n1 d1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Ninvp1 n1 d1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Cw_x1 x1 vss {cwire}
Cw_n1 n1 vss {cwire}

* bit 2
Nsrc2 x2 iref vdd vdd pmos_lvt l=40n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07
Non2 itune n2 x2 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Noff2 vss d2 x2 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Ninvn2 n2 d2 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Ninvp2 n2 d2 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Cw_x2 x2 vss {cwire}
Cw_n2 n2 vss {cwire}

* bit 3
Nsrc3 x3 iref vdd vdd pmos_lvt l=40n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=8.32e-07 pdej=8.32e-07
Non3 itune n3 x3 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Noff3 vss d3 x3 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Ninvn3 n3 d3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Ninvp3 n3 d3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Cw_x3 x3 vss {cwire}
Cw_n3 n3 vss {cwire}

* bit 4
Nsrc4 x4 iref vdd vdd pmos_lvt l=40n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06
Non4 itune n4 x4 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07
Noff4 vss d4 x4 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07
Ninvn4 n4 d4 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Ninvp4 n4 d4 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Cw_x4 x4 vss {cwire}
Cw_n4 n4 vss {cwire}

* bit 5
Nsrc5 x5 iref vdd vdd pmos_lvt l=40n nfin=32 asej=2.16e-14 adej=2.16e-14 psej=3.328e-06 pdej=3.328e-06
Non5 itune n5 x5 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07
Noff5 vss d5 x5 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07
Ninvn5 n5 d5 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Ninvp5 n5 d5 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Cw_x5 x5 vss {cwire}
Cw_n5 n5 vss {cwire}

* bit 6
Nsrc6 x6 iref vdd vdd pmos_lvt l=40n nfin=64 asej=4.32e-14 adej=4.32e-14 psej=6.656e-06 pdej=6.656e-06
Non6 itune n6 x6 vdd pmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=8.32e-07 pdej=8.32e-07
Noff6 vss d6 x6 vdd pmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=8.32e-07 pdej=8.32e-07
Ninvn6 n6 d6 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Ninvp6 n6 d6 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Cw_x6 x6 vss {cwire}
Cw_n6 n6 vss {cwire}

Cw_itune itune vss {cwire}
.ends idac
