* Toh-McNeill single-ended to differential converter with PMOS pair level shifter, output buffers and duty correction
.subckt s2d vdd vss p1 p2 p3 vdc iconv outp outn div_in

* interpolator
R1 p1 vp {5k*rscale} $ light on the ring's milliamp stages; equal on vn, so the pair sees equal poles
R2 p3 vp {5k*rscale}
R3 p2 vn {5k*rscale}
R4 mean vn {5k*rscale}

* The fourth input is the ring's own mean rather than the replica's vdc. The starved ring runs 20-60 mV under the
* replica's threshold at ss and ff, and half of that reached the pair as offset. vdc stays a port only for the
* core's wiring.
Rmean1 p1 mean {40k*rscale} $ the phases cancel at the fundamental, so a light load and a 1 GHz pole suffice
Rmean2 p2 mean {40k*rscale}
Rmean3 p3 mean {40k*rscale}
Cmean mean vss {50f*cscale}

* The ring's edges are unequal, so each node carries 8-13% second harmonic, which the network passes into vp - vn
* at full strength. A pole near 2.5 GHz halves it against the fundamental; the pair still switches fully.
Cvp vp vss {20f*cscale}
Cvn vn vss {20f*cscale}

* pair bias
Nbias iconv iconv vdd vdd pmos_lvt l=40n nfin=12 asej=8.1e-15 adej=8.1e-15 psej=1.248e-06 pdej=1.248e-06 $ diode for the ~55 uA that ibias sinks, leaving its mirror 0.3 V
Ntail tail iconv vdd vdd pmos_lvt l=40n nfin=96 asej=6.48e-14 adej=6.48e-14 psej=9.984e-06 pdej=9.984e-06 $ wide, so that it carries about 250 uA with about 0.1 V across it

* Only about 0.1 V is left for the tail because the pair's gates sit at the ring's mean, so the tail runs near
* triode and its current follows iconv less closely than the fin ratio says.

* pair
Npairp drainp vp tail vdd pmos_lvt l=20n nfin=96 asej=6.48e-14 adej=6.48e-14 psej=9.984e-06 pdej=9.984e-06 $ 2.9 mV sigma across the pair, which the duty loop takes out
Npairn drainn vn tail vdd pmos_lvt l=20n nfin=96 asej=6.48e-14 adej=6.48e-14 psej=9.984e-06 pdej=9.984e-06 $ as Npairp
Rloadp drainp vss {2.3k*rscale} $ centres the drains near 0.32 V, on the first inverter's threshold, less the correction pair's current, with their pole well above 7 GHz
Rloadn drainn vss {2.3k*rscale}

* buffers, outp in phase with vp
Nbuf1pn firstp drainp vss vss nmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ 4:3 puts its threshold at 0.31-0.34 V over the corners, at the drains' centre
Nbuf1pp firstp drainp vdd vdd pmos_lvt l=20n nfin=12 asej=8.1e-15 adej=8.1e-15 psej=1.248e-06 pdej=1.248e-06 $ large, its threshold mismatch is the next term after the pair
Nbuf2pn secondp firstp vss vss nmos_lvt l=20n nfin=12 asej=8.1e-15 adej=8.1e-15 psej=1.248e-06 pdej=1.248e-06
Nbuf2pp secondp firstp vdd vdd pmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06
Nbuf3pn outp secondp vss vss nmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ drives the 20 fF output load
Nbuf3pp outp secondp vdd vdd pmos_lvt l=20n nfin=24 asej=1.62e-14 adej=1.62e-14 psej=2.496e-06 pdej=2.496e-06 $ as Nbuf3pn

Nbuf1nn firstn drainn vss vss nmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ as the outp side
Nbuf1np firstn drainn vdd vdd pmos_lvt l=20n nfin=12 asej=8.1e-15 adej=8.1e-15 psej=1.248e-06 pdej=1.248e-06
Nbuf2nn secondn firstn vss vss nmos_lvt l=20n nfin=12 asej=8.1e-15 adej=8.1e-15 psej=1.248e-06 pdej=1.248e-06
Nbuf2np secondn firstn vdd vdd pmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06
Nbuf3nn outn secondn vss vss nmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06
Nbuf3np outn secondn vdd vdd pmos_lvt l=20n nfin=24 asej=1.62e-14 adej=1.62e-14 psej=2.496e-06 pdej=2.496e-06

* divider tap and its dummy
Ntapn div_in firstp vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ one tspc23 clock input
Ntapp div_in firstp vdd vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=3.12e-07 pdej=3.12e-07
Ndummyn dummy firstn vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ same load on firstn as the tap puts on firstp
Ndummyp dummy firstn vdd vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=3.12e-07 pdej=3.12e-07

* duty correction
* The low-pass on vp and vn halves vp - vn, so the pair's offset and the ring's own stage mismatch spread the duty
* by about 2% sigma. The loop compares the mean of outp with that of outn and steers current out of the drains
* until the two agree, which takes out every error before the outputs, the buffers' own included.
Ravgp outp avgp {50k*rscale} $ with Cavgp about 1 ns, so the ripple at 5 GHz stays inside the error pair's linear range
Ravgn outn avgn {50k*rscale}
Cavgp avgp vss {20f*cscale}
Cavgn avgn vss {20f*cscale}

* A transient starts the means at mid-rail and holds them there in its own operating point, where the outputs
* are static and no solver setting finds the closed loop's solution. A saved state's own .ic lines take over.
.ic v(avgp)={vdd/2} v(avgn)={vdd/2}

Nfixref fixref iconv vdd vdd pmos_lvt l=40n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ a third of the converter's diode, about 18 uA
Nfixdiode fixref fixref vss vss nmos_lvt l=40n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=8.32e-07 pdej=8.32e-07

* error pair
* NMOS, because a PMOS pair with its gates at mid-rail leaves its tail in triode at ss.
Nerrtail errtail fixref vss vss nmos_lvt l=40n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=8.32e-07 pdej=8.32e-07
Nerrp errp avgp errtail vss nmos_lvt l=40n nfin=96 asej=6.48e-14 adej=6.48e-14 psej=9.984e-06 pdej=9.984e-06 $ its offset over twice vdd is the loop's own duty error, 0.2% sigma
Nerrn errn avgn errtail vss nmos_lvt l=40n nfin=96 asej=6.48e-14 adej=6.48e-14 psej=9.984e-06 pdej=9.984e-06 $ as Nerrp
Rerrp vdd errp {30k*rscale} $ drops about 0.3 V, enough gate for the correction pair and 4 kT/q for the error pair
Rerrn vdd errn {30k*rscale}

* correction pair
Nfixtail fixtail fixref vss vss nmos_lvt l=40n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ about 35 uA, a range of several percent of duty
Nfixp drainp errp fixtail vss nmos_lvt l=40n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06
Nfixn drainn errn fixtail vss nmos_lvt l=40n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06

* wire loads
Cw_iconv iconv vss {cwire}
Cw_vp vp vss {cwire}
Cw_vn vn vss {cwire}
Cw_mean mean vss {cwire}
Cw_tail tail vss {cwire}
Cw_drainp drainp vss {cwire}
Cw_drainn drainn vss {cwire}
Cw_firstp firstp vss {cwire}
Cw_firstn firstn vss {cwire}
Cw_secondp secondp vss {cwire}
Cw_secondn secondn vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_div_in div_in vss {cwire}
Cw_dummy dummy vss {cwire}
Cw_avgp avgp vss {cwire}
Cw_avgn avgn vss {cwire}
Cw_fixref fixref vss {cwire}
Cw_errtail errtail vss {cwire}
Cw_errp errp vss {cwire}
Cw_errn errn vss {cwire}
Cw_fixtail fixtail vss {cwire}
.ends s2d
