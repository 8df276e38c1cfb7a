* injection pulse generator
.subckt injpulse vdd vss ref en s0 s1 s2 sampb g0 g1 g2

* delay chain
* Gate loads rather than long devices set the chain's delay. A chain of 42 nm devices stretched the
* pulse 1.50x at ss against 1.21x for the sampler's aperture, and the sample fell 2.5 ps early.
Nnd1 d1 ref vss vss nmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=6.24e-07 pdej=6.24e-07 $ strong first stage for a sharp d1
Npd1 d1 ref vdd vdd pmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=6.24e-07 pdej=6.24e-07 $ as Nnd1
Nnd2 d2 d1 vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ with the gate loads below, sets the pulse to 25 ps
Npd2 d2 d1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ as Nnd2
Nnd3 d3 d2 vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ as Nnd2
Npd3 d3 d2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ as Nnd2
Ncd2 vss d2 vss vss nmos_lvt l=20n nfin=12 asej=8.1e-15 adej=8.1e-15 psej=1.248e-06 pdej=1.248e-06 $ gate load; keeps the pulse width from growing faster than the sampler's aperture at ss
Ncd3 vss d3 vss vss nmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=8.32e-07 pdej=8.32e-07 $ as Ncd2

* sample clock width
Nnw1 w1 d1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ smallest load on d1
Npw1 w1 d1 vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ as Nnw1
Nnw2 w2 w1 vss vss nmos_lvt l=120n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ long and narrow for delay
Npw2 w2 w1 vdd vdd pmos_lvt l=120n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ as Nnw2
Nnw3 w3 w2 vss vss nmos_lvt l=120n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ as Nnw2
Npw3 w3 w2 vdd vdd pmos_lvt l=120n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ as Nnw2
Nnw4 w4 w3 vss vss nmos_lvt l=120n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ as Nnw2
Npw4 w4 w3 vdd vdd pmos_lvt l=120n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ as Nnw2
Nnw5 x w4 vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ sharpens the slow w4
Npw5 x w4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ as Nnw5
Nnw6 xb x vss vss nmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=6.24e-07 pdej=6.24e-07 $ drives the sample NAND
Npw6 xb x vdd vdd pmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=6.24e-07 pdej=6.24e-07 $ as Nnw6

* sample clock, active low
* sampb is a copy of the pulse NAND with the 120 ps tap in place of d3, so its falling edge, which opens
* the samplers' tails directly, follows pb and the g drivers over the corners. Keep samp short rather
* than a copy of ref: the sampler input pairs load the ring harder while their tails conduct, and a 2 ns
* clock slowed the ring by 1.8% for half of every reference period (core schematic at tt, injection off).
Nsn1 sampb ref ns vss nmos_lvt l=20n nfin=7 asej=4.725e-15 adej=4.725e-15 psej=7.28e-07 pdej=7.28e-07 $ 7 fins centre the detector's zero at 6.0 GHz over tt, ss and ff; 6 left it 2.5 to 4.2 ps late, 8 up to 4.0 ps early
Nsn2 ns xb vss vss nmos_lvt l=20n nfin=7 asej=4.725e-15 adej=4.725e-15 psej=7.28e-07 pdej=7.28e-07 $ as Nsn1
Nsp1 sampb ref vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ holds sampb while ref is low; at 2 fins it fights the falling edge less, which takes the last 0.3 ps of the centring
Nsp2 sampb xb vdd vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=3.12e-07 pdej=3.12e-07 $ ends the sample clock about 120 ps after it starts

* pulse NAND
Nnp1 pb ref np vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ ref on top, so the stack node is already low
Nnp2 np d3 vss vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ stack of two for a fast pulse start
Npp1 pb ref vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ off during the pulse
Npp2 pb d3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ ends the pulse

* segment 0
Nne0 selb0 en ne0 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ static select
Nns0 ne0 s0 vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ static select
Npe0 selb0 en vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ static select
Nps0 selb0 s0 vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ static select
Npg0 g0 pb pg0 vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ driver scaled to its 2-fin gate load
Npq0 pg0 selb0 vdd vdd pmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as Npg0
Nng0 g0 pb vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ as Npg0
Nnq0 g0 selb0 vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ holds g0 low when off

* segment 1
Nne1 selb1 en ne1 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ static select
Nns1 ne1 s1 vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ static select
Npe1 selb1 en vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ static select
Nps1 selb1 s1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ static select
Npg1 g1 pb pg1 vdd pmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=6.24e-07 pdej=6.24e-07 $ driver scaled to its 4-fin gate load
Npq1 pg1 selb1 vdd vdd pmos_lvt l=20n nfin=6 asej=4.05e-15 adej=4.05e-15 psej=6.24e-07 pdej=6.24e-07 $ as Npg1
Nng1 g1 pb vss vss nmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=3.12e-07 pdej=3.12e-07 $ as Npg1
Nnq1 g1 selb1 vss vss nmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=3.12e-07 pdej=3.12e-07 $ holds g1 low when off

* segment 2
Nne2 selb2 en ne2 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ static select
Nns2 ne2 s2 vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ static select
Npe2 selb2 en vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ static select
Nps2 selb2 s2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07 $ static select
Npg2 g2 pb pg2 vdd pmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=8.32e-07 pdej=8.32e-07 $ driver scaled to its 8-fin gate load
Npq2 pg2 selb2 vdd vdd pmos_lvt l=20n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=8.32e-07 pdej=8.32e-07 $ as Npg2
Nng2 g2 pb vss vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ as Npg2
Nnq2 g2 selb2 vss vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07 $ holds g2 low when off

* wire loads
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_sampb sampb vss {cwire}
Cw_ns ns vss {cwire}
Cw_w1 w1 vss {cwire}
Cw_w2 w2 vss {cwire}
Cw_w3 w3 vss {cwire}
Cw_w4 w4 vss {cwire}
Cw_x x vss {cwire}
Cw_xb xb vss {cwire}
Cw_pb pb vss {cwire}
Cw_np np vss {cwire}
Cw_selb0 selb0 vss {cwire}
Cw_ne0 ne0 vss {cwire}
Cw_pg0 pg0 vss {cwire}
Cw_g0 g0 vss {cwire}
Cw_selb1 selb1 vss {cwire}
Cw_ne1 ne1 vss {cwire}
Cw_pg1 pg1 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_selb2 selb2 vss {cwire}
Cw_ne2 ne2 vss {cwire}
Cw_pg2 pg2 vss {cwire}
Cw_g2 g2 vss {cwire}
.ends injpulse
