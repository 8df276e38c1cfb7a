* PTAT bias current with low-pass to its mirrors
.subckt ibias vdd vss iref iconv

* The core current is kT/q ln(8) / Rptat from a weak-inversion pair. The signoff corners pair 125 C with
* rscale 1.2 and -40 C with rscale 0.8, so T / R stays within +12% and -2% of tt there, and it rises at
* the slow hot corner where the ring needs it. At the temperature-against-resistor crossings it moves
* with T / R (x0.64 to x1.7).

* core, 5 uA a branch at tt
Npa gp gp sa vdd pmos_lvt l=320n nfin=96 asej=6.48e-14 adej=6.48e-14 psej=9.984e-06 pdej=9.984e-06 $ long and degenerated, so its threshold mismatch moves the branch ratio little
Npb gn gp sb vdd pmos_lvt l=320n nfin=96 asej=6.48e-14 adej=6.48e-14 psej=9.984e-06 pdej=9.984e-06 $ as Npa
Rpa vdd sa {24k*rscale}
Rpb vdd sb {24k*rscale}
Nna gn gn vss vss nmos_lvt l=80n nfin=256 asej=1.728e-13 adej=1.728e-13 psej=2.662e-05 pdej=2.662e-05 $ 20 nA a fin keeps it in weak inversion; 1.2 mV sigma against 55 mV across Rptat
Nnb gp gn xs vss nmos_lvt l=80n nfin=2048 asej=1.382e-12 adej=1.382e-12 psej=2.13e-04 pdej=2.13e-04 $ 8 times Nna sets kT/q ln(8) across Rptat
Rptat xs vss {10.9k*rscale}

* start-up
* Rsu holds sx high while the core is off, so Nsu3 pushes current from gp into gn. The running core pulls
* sx to 20-30 mV and Nsu3 sits at -0.1 V gate-source or below. Sensing gn here rather than gm lets ngspice
* find the operating point by plain Newton iterations at every corner. Note that in these models the core also
* leaves a held-off state without Nsu3, so a supply-ramp run alone does not show that the start-up works.
Rsu vdd sx {2Meg*rscale}
Nsu2 sx gn vss vss nmos_lvt l=80n nfin=32 asej=2.16e-14 adej=2.16e-14 psej=3.328e-06 pdej=3.328e-06 $ holds sx under 30 mV at every corner, with gn down to 0.13 V
Nsu3 gp sx gn vss nmos_lvt l=80n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ small, its leakage when off is under 1 nA

* mirror leg, 10 uA
Npc gm gp sc vdd pmos_lvt l=320n nfin=192 asej=1.296e-13 adej=1.296e-13 psej=1.997e-05 pdej=1.997e-05 $ twice Npa with half its source resistor
Rpc vdd sc {12k*rscale}
Nmir gm gm sm vss nmos_lvt l=160n nfin=64 asej=4.32e-14 adej=4.32e-14 psej=6.656e-06 pdej=6.656e-06 $ 0.1 V of degeneration, so the outputs copy it at under 2% sigma
Rmir sm vss {10k*rscale}

* low-pass, 0.40 MHz at tt (0.28 MHz at ss, 0.62 MHz at ff)
Rf gm gf {100k*rscale}
Cf gf vss {4p*cscale} $ large against the output gates: from a uic start with gf preset, 1 pF let gf jump 14 mV

* outputs
Nref iref gf sr vss nmos_lvt l=160n nfin=768 asej=5.184e-13 adej=5.184e-13 psej=7.987e-05 pdej=7.987e-05 $ 12 times Nmir for the 120 uA idac reference; at 30 uA a DAC step took over 20 ns to settle
Rref sr vss {833*rscale}
Nconv iconv gf sv vss nmos_lvt l=160n nfin=360 asej=2.43e-13 adej=2.43e-13 psej=3.744e-05 pdej=3.744e-05 $ 5.6 times Nmir for the 57 uA s2d bias; 0.1 V is left across it at ss
Rconv sv vss {1.78k*rscale}

* wire loads
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
Cw_xs xs vss {cwire}
Cw_sa sa vss {cwire}
Cw_sb sb vss {cwire}
Cw_sx sx vss {cwire}
Cw_gm gm vss {cwire}
Cw_sc sc vss {cwire}
Cw_sm sm vss {cwire}
Cw_gf gf vss {cwire}
Cw_sr sr vss {cwire}
Cw_sv sv vss {cwire}
.ends ibias
