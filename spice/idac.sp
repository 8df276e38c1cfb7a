* Current DAC for the ring's tuning: a coarse range r[1:0], then 15 thermometer elements over three binary bits
.subckt idac vdd vss iref r0 r1 d0 d1 d2 d3 d4 d5 d6 itune

* Range code r = 2 r1 + r0. The reference diode and the base are switched together. At DAC code c, itune is
* about iref (B + 96 c) / D by fin ratios, where D is the diode's fins and B the base's.
*   r   D       B      itune at code 64, of r = 2   DAC full scale, of B
*   0   18920   48768  0.50                         0.25
*   1   9892    36944  0.75                         0.33
*   2   5720    27092  1.00                         0.45
*   3   2628    15240  1.40                         0.80
* A higher range shrinks the diode, so every source carries more, and drops base fins, so the DAC's share
* grows. The ring's current authority falls as its current rises, and the growing share holds its LSB.

* range decode
Nnan_a sa r1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Nnbn_a na r0 sa vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ as Nnan_a
Npa_a na r1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ as Nnan_a
Npb_a na r0 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ as Nnan_a
Nni_a aa na vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ as Nnan_a
Npi_a aa na vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ as Nnan_a
Nni_r1 nr1 r1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ as Nnan_a
Npi_r1 nr1 r1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ as Nnan_a
Nna_c nc r1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ as Nnan_a
Nnb_c nc r0 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ as Nnan_a
Npa_c sc r1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ as Nnan_a
Npb_c nc r0 sc vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ as Nnan_a
Nni_c oc nc vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ as Nnan_a
Npi_c oc nc vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ as Nnan_a

* reference diode
Nref iref iref vdd vdd pmos_lvt l=80n nfin=2628 asej=1.774e-12 adej=1.774e-12 psej=0.0002733 pdej=0.0002733 $ near weak inversion at every range, so a source needs about 0.12 V
* A diode segment is switched at its gate, never in its drain, so that no node floats when it is off.
Nrefa iref gra vdd vdd pmos_lvt l=80n nfin=3092 asej=2.087e-12 adej=2.087e-12 psej=0.0003216 pdej=0.0003216 $ switched diode segment
Ntgna gra na iref vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ gate only, so a minimum transmission gate
Ntgpa gra aa iref vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ as Ntgna
Nupa gra na vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ holds the segment off
Nrefb iref grb vdd vdd pmos_lvt l=80n nfin=4172 asej=2.816e-12 adej=2.816e-12 psej=0.0004339 pdej=0.0004339 $ switched diode segment
Ntgnb grb nr1 iref vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ gate only, so a minimum transmission gate
Ntgpb grb r1 iref vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ as Ntgnb
Nupb grb nr1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ holds the segment off
Nrefc iref grc vdd vdd pmos_lvt l=80n nfin=9028 asej=6.094e-12 adej=6.094e-12 psej=0.0009389 pdej=0.0009389 $ switched diode segment
Ntgnc grc nc iref vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ gate only, so a minimum transmission gate
Ntgpc grc oc iref vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ as Ntgnc
Nupc grc nc vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ holds the segment off

* base
* A base segment that is off at this range is off at its gate as well as steered to the dump. Steered alone, the
* segments dumped 1.5 mA at range 3 and their gates doubled the load on iref, whose recovery set the DAC step.
Nbase itune iref vdd vdd pmos_lvt l=80n nfin=15240 asej=1.029e-11 adej=1.029e-11 psej=0.001585 pdej=0.001585 $ on at every range
Nbasea xba gba vdd vdd pmos_lvt l=80n nfin=11852 asej=8e-12 adej=8e-12 psej=0.001233 pdej=0.001233 $ switched base segment, at its gate and steered
Ntgnba gba na iref vss nmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ 16 fins, so the segment's gate follows iref within 0.1 ns; 1 fin left a 10 ns tail after a DAC step
Ntgpba gba aa iref vdd pmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ as Ntgnba
Nupba gba na vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ holds the segment off
Nbona itune aa xba vdd pmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ steered as well as switched, so an off source's drain sits at the dump and not at itune
Nboffa vss na xba vdd pmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ as Nbona
Nbaseb xbb gbb vdd vdd pmos_lvt l=80n nfin=9852 asej=6.65e-12 adej=6.65e-12 psej=0.001025 pdej=0.001025 $ switched base segment
Ntgnbb gbb nr1 iref vss nmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ as Ntgnba
Ntgpbb gbb r1 iref vdd pmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ as Ntgnba
Nupbb gbb nr1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ holds the segment off
Nbonb itune r1 xbb vdd pmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ steered as well as switched, so an off source's drain sits at the dump and not at itune
Nboffb vss nr1 xbb vdd pmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ as Nbonb
Nbasec xbc gbc vdd vdd pmos_lvt l=80n nfin=11824 asej=7.981e-12 adej=7.981e-12 psej=0.00123 pdej=0.00123 $ switched base segment
Ntgnbc gbc nc iref vss nmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ as Ntgnba
Ntgpbc gbc oc iref vdd pmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ as Ntgnba
Nupbc gbc nc vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ holds the segment off
Nbonc itune oc xbc vdd pmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ steered as well as switched, so an off source's drain sits at the dump and not at itune
Nboffc vss nc xbc vdd pmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ as Nbonc

* binary bits
Nsrc0 x0 iref vdd vdd pmos_lvt l=80n nfin=96 asej=6.48e-14 adej=6.48e-14 psej=9.984e-06 pdej=9.984e-06 $ 96 fins an LSB, so the worst code step under mismatch stays near +0.1 LSB
Non0 itune n0 x0 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ steered, carries under 8 uA, as Non_e1
Noff0 vss d0 x0 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ as Non0
Ninvn0 n0 d0 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum
Ninvp0 n0 d0 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum
Nsrc1 x1 iref vdd vdd pmos_lvt l=80n nfin=192 asej=1.296e-13 adej=1.296e-13 psej=1.997e-05 pdej=1.997e-05 $ as the first of its group
Non1 itune n1 x1 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ as Non0
Noff1 vss d1 x1 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ as Non0
Ninvn1 n1 d1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum
Ninvp1 n1 d1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum
Nsrc2 x2 iref vdd vdd pmos_lvt l=80n nfin=384 asej=2.592e-13 adej=2.592e-13 psej=3.994e-05 pdej=3.994e-05 $ as the first of its group
Non2 itune n2 x2 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ as Non0
Noff2 vss d2 x2 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ as Non0
Ninvn2 n2 d2 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum
Ninvp2 n2 d2 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum

* thermometer decoder, d6..d3 as a code k sets e1..ek
Ndna_nu1 enu1 d6 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndnb_nu1 enu1 d5 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpa_nu1 es_nu1 d6 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpb_nu1 enu1 d5 es_nu1 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndn_u1 eu1 enu1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndp_u1 eu1 enu1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndna_nu3 es_nu3 d6 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndnb_nu3 enu3 d5 es_nu3 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpa_nu3 enu3 d6 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpb_nu3 enu3 d5 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndn_u3 eu3 enu3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndp_u3 eu3 enu3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndna_nl1 enl1 d4 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndnb_nl1 enl1 d3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpa_nl1 es_nl1 d4 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpb_nl1 enl1 d3 es_nl1 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndn_l1 el1 enl1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndp_l1 el1 enl1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndna_nl3 es_nl3 d4 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndnb_nl3 enl3 d3 es_nl3 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpa_nl3 enl3 d4 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpb_nl3 enl3 d3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndn_l3 el3 enl3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndp_l3 el3 enl3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndna_nt1 ent1 eu1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndnb_nt1 ent1 el1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpa_nt1 es_nt1 eu1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpb_nt1 ent1 el1 es_nt1 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndn_t1 et1 ent1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndp_t1 et1 ent1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndna_nt2 ent2 eu1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndnb_nt2 ent2 d4 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpa_nt2 es_nt2 eu1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpb_nt2 ent2 d4 es_nt2 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndn_t2 et2 ent2 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndp_t2 et2 ent2 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndna_nt3 ent3 eu1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndnb_nt3 ent3 el3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpa_nt3 es_nt3 eu1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpb_nt3 ent3 el3 es_nt3 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndn_t3 et3 ent3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndp_t3 et3 ent3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndna_nt5 es_nt5 eu1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndnc_nt5 ent5 el1 es_nt5 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndnb_nt5 ent5 d6 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpb_nt5 eq_nt5 d6 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpa_nt5 ent5 eu1 eq_nt5 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpc_nt5 ent5 el1 eq_nt5 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndn_t5 et5 ent5 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndp_t5 et5 ent5 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndna_nt6 es_nt6 eu1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndnc_nt6 ent6 d4 es_nt6 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndnb_nt6 ent6 d6 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpb_nt6 eq_nt6 d6 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpa_nt6 ent6 eu1 eq_nt6 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpc_nt6 ent6 d4 eq_nt6 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndn_t6 et6 ent6 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndp_t6 et6 ent6 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndna_nt7 es_nt7 eu1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndnc_nt7 ent7 el3 es_nt7 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndnb_nt7 ent7 d6 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpb_nt7 eq_nt7 d6 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpa_nt7 ent7 eu1 eq_nt7 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpc_nt7 ent7 el3 eq_nt7 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndn_t7 et7 ent7 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndp_t7 et7 ent7 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndna_nt9 es_nt9 d6 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndnc_nt9 ent9 el1 es_nt9 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndnb_nt9 ent9 eu3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpb_nt9 eq_nt9 eu3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpa_nt9 ent9 d6 eq_nt9 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpc_nt9 ent9 el1 eq_nt9 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndn_t9 et9 ent9 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndp_t9 et9 ent9 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndna_nt10 es_nt10 d6 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndnc_nt10 ent10 d4 es_nt10 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndnb_nt10 ent10 eu3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpb_nt10 eq_nt10 eu3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpa_nt10 ent10 d6 eq_nt10 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpc_nt10 ent10 d4 eq_nt10 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndn_t10 et10 ent10 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndp_t10 et10 ent10 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndna_nt11 es_nt11 d6 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndnc_nt11 ent11 el3 es_nt11 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndnb_nt11 ent11 eu3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpb_nt11 eq_nt11 eu3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpa_nt11 ent11 d6 eq_nt11 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpc_nt11 ent11 el3 eq_nt11 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndn_t11 et11 ent11 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndp_t11 et11 ent11 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndna_nt13 es_nt13 eu3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndnb_nt13 ent13 el1 es_nt13 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpa_nt13 ent13 eu3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpb_nt13 ent13 el1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndn_t13 et13 ent13 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndp_t13 et13 ent13 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndna_nt14 es_nt14 eu3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndnb_nt14 ent14 d4 es_nt14 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpa_nt14 ent14 eu3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpb_nt14 ent14 d4 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndn_t14 et14 ent14 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndp_t14 et14 ent14 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndna_nt15 es_nt15 eu3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndnb_nt15 ent15 el3 es_nt15 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpa_nt15 ent15 eu3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndpb_nt15 ent15 el3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndn_t15 et15 ent15 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Ndp_t15 et15 ent15 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, drives switch gates only
Nd_ni8 nd6 d6 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum
Nd_pi8 nd6 d6 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum

* thermometer elements of 8 LSB
Nsrc_e1 xe1 iref vdd vdd pmos_lvt l=80n nfin=768 asej=5.184e-13 adej=5.184e-13 psej=7.987e-05 pdej=7.987e-05 $ eight LSB
Non_e1 itune ent1 xe1 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ steered, and 4 fins because at ss the drop across 2 fins squeezed the top codes; wider kicks iref harder
Noff_e1 vss et1 xe1 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as Non_e1
Nsrc_e2 xe2 iref vdd vdd pmos_lvt l=80n nfin=768 asej=5.184e-13 adej=5.184e-13 psej=7.987e-05 pdej=7.987e-05 $ as the first of its group
Non_e2 itune ent2 xe2 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Noff_e2 vss et2 xe2 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Nsrc_e3 xe3 iref vdd vdd pmos_lvt l=80n nfin=768 asej=5.184e-13 adej=5.184e-13 psej=7.987e-05 pdej=7.987e-05 $ as the first of its group
Non_e3 itune ent3 xe3 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Noff_e3 vss et3 xe3 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Nsrc_e4 xe4 iref vdd vdd pmos_lvt l=80n nfin=768 asej=5.184e-13 adej=5.184e-13 psej=7.987e-05 pdej=7.987e-05 $ as the first of its group
Non_e4 itune enu1 xe4 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Noff_e4 vss eu1 xe4 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Nsrc_e5 xe5 iref vdd vdd pmos_lvt l=80n nfin=768 asej=5.184e-13 adej=5.184e-13 psej=7.987e-05 pdej=7.987e-05 $ as the first of its group
Non_e5 itune ent5 xe5 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Noff_e5 vss et5 xe5 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Nsrc_e6 xe6 iref vdd vdd pmos_lvt l=80n nfin=768 asej=5.184e-13 adej=5.184e-13 psej=7.987e-05 pdej=7.987e-05 $ as the first of its group
Non_e6 itune ent6 xe6 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Noff_e6 vss et6 xe6 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Nsrc_e7 xe7 iref vdd vdd pmos_lvt l=80n nfin=768 asej=5.184e-13 adej=5.184e-13 psej=7.987e-05 pdej=7.987e-05 $ as the first of its group
Non_e7 itune ent7 xe7 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Noff_e7 vss et7 xe7 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Nsrc_e8 xe8 iref vdd vdd pmos_lvt l=80n nfin=768 asej=5.184e-13 adej=5.184e-13 psej=7.987e-05 pdej=7.987e-05 $ as the first of its group
Non_e8 itune nd6 xe8 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Noff_e8 vss d6 xe8 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Nsrc_e9 xe9 iref vdd vdd pmos_lvt l=80n nfin=768 asej=5.184e-13 adej=5.184e-13 psej=7.987e-05 pdej=7.987e-05 $ as the first of its group
Non_e9 itune ent9 xe9 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Noff_e9 vss et9 xe9 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Nsrc_e10 xe10 iref vdd vdd pmos_lvt l=80n nfin=768 asej=5.184e-13 adej=5.184e-13 psej=7.987e-05 pdej=7.987e-05 $ as the first of its group
Non_e10 itune ent10 xe10 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Noff_e10 vss et10 xe10 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Nsrc_e11 xe11 iref vdd vdd pmos_lvt l=80n nfin=768 asej=5.184e-13 adej=5.184e-13 psej=7.987e-05 pdej=7.987e-05 $ as the first of its group
Non_e11 itune ent11 xe11 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Noff_e11 vss et11 xe11 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Nsrc_e12 xe12 iref vdd vdd pmos_lvt l=80n nfin=768 asej=5.184e-13 adej=5.184e-13 psej=7.987e-05 pdej=7.987e-05 $ as the first of its group
Non_e12 itune enu3 xe12 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Noff_e12 vss eu3 xe12 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Nsrc_e13 xe13 iref vdd vdd pmos_lvt l=80n nfin=768 asej=5.184e-13 adej=5.184e-13 psej=7.987e-05 pdej=7.987e-05 $ as the first of its group
Non_e13 itune ent13 xe13 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Noff_e13 vss et13 xe13 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Nsrc_e14 xe14 iref vdd vdd pmos_lvt l=80n nfin=768 asej=5.184e-13 adej=5.184e-13 psej=7.987e-05 pdej=7.987e-05 $ as the first of its group
Non_e14 itune ent14 xe14 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Noff_e14 vss et14 xe14 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Nsrc_e15 xe15 iref vdd vdd pmos_lvt l=80n nfin=768 asej=5.184e-13 adej=5.184e-13 psej=7.987e-05 pdej=7.987e-05 $ as the first of its group
Non_e15 itune ent15 xe15 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group
Noff_e15 vss et15 xe15 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as the first of its group

* wire loads
Cw_aa aa vss {cwire}
Cw_el1 el1 vss {cwire}
Cw_el3 el3 vss {cwire}
Cw_enl1 enl1 vss {cwire}
Cw_enl3 enl3 vss {cwire}
Cw_ent1 ent1 vss {cwire}
Cw_ent10 ent10 vss {cwire}
Cw_ent11 ent11 vss {cwire}
Cw_ent13 ent13 vss {cwire}
Cw_ent14 ent14 vss {cwire}
Cw_ent15 ent15 vss {cwire}
Cw_ent2 ent2 vss {cwire}
Cw_ent3 ent3 vss {cwire}
Cw_ent5 ent5 vss {cwire}
Cw_ent6 ent6 vss {cwire}
Cw_ent7 ent7 vss {cwire}
Cw_ent9 ent9 vss {cwire}
Cw_enu1 enu1 vss {cwire}
Cw_enu3 enu3 vss {cwire}
Cw_eq_nt10 eq_nt10 vss {cwire}
Cw_eq_nt11 eq_nt11 vss {cwire}
Cw_eq_nt5 eq_nt5 vss {cwire}
Cw_eq_nt6 eq_nt6 vss {cwire}
Cw_eq_nt7 eq_nt7 vss {cwire}
Cw_eq_nt9 eq_nt9 vss {cwire}
Cw_es_nl1 es_nl1 vss {cwire}
Cw_es_nl3 es_nl3 vss {cwire}
Cw_es_nt1 es_nt1 vss {cwire}
Cw_es_nt10 es_nt10 vss {cwire}
Cw_es_nt11 es_nt11 vss {cwire}
Cw_es_nt13 es_nt13 vss {cwire}
Cw_es_nt14 es_nt14 vss {cwire}
Cw_es_nt15 es_nt15 vss {cwire}
Cw_es_nt2 es_nt2 vss {cwire}
Cw_es_nt3 es_nt3 vss {cwire}
Cw_es_nt5 es_nt5 vss {cwire}
Cw_es_nt6 es_nt6 vss {cwire}
Cw_es_nt7 es_nt7 vss {cwire}
Cw_es_nt9 es_nt9 vss {cwire}
Cw_es_nu1 es_nu1 vss {cwire}
Cw_es_nu3 es_nu3 vss {cwire}
Cw_et1 et1 vss {cwire}
Cw_et10 et10 vss {cwire}
Cw_et11 et11 vss {cwire}
Cw_et13 et13 vss {cwire}
Cw_et14 et14 vss {cwire}
Cw_et15 et15 vss {cwire}
Cw_et2 et2 vss {cwire}
Cw_et3 et3 vss {cwire}
Cw_et5 et5 vss {cwire}
Cw_et6 et6 vss {cwire}
Cw_et7 et7 vss {cwire}
Cw_et9 et9 vss {cwire}
Cw_eu1 eu1 vss {cwire}
Cw_eu3 eu3 vss {cwire}
Cw_gra gra vss {cwire}
Cw_grb grb vss {cwire}
Cw_grc grc vss {cwire}
Cw_gba gba vss {cwire}
Cw_gbb gbb vss {cwire}
Cw_gbc gbc vss {cwire}
Cw_iref iref vss {cwire}
Cw_itune itune vss {cwire}
Cw_n0 n0 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_na na vss {cwire}
Cw_nc nc vss {cwire}
Cw_nd6 nd6 vss {cwire}
Cw_nr1 nr1 vss {cwire}
Cw_oc oc vss {cwire}
Cw_sa sa vss {cwire}
Cw_sc sc vss {cwire}
Cw_x0 x0 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_xba xba vss {cwire}
Cw_xbb xbb vss {cwire}
Cw_xbc xbc vss {cwire}
Cw_xe1 xe1 vss {cwire}
Cw_xe10 xe10 vss {cwire}
Cw_xe11 xe11 vss {cwire}
Cw_xe12 xe12 vss {cwire}
Cw_xe13 xe13 vss {cwire}
Cw_xe14 xe14 vss {cwire}
Cw_xe15 xe15 vss {cwire}
Cw_xe2 xe2 vss {cwire}
Cw_xe3 xe3 vss {cwire}
Cw_xe4 xe4 vss {cwire}
Cw_xe5 xe5 vss {cwire}
Cw_xe6 xe6 vss {cwire}
Cw_xe7 xe7 vss {cwire}
Cw_xe8 xe8 vss {cwire}
Cw_xe9 xe9 vss {cwire}
.ends idac
