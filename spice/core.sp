* bodkin-ilcm analog core: leaves wired together, no devices of its own
.subckt core vdd vss ref_in
+ nb0 nb1 nb2 nb3 nr0 nr1 nd0 nd1 nd2 nd3 nd4 nd5 nd6 nen ns0 ns1 ns2 np0 np1 np2 np3
+ outp outn div bb rot ref

* code drivers: the logic sends each bit inverted and one kit inverter restores it
Xcb0 vss vdd nb0 b0 INVx1_ASAP7_75t_L
Xcb1 vss vdd nb1 b1 INVx1_ASAP7_75t_L
Xcb2 vss vdd nb2 b2 INVx1_ASAP7_75t_L
Xcb3 vss vdd nb3 b3 INVx1_ASAP7_75t_L
Xcr0 vss vdd nr0 r0 INVx1_ASAP7_75t_L
Xcr1 vss vdd nr1 r1 INVx1_ASAP7_75t_L
Xcd0 vss vdd nd0 d0 INVx1_ASAP7_75t_L
Xcd1 vss vdd nd1 d1 INVx1_ASAP7_75t_L
Xcd2 vss vdd nd2 d2 INVx1_ASAP7_75t_L
Xcd3 vss vdd nd3 d3 INVx1_ASAP7_75t_L
Xcd4 vss vdd nd4 d4 INVx1_ASAP7_75t_L
Xcd5 vss vdd nd5 d5 INVx1_ASAP7_75t_L
Xcd6 vss vdd nd6 d6 INVx1_ASAP7_75t_L
Xcen vss vdd nen en INVx1_ASAP7_75t_L
Xcs0 vss vdd ns0 s0 INVx1_ASAP7_75t_L
Xcs1 vss vdd ns1 s1 INVx1_ASAP7_75t_L
Xcs2 vss vdd ns2 s2 INVx1_ASAP7_75t_L
Xcp0 vss vdd np0 p0 INVx1_ASAP7_75t_L
Xcp1 vss vdd np1 p1c INVx1_ASAP7_75t_L
Xcp2 vss vdd np2 p2c INVx1_ASAP7_75t_L
Xcp3 vss vdd np3 p3c INVx1_ASAP7_75t_L

* bias and tuning
Xbias vdd vss iref iconv ibias
Xdac vdd vss iref r0 r1 d0 d1 d2 d3 d4 d5 d6 itune idac

* reference path and injection
Xrefbuf vdd vss ref_in ref refbuf
Xpulse vdd vss ref en s0 s1 s2 sampb g0 g1 g2 injpulse

* oscillator
Xring vdd vss p1 p2 p3 b0 b1 b2 b3 itune g0 g1 g2 vdc ring

* detectors: A decides late/early at the null, B marks which crossing
XsampA vdd vss sampb p3 p1 bb sampler
XsampB vdd vss sampb p2 p1 rot sampler
* Held in reset (clock high) so that p2 and p3 carry the same sampler input load as p1.
XsampD vdd vss vdd p3 p2 spare sampler

* differential output and divider
Xs2d vdd vss p1 p2 p3 vdc iconv outp outn div_in s2d
Xdiv vdd vss div_in p0 p1c p2c p3c div divider

* wire loads on the code nets; the leaves load their own outputs
Cw_b0 b0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_r0 r0 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_d0 d0 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_d4 d4 vss {cwire}
Cw_d5 d5 vss {cwire}
Cw_d6 d6 vss {cwire}
Cw_en en vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_p1c p1c vss {cwire}
Cw_p2c p2c vss {cwire}
Cw_p3c p3c vss {cwire}
.ends core
