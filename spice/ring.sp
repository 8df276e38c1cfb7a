* Current-starved three-stage ring with graded band bank, injection segments and threshold replica
.subckt ring vdd vss p1 p2 p3 b0 b1 b2 b3 itune g0 g1 g2 vdc

* starving bias
* The starver gates hang on the bias diodes through 1 kOhm. Their leakage and the charge the swing couples into
* them then move them by microvolts, and a code reaches the ring within a few ns. The RC (about 600 MHz) keeps the
* ring-rate ripple off the gates.
* Nbias is a diode whose drain sits below its gate. Nshift carries a twentieth of itune in weak inversion, so
* itune sits 0.17-0.22 V below vbd and the DAC's sources keep about 0.3 V at ss range 3. The drop follows the
* NMOS threshold, so Nbias keeps 0.13 V or more across it at ff.
Nbias itune vbd vss vss nmos_lvt l=80n nfin=160 asej=1.08e-13 adej=1.08e-13 psej=1.664e-05 pdej=1.664e-05 $ the ring current a DAC code gives puts the 6 GHz range of ss at range 3 with its larger DAC share; settles against the DAC in about 1 ns; twice a starver's length for flicker
Nshift vbd vbd itune vss nmos_lvt l=80n nfin=512 asej=3.456e-13 adej=3.456e-13 psej=5.325e-05 pdej=5.325e-05 $ about 70 times below Nbias's current density, deep in weak inversion at every corner
Ncopy vbd vbp vdd vdd pmos_lvt l=80n nfin=18 asej=1.215e-14 adej=1.215e-14 psej=1.872e-06 pdej=1.872e-06 $ a quarter of Npbias, so Nshift's current follows itune and the drop holds over the codes; the loop through Nmirror has a gain near 1/20
Rstart itune vbd {100k*rscale} $ a DC path between the two for Newton; without it an operating point of the bias alone failed at ff, code 96
Nstart itune itune vbd vss nmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ lifts vbd while the DAC charges itune above it from a start at zero, and is off once itune sits below vbd; through Rstart alone the start took 30 ns at ss
Nmirror vbp vbn vss vss nmos_lvt l=80n nfin=28 asej=1.89e-14 adej=1.89e-14 psej=2.912e-06 pdej=2.912e-06 $ the same fins as the old whole copy, so the PMOS starvers follow the NMOS ones as before
Npbias vbp vbp vdd vdd pmos_lvt l=80n nfin=72 asej=4.86e-14 adej=4.86e-14 psej=7.488e-06 pdej=7.488e-06 $ twice the fins for twice the current, so vbpf sits where it did
Rfn vbd vbn {1k*rscale} $ about 1.5 kOhm to the gates with the diode, against 80 kOhm before
Cfn vbn vss {250f*cscale}
Rfp vbp vbpf {1k*rscale} $ as Rfn
Cfp vbpf vdd {250f*cscale}
Cw_vbp vbp vss {cwire}
Cw_vbd vbd vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_vbpf vbpf vss {cwire}

* stage 1
Nps1 xp1 vbpf vdd vdd pmos_lvt l=40n nfin=384 asej=2.592e-13 adej=2.592e-13 psej=3.994e-05 pdej=3.994e-05 $ twice the inverter, so it starves lightly and sits in triode at the top band
Npi1 p1 p3 xp1 vdd pmos_lvt l=40n nfin=192 asej=1.296e-13 adej=1.296e-13 psej=1.997e-05 pdej=1.997e-05 $ 4:3 to the NMOS for equal edges at l = 40n for flicker
Nni1 p1 p3 xn1 vss nmos_lvt l=40n nfin=144 asej=9.72e-14 adej=9.72e-14 psej=1.498e-05 pdej=1.498e-05 $ as Npi1
Nns1 xn1 vbn vss vss nmos_lvt l=40n nfin=288 asej=1.944e-13 adej=1.944e-13 psej=2.995e-05 pdej=2.995e-05 $ twice the inverter, as Nps1
Cw_xp1 xp1 vss {cwire}
Cw_xn1 xn1 vss {cwire}
Cfix1 p1 vss {7f*cscale} $ light, because the top band is set by drive into the fixed load; 5 fF went to the limiters and the samplers' balance devices
Cw_p1 p1 vss {cwire}

* stage 2
Nps2 xp2 vbpf vdd vdd pmos_lvt l=40n nfin=384 asej=2.592e-13 adej=2.592e-13 psej=3.994e-05 pdej=3.994e-05 $ twice the inverter, so it starves lightly and sits in triode at the top band
Npi2 p2 p1 xp2 vdd pmos_lvt l=40n nfin=192 asej=1.296e-13 adej=1.296e-13 psej=1.997e-05 pdej=1.997e-05 $ 4:3 to the NMOS for equal edges at l = 40n for flicker
Nni2 p2 p1 xn2 vss nmos_lvt l=40n nfin=144 asej=9.72e-14 adej=9.72e-14 psej=1.498e-05 pdej=1.498e-05 $ as Npi2
Nns2 xn2 vbn vss vss nmos_lvt l=40n nfin=288 asej=1.944e-13 adej=1.944e-13 psej=2.995e-05 pdej=2.995e-05 $ twice the inverter, as Nps2
Cw_xp2 xp2 vss {cwire}
Cw_xn2 xn2 vss {cwire}
Cfix2 p2 vss {7f*cscale}
Cw_p2 p2 vss {cwire}

* stage 3
Nps3 xp3 vbpf vdd vdd pmos_lvt l=40n nfin=384 asej=2.592e-13 adej=2.592e-13 psej=3.994e-05 pdej=3.994e-05 $ twice the inverter, so it starves lightly and sits in triode at the top band
Npi3 p3 p2 xp3 vdd pmos_lvt l=40n nfin=192 asej=1.296e-13 adej=1.296e-13 psej=1.997e-05 pdej=1.997e-05 $ 4:3 to the NMOS for equal edges at l = 40n for flicker
Nni3 p3 p2 xn3 vss nmos_lvt l=40n nfin=144 asej=9.72e-14 adej=9.72e-14 psej=1.498e-05 pdej=1.498e-05 $ as Npi3
Nns3 xn3 vbn vss vss nmos_lvt l=40n nfin=288 asej=1.944e-13 adej=1.944e-13 psej=2.995e-05 pdej=2.995e-05 $ twice the inverter, as Nps3
Cw_xp3 xp3 vss {cwire}
Cw_xn3 xn3 vss {cwire}
Cfix3 p3 vss {7f*cscale}
Cw_p3 p3 vss {cwire}

* threshold replica
Nrps xpr vbpf vdd vdd pmos_lvt l=40n nfin=48 asej=3.24e-14 adej=3.24e-14 psej=4.992e-06 pdej=4.992e-06 $ 1/8 of a stage
Nrpi vdc vdc xpr vdd pmos_lvt l=40n nfin=24 asej=1.62e-14 adej=1.62e-14 psej=2.496e-06 pdej=2.496e-06 $ an eighth of a stage
Nrni vdc vdc xnr vss nmos_lvt l=40n nfin=18 asej=1.215e-14 adej=1.215e-14 psej=1.872e-06 pdej=1.872e-06 $ an eighth of a stage
Nrns xnr vbn vss vss nmos_lvt l=40n nfin=36 asej=2.43e-14 adej=2.43e-14 psej=3.744e-06 pdej=3.744e-06 $ an eighth of a stage
Cdc vdc vss {100f*cscale} $ holds vdc steady against the converter resistor from vn
Cw_xpr xpr vss {cwire}
Cw_xnr xnr vss {cwire}
Cw_vdc vdc vss {cwire}

* injection strength
* The segments conduct through limiters whose gate sits at vinj instead of the supply. vinj is a 1-fin diode fed
* from a copy of the starver current, which puts it near 0.46, 0.50 and 0.56 V at ff, tt and ss. There a 20 nm
* device conducts about alike at every corner, so the injection follows the ring's own current and not raw drive.
Ninjb vpi vbn vss vss nmos_lvt l=40n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ a 72nd of a starver at its length, so it copies the starving current
Npinj vpi vpi vdd vdd pmos_lvt l=40n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=8.32e-07 pdej=8.32e-07 $ unit mirror
Npinj2 vinj vpi vdd vdd pmos_lvt l=40n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=8.32e-07 pdej=8.32e-07 $ as Npinj
Nrep vinj vinj vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ one fin, so vinj rises toward ss by about what evens beta; more fins flatten it
Cinj vinj vss {100f*cscale} $ holds vinj while the segments switch
Cw_vpi vpi vss {cwire}
Cw_vinj vinj vss {cwire}

* injection segments
Ninj0 p1 g0 mi0 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ switch, the gate load of the old 1-fin 40n segment, so the driver is unchanged
Nlim0 mi0 vinj p3 vss nmos_lvt l=20n nfin=5 asej=3.375e-15 adej=3.375e-15 psej=5.2e-07 pdej=5.2e-07 $ sets the strength; 35 fins in all give beta 0.29 to 0.40 over the corners
Ninj1 p1 g1 mi1 vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ binary steps of the unit
Nlim1 mi1 vinj p3 vss nmos_lvt l=20n nfin=10 asej=6.75e-15 adej=6.75e-15 psej=1.04e-06 pdej=1.04e-06 $ binary steps of the unit
Ninj2 p1 g2 mi2 vss nmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=8.32e-07 pdej=8.32e-07 $ binary steps of the unit
Nlim2 mi2 vinj p3 vss nmos_lvt l=20n nfin=20 asej=1.35e-14 adej=1.35e-14 psej=2.08e-06 pdej=2.08e-06 $ binary steps of the unit
Cw_mi0 mi0 vss {cwire}
Cw_mi1 mi1 vss {cwire}
Cw_mi2 mi2 vss {cwire}

* dummies matching the limiters' load on p2
Ndum0 p2 vss vss vss nmos_lvt l=20n nfin=5 asej=3.375e-15 adej=3.375e-15 psej=5.2e-07 pdej=5.2e-07 $ as the limiter it copies
Ndum1 p2 vss vss vss nmos_lvt l=20n nfin=10 asej=6.75e-15 adej=6.75e-15 psej=1.04e-06 pdej=1.04e-06 $ as the limiter it copies
Ndum2 p2 vss vss vss nmos_lvt l=20n nfin=20 asej=1.35e-14 adej=1.35e-14 psej=2.08e-06 pdej=2.08e-06 $ as the limiter it copies

* band decoder to thermometer
* Code k of b3..b0 sets t1..tk. t4, t8 and t12 are u1, b3 and u3.
Nna_nu1 nu1 b3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nnb_nu1 nu1 b2 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npa_nu1 s_nu1 b3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npb_nu1 nu1 b2 s_nu1 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nn_u1 u1 nu1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Np_u1 u1 nu1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nna_nu3 s_nu3 b3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nnb_nu3 nu3 b2 s_nu3 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npa_nu3 nu3 b3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npb_nu3 nu3 b2 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nn_u3 u3 nu3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Np_u3 u3 nu3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nna_nl1 nl1 b1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nnb_nl1 nl1 b0 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npa_nl1 s_nl1 b1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npb_nl1 nl1 b0 s_nl1 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nn_l1 l1 nl1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Np_l1 l1 nl1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nna_nl3 s_nl3 b1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nnb_nl3 nl3 b0 s_nl3 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npa_nl3 nl3 b1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npb_nl3 nl3 b0 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nn_l3 l3 nl3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Np_l3 l3 nl3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nna_nt1 nt1 u1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nnb_nt1 nt1 l1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npa_nt1 s_nt1 u1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npb_nt1 nt1 l1 s_nt1 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nn_t1 t1 nt1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Np_t1 t1 nt1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nna_nt2 nt2 u1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nnb_nt2 nt2 b1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npa_nt2 s_nt2 u1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npb_nt2 nt2 b1 s_nt2 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nn_t2 t2 nt2 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Np_t2 t2 nt2 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nna_nt3 nt3 u1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nnb_nt3 nt3 l3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npa_nt3 s_nt3 u1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npb_nt3 nt3 l3 s_nt3 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nn_t3 t3 nt3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Np_t3 t3 nt3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nna_nt5 s_nt5 u1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nnc_nt5 nt5 l1 s_nt5 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nnb_nt5 nt5 b3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npb_nt5 q_nt5 b3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npa_nt5 nt5 u1 q_nt5 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npc_nt5 nt5 l1 q_nt5 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nn_t5 t5 nt5 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Np_t5 t5 nt5 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nna_nt6 s_nt6 u1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nnc_nt6 nt6 b1 s_nt6 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nnb_nt6 nt6 b3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npb_nt6 q_nt6 b3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npa_nt6 nt6 u1 q_nt6 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npc_nt6 nt6 b1 q_nt6 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nn_t6 t6 nt6 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Np_t6 t6 nt6 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nna_nt7 s_nt7 u1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nnc_nt7 nt7 l3 s_nt7 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nnb_nt7 nt7 b3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npb_nt7 q_nt7 b3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npa_nt7 nt7 u1 q_nt7 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npc_nt7 nt7 l3 q_nt7 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nn_t7 t7 nt7 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Np_t7 t7 nt7 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nna_nt9 s_nt9 b3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nnc_nt9 nt9 l1 s_nt9 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nnb_nt9 nt9 u3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npb_nt9 q_nt9 u3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npa_nt9 nt9 b3 q_nt9 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npc_nt9 nt9 l1 q_nt9 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nn_t9 t9 nt9 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Np_t9 t9 nt9 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nna_nt10 s_nt10 b3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nnc_nt10 nt10 b1 s_nt10 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nnb_nt10 nt10 u3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npb_nt10 q_nt10 u3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npa_nt10 nt10 b3 q_nt10 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npc_nt10 nt10 b1 q_nt10 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nn_t10 t10 nt10 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Np_t10 t10 nt10 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nna_nt11 s_nt11 b3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nnc_nt11 nt11 l3 s_nt11 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nnb_nt11 nt11 u3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npb_nt11 q_nt11 u3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npa_nt11 nt11 b3 q_nt11 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npc_nt11 nt11 l3 q_nt11 vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nn_t11 t11 nt11 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Np_t11 t11 nt11 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nna_nt13 s_nt13 u3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nnb_nt13 nt13 l1 s_nt13 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npa_nt13 nt13 u3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npb_nt13 nt13 l1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nn_t13 t13 nt13 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Np_t13 t13 nt13 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nna_nt14 s_nt14 u3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nnb_nt14 nt14 b1 s_nt14 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npa_nt14 nt14 u3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npb_nt14 nt14 b1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nn_t14 t14 nt14 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Np_t14 t14 nt14 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nna_nt15 s_nt15 u3 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nnb_nt15 nt15 l3 s_nt15 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npa_nt15 nt15 u3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Npb_nt15 nt15 l3 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Nn_t15 t15 nt15 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Np_t15 t15 nt15 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ minimum, it drives only switch gates
Cw_l1 l1 vss {cwire}
Cw_l3 l3 vss {cwire}
Cw_nl1 nl1 vss {cwire}
Cw_nl3 nl3 vss {cwire}
Cw_nt1 nt1 vss {cwire}
Cw_nt10 nt10 vss {cwire}
Cw_nt11 nt11 vss {cwire}
Cw_nt13 nt13 vss {cwire}
Cw_nt14 nt14 vss {cwire}
Cw_nt15 nt15 vss {cwire}
Cw_nt2 nt2 vss {cwire}
Cw_nt3 nt3 vss {cwire}
Cw_nt5 nt5 vss {cwire}
Cw_nt6 nt6 vss {cwire}
Cw_nt7 nt7 vss {cwire}
Cw_nt9 nt9 vss {cwire}
Cw_nu1 nu1 vss {cwire}
Cw_nu3 nu3 vss {cwire}
Cw_q_nt10 q_nt10 vss {cwire}
Cw_q_nt11 q_nt11 vss {cwire}
Cw_q_nt5 q_nt5 vss {cwire}
Cw_q_nt6 q_nt6 vss {cwire}
Cw_q_nt7 q_nt7 vss {cwire}
Cw_q_nt9 q_nt9 vss {cwire}
Cw_s_nl1 s_nl1 vss {cwire}
Cw_s_nl3 s_nl3 vss {cwire}
Cw_s_nt1 s_nt1 vss {cwire}
Cw_s_nt10 s_nt10 vss {cwire}
Cw_s_nt11 s_nt11 vss {cwire}
Cw_s_nt13 s_nt13 vss {cwire}
Cw_s_nt14 s_nt14 vss {cwire}
Cw_s_nt15 s_nt15 vss {cwire}
Cw_s_nt2 s_nt2 vss {cwire}
Cw_s_nt3 s_nt3 vss {cwire}
Cw_s_nt5 s_nt5 vss {cwire}
Cw_s_nt6 s_nt6 vss {cwire}
Cw_s_nt7 s_nt7 vss {cwire}
Cw_s_nt9 s_nt9 vss {cwire}
Cw_s_nu1 s_nu1 vss {cwire}
Cw_s_nu3 s_nu3 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t10 t10 vss {cwire}
Cw_t11 t11 vss {cwire}
Cw_t13 t13 vss {cwire}
Cw_t14 t14 vss {cwire}
Cw_t15 t15 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_t9 t9 vss {cwire}
Cw_u1 u1 vss {cwire}
Cw_u3 u3 vss {cwire}

* band bank
* Element k is switched in for band codes of k and above. The steps grow from about 4% at band 0 to about 9%
* at band 15, because the DAC's span in frequency is widest where the ring's current authority is highest.
* Switch fins follow the capacitor (1.5 per fF) for an RC near 3.5 ps. Each bottom plate has a DC path through
* a large resistor, so an off plate cannot float; its time constant is far below the ring rate.
Cb1_p1 p1 bp1_p1 {2.6f*cscale}
Nsw1_p1 bp1_p1 t1 vss vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ 1.5 fins a fF
Rpl1_p1 bp1_p1 vss {1meg*rscale}
Cw_bp1_p1 bp1_p1 vss {cwire}
Cb1_p2 p2 bp1_p2 {2.6f*cscale}
Nsw1_p2 bp1_p2 t1 vss vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as p1's
Rpl1_p2 bp1_p2 vss {1meg*rscale}
Cw_bp1_p2 bp1_p2 vss {cwire}
Cb1_p3 p3 bp1_p3 {2.6f*cscale}
Nsw1_p3 bp1_p3 t1 vss vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as p1's
Rpl1_p3 bp1_p3 vss {1meg*rscale}
Cw_bp1_p3 bp1_p3 vss {cwire}
Cb2_p1 p1 bp2_p1 {2.8f*cscale}
Nsw2_p1 bp2_p1 t2 vss vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ 1.5 fins a fF
Rpl2_p1 bp2_p1 vss {1meg*rscale}
Cw_bp2_p1 bp2_p1 vss {cwire}
Cb2_p2 p2 bp2_p2 {2.8f*cscale}
Nsw2_p2 bp2_p2 t2 vss vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as p1's
Rpl2_p2 bp2_p2 vss {1meg*rscale}
Cw_bp2_p2 bp2_p2 vss {cwire}
Cb2_p3 p3 bp2_p3 {2.8f*cscale}
Nsw2_p3 bp2_p3 t2 vss vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as p1's
Rpl2_p3 bp2_p3 vss {1meg*rscale}
Cw_bp2_p3 bp2_p3 vss {cwire}
Cb3_p1 p1 bp3_p1 {3f*cscale}
Nsw3_p1 bp3_p1 t3 vss vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ 1.5 fins a fF
Rpl3_p1 bp3_p1 vss {1meg*rscale}
Cw_bp3_p1 bp3_p1 vss {cwire}
Cb3_p2 p2 bp3_p2 {3f*cscale}
Nsw3_p2 bp3_p2 t3 vss vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as p1's
Rpl3_p2 bp3_p2 vss {1meg*rscale}
Cw_bp3_p2 bp3_p2 vss {cwire}
Cb3_p3 p3 bp3_p3 {3f*cscale}
Nsw3_p3 bp3_p3 t3 vss vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as p1's
Rpl3_p3 bp3_p3 vss {1meg*rscale}
Cw_bp3_p3 bp3_p3 vss {cwire}
Cb4_p1 p1 bp4_p1 {3.3f*cscale}
Nsw4_p1 bp4_p1 u1 vss vss nmos_lvt l=20n nfin=5 asej=3.375e-15 adej=3.375e-15 psej=5.2e-07 pdej=5.2e-07 $ 1.5 fins a fF
Rpl4_p1 bp4_p1 vss {1meg*rscale}
Cw_bp4_p1 bp4_p1 vss {cwire}
Cb4_p2 p2 bp4_p2 {3.3f*cscale}
Nsw4_p2 bp4_p2 u1 vss vss nmos_lvt l=20n nfin=5 asej=3.375e-15 adej=3.375e-15 psej=5.2e-07 pdej=5.2e-07 $ as p1's
Rpl4_p2 bp4_p2 vss {1meg*rscale}
Cw_bp4_p2 bp4_p2 vss {cwire}
Cb4_p3 p3 bp4_p3 {3.3f*cscale}
Nsw4_p3 bp4_p3 u1 vss vss nmos_lvt l=20n nfin=5 asej=3.375e-15 adej=3.375e-15 psej=5.2e-07 pdej=5.2e-07 $ as p1's
Rpl4_p3 bp4_p3 vss {1meg*rscale}
Cw_bp4_p3 bp4_p3 vss {cwire}
Cb5_p1 p1 bp5_p1 {3.6f*cscale}
Nsw5_p1 bp5_p1 t5 vss vss nmos_lvt l=20n nfin=5 asej=3.375e-15 adej=3.375e-15 psej=5.2e-07 pdej=5.2e-07 $ 1.5 fins a fF
Rpl5_p1 bp5_p1 vss {1meg*rscale}
Cw_bp5_p1 bp5_p1 vss {cwire}
Cb5_p2 p2 bp5_p2 {3.6f*cscale}
Nsw5_p2 bp5_p2 t5 vss vss nmos_lvt l=20n nfin=5 asej=3.375e-15 adej=3.375e-15 psej=5.2e-07 pdej=5.2e-07 $ as p1's
Rpl5_p2 bp5_p2 vss {1meg*rscale}
Cw_bp5_p2 bp5_p2 vss {cwire}
Cb5_p3 p3 bp5_p3 {3.6f*cscale}
Nsw5_p3 bp5_p3 t5 vss vss nmos_lvt l=20n nfin=5 asej=3.375e-15 adej=3.375e-15 psej=5.2e-07 pdej=5.2e-07 $ as p1's
Rpl5_p3 bp5_p3 vss {1meg*rscale}
Cw_bp5_p3 bp5_p3 vss {cwire}
Cb6_p1 p1 bp6_p1 {4f*cscale}
Nsw6_p1 bp6_p1 t6 vss vss nmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=6.24e-07 pdej=6.24e-07 $ 1.5 fins a fF
Rpl6_p1 bp6_p1 vss {1meg*rscale}
Cw_bp6_p1 bp6_p1 vss {cwire}
Cb6_p2 p2 bp6_p2 {4f*cscale}
Nsw6_p2 bp6_p2 t6 vss vss nmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=6.24e-07 pdej=6.24e-07 $ as p1's
Rpl6_p2 bp6_p2 vss {1meg*rscale}
Cw_bp6_p2 bp6_p2 vss {cwire}
Cb6_p3 p3 bp6_p3 {4f*cscale}
Nsw6_p3 bp6_p3 t6 vss vss nmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=6.24e-07 pdej=6.24e-07 $ as p1's
Rpl6_p3 bp6_p3 vss {1meg*rscale}
Cw_bp6_p3 bp6_p3 vss {cwire}
Cb7_p1 p1 bp7_p1 {4.4f*cscale}
Nsw7_p1 bp7_p1 t7 vss vss nmos_lvt l=20n nfin=7 asej=4.725e-15 adej=4.725e-15 psej=7.28e-07 pdej=7.28e-07 $ 1.5 fins a fF
Rpl7_p1 bp7_p1 vss {1meg*rscale}
Cw_bp7_p1 bp7_p1 vss {cwire}
Cb7_p2 p2 bp7_p2 {4.4f*cscale}
Nsw7_p2 bp7_p2 t7 vss vss nmos_lvt l=20n nfin=7 asej=4.725e-15 adej=4.725e-15 psej=7.28e-07 pdej=7.28e-07 $ as p1's
Rpl7_p2 bp7_p2 vss {1meg*rscale}
Cw_bp7_p2 bp7_p2 vss {cwire}
Cb7_p3 p3 bp7_p3 {4.4f*cscale}
Nsw7_p3 bp7_p3 t7 vss vss nmos_lvt l=20n nfin=7 asej=4.725e-15 adej=4.725e-15 psej=7.28e-07 pdej=7.28e-07 $ as p1's
Rpl7_p3 bp7_p3 vss {1meg*rscale}
Cw_bp7_p3 bp7_p3 vss {cwire}
Cb8_p1 p1 bp8_p1 {4.9f*cscale}
Nsw8_p1 bp8_p1 b3 vss vss nmos_lvt l=20n nfin=7 asej=4.725e-15 adej=4.725e-15 psej=7.28e-07 pdej=7.28e-07 $ 1.5 fins a fF
Rpl8_p1 bp8_p1 vss {1meg*rscale}
Cw_bp8_p1 bp8_p1 vss {cwire}
Cb8_p2 p2 bp8_p2 {4.9f*cscale}
Nsw8_p2 bp8_p2 b3 vss vss nmos_lvt l=20n nfin=7 asej=4.725e-15 adej=4.725e-15 psej=7.28e-07 pdej=7.28e-07 $ as p1's
Rpl8_p2 bp8_p2 vss {1meg*rscale}
Cw_bp8_p2 bp8_p2 vss {cwire}
Cb8_p3 p3 bp8_p3 {4.9f*cscale}
Nsw8_p3 bp8_p3 b3 vss vss nmos_lvt l=20n nfin=7 asej=4.725e-15 adej=4.725e-15 psej=7.28e-07 pdej=7.28e-07 $ as p1's
Rpl8_p3 bp8_p3 vss {1meg*rscale}
Cw_bp8_p3 bp8_p3 vss {cwire}
Cb9_p1 p1 bp9_p1 {5.5f*cscale}
Nsw9_p1 bp9_p1 t9 vss vss nmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=8.32e-07 pdej=8.32e-07 $ 1.5 fins a fF
Rpl9_p1 bp9_p1 vss {1meg*rscale}
Cw_bp9_p1 bp9_p1 vss {cwire}
Cb9_p2 p2 bp9_p2 {5.5f*cscale}
Nsw9_p2 bp9_p2 t9 vss vss nmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=8.32e-07 pdej=8.32e-07 $ as p1's
Rpl9_p2 bp9_p2 vss {1meg*rscale}
Cw_bp9_p2 bp9_p2 vss {cwire}
Cb9_p3 p3 bp9_p3 {5.5f*cscale}
Nsw9_p3 bp9_p3 t9 vss vss nmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=8.32e-07 pdej=8.32e-07 $ as p1's
Rpl9_p3 bp9_p3 vss {1meg*rscale}
Cw_bp9_p3 bp9_p3 vss {cwire}
Cb10_p1 p1 bp10_p1 {6.2f*cscale}
Nsw10_p1 bp10_p1 t10 vss vss nmos_lvt l=20n nfin=9 asej=6.075e-15 adej=6.075e-15 psej=9.36e-07 pdej=9.36e-07 $ 1.5 fins a fF
Rpl10_p1 bp10_p1 vss {1meg*rscale}
Cw_bp10_p1 bp10_p1 vss {cwire}
Cb10_p2 p2 bp10_p2 {6.2f*cscale}
Nsw10_p2 bp10_p2 t10 vss vss nmos_lvt l=20n nfin=9 asej=6.075e-15 adej=6.075e-15 psej=9.36e-07 pdej=9.36e-07 $ as p1's
Rpl10_p2 bp10_p2 vss {1meg*rscale}
Cw_bp10_p2 bp10_p2 vss {cwire}
Cb10_p3 p3 bp10_p3 {6.2f*cscale}
Nsw10_p3 bp10_p3 t10 vss vss nmos_lvt l=20n nfin=9 asej=6.075e-15 adej=6.075e-15 psej=9.36e-07 pdej=9.36e-07 $ as p1's
Rpl10_p3 bp10_p3 vss {1meg*rscale}
Cw_bp10_p3 bp10_p3 vss {cwire}
Cb11_p1 p1 bp11_p1 {7f*cscale}
Nsw11_p1 bp11_p1 t11 vss vss nmos_lvt l=20n nfin=10 asej=6.75e-15 adej=6.75e-15 psej=1.04e-06 pdej=1.04e-06 $ 1.5 fins a fF
Rpl11_p1 bp11_p1 vss {1meg*rscale}
Cw_bp11_p1 bp11_p1 vss {cwire}
Cb11_p2 p2 bp11_p2 {7f*cscale}
Nsw11_p2 bp11_p2 t11 vss vss nmos_lvt l=20n nfin=10 asej=6.75e-15 adej=6.75e-15 psej=1.04e-06 pdej=1.04e-06 $ as p1's
Rpl11_p2 bp11_p2 vss {1meg*rscale}
Cw_bp11_p2 bp11_p2 vss {cwire}
Cb11_p3 p3 bp11_p3 {7f*cscale}
Nsw11_p3 bp11_p3 t11 vss vss nmos_lvt l=20n nfin=10 asej=6.75e-15 adej=6.75e-15 psej=1.04e-06 pdej=1.04e-06 $ as p1's
Rpl11_p3 bp11_p3 vss {1meg*rscale}
Cw_bp11_p3 bp11_p3 vss {cwire}
Cb12_p1 p1 bp12_p1 {8f*cscale}
Nsw12_p1 bp12_p1 u3 vss vss nmos_lvt l=20n nfin=12 asej=8.1e-15 adej=8.1e-15 psej=1.248e-06 pdej=1.248e-06 $ 1.5 fins a fF
Rpl12_p1 bp12_p1 vss {1meg*rscale}
Cw_bp12_p1 bp12_p1 vss {cwire}
Cb12_p2 p2 bp12_p2 {8f*cscale}
Nsw12_p2 bp12_p2 u3 vss vss nmos_lvt l=20n nfin=12 asej=8.1e-15 adej=8.1e-15 psej=1.248e-06 pdej=1.248e-06 $ as p1's
Rpl12_p2 bp12_p2 vss {1meg*rscale}
Cw_bp12_p2 bp12_p2 vss {cwire}
Cb12_p3 p3 bp12_p3 {8f*cscale}
Nsw12_p3 bp12_p3 u3 vss vss nmos_lvt l=20n nfin=12 asej=8.1e-15 adej=8.1e-15 psej=1.248e-06 pdej=1.248e-06 $ as p1's
Rpl12_p3 bp12_p3 vss {1meg*rscale}
Cw_bp12_p3 bp12_p3 vss {cwire}
Cb13_p1 p1 bp13_p1 {9.2f*cscale}
Nsw13_p1 bp13_p1 t13 vss vss nmos_lvt l=20n nfin=14 asej=9.45e-15 adej=9.45e-15 psej=1.456e-06 pdej=1.456e-06 $ 1.5 fins a fF
Rpl13_p1 bp13_p1 vss {1meg*rscale}
Cw_bp13_p1 bp13_p1 vss {cwire}
Cb13_p2 p2 bp13_p2 {9.2f*cscale}
Nsw13_p2 bp13_p2 t13 vss vss nmos_lvt l=20n nfin=14 asej=9.45e-15 adej=9.45e-15 psej=1.456e-06 pdej=1.456e-06 $ as p1's
Rpl13_p2 bp13_p2 vss {1meg*rscale}
Cw_bp13_p2 bp13_p2 vss {cwire}
Cb13_p3 p3 bp13_p3 {9.2f*cscale}
Nsw13_p3 bp13_p3 t13 vss vss nmos_lvt l=20n nfin=14 asej=9.45e-15 adej=9.45e-15 psej=1.456e-06 pdej=1.456e-06 $ as p1's
Rpl13_p3 bp13_p3 vss {1meg*rscale}
Cw_bp13_p3 bp13_p3 vss {cwire}
Cb14_p1 p1 bp14_p1 {10.6f*cscale}
Nsw14_p1 bp14_p1 t14 vss vss nmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ 1.5 fins a fF
Rpl14_p1 bp14_p1 vss {1meg*rscale}
Cw_bp14_p1 bp14_p1 vss {cwire}
Cb14_p2 p2 bp14_p2 {10.6f*cscale}
Nsw14_p2 bp14_p2 t14 vss vss nmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ as p1's
Rpl14_p2 bp14_p2 vss {1meg*rscale}
Cw_bp14_p2 bp14_p2 vss {cwire}
Cb14_p3 p3 bp14_p3 {10.6f*cscale}
Nsw14_p3 bp14_p3 t14 vss vss nmos_lvt l=20n nfin=16 asej=1.08e-14 adej=1.08e-14 psej=1.664e-06 pdej=1.664e-06 $ as p1's
Rpl14_p3 bp14_p3 vss {1meg*rscale}
Cw_bp14_p3 bp14_p3 vss {cwire}
Cb15_p1 p1 bp15_p1 {12.3f*cscale}
Nsw15_p1 bp15_p1 t15 vss vss nmos_lvt l=20n nfin=18 asej=1.215e-14 adej=1.215e-14 psej=1.872e-06 pdej=1.872e-06 $ 1.5 fins a fF
Rpl15_p1 bp15_p1 vss {1meg*rscale}
Cw_bp15_p1 bp15_p1 vss {cwire}
Cb15_p2 p2 bp15_p2 {12.3f*cscale}
Nsw15_p2 bp15_p2 t15 vss vss nmos_lvt l=20n nfin=18 asej=1.215e-14 adej=1.215e-14 psej=1.872e-06 pdej=1.872e-06 $ as p1's
Rpl15_p2 bp15_p2 vss {1meg*rscale}
Cw_bp15_p2 bp15_p2 vss {cwire}
Cb15_p3 p3 bp15_p3 {12.3f*cscale}
Nsw15_p3 bp15_p3 t15 vss vss nmos_lvt l=20n nfin=18 asej=1.215e-14 adej=1.215e-14 psej=1.872e-06 pdej=1.872e-06 $ as p1's
Rpl15_p3 bp15_p3 vss {1meg*rscale}
Cw_bp15_p3 bp15_p3 vss {cwire}
.ends ring
