* TSPC divide-by-2/3 cell for a modular divider chain
.subckt tspc23 vdd vss fin modin p fo modout

* toggle register, q1 next = not (q1 or (m and p))
* Keep the clock PMOS next to a1 and a2. At the supply end it let the charged stack nodes share onto a1
* while the clock was high, which half opened Nn2a and flipped q1 within the cycle.
Np1q vdd q1 s1a vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=3.12e-7 pdej=3.12e-7 $ three-high stack must pull a1 up in half an input cycle
Np1m s1a m s1b vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=3.12e-7 pdej=3.12e-7 $ as Np1q
Np1p s1a p s1b vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=3.12e-7 pdej=3.12e-7 $ as Np1q
Np1c s1b fin a1 vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=3.12e-7 pdej=3.12e-7 $ as Np1q
Nn1q a1 q1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-7 pdej=1.04e-7 $ single device, light load on q1
Nn1m a1 m s1c vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-7 pdej=1.04e-7 $ swallow path has a whole cycle
Nn1p s1c p vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-7 pdej=1.04e-7 $ static program bit
* Nk1 and Nk2 hold b1 and b2 high while the output is low. In the long clock-high phase of a slow cell the
* clock edge lifts a floating a1 to about 0.2 V, and Nn2a then leaks b1 down far enough to flip q1.
Np2 b1 fin vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-7 pdej=1.04e-7 $ precharge has the whole low phase
Nn2a b1 a1 s2 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-7 pdej=2.08e-7 $ evaluate fast, sets clock to q
Nn2c s2 fin vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-7 pdej=2.08e-7 $ as the evaluate device
Nk1 b1 q1 vdd vdd pmos_lvt l=40n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-7 pdej=1.04e-7 $ long and single so the evaluate stack wins by two to one
* Output pull-downs are minimum. q1 and m are never high two cycles running, so the usual TSPC glitch
* (a held-high output pulled down before b1 falls) cannot occur.
Np3 q1 b1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-7 pdej=2.08e-7 $ drives q1 and the fo inverter
Nn3c q1 fin s3 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-7 pdej=1.04e-7 $ minimum
Nn3b s3 b1 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-7 pdej=1.04e-7 $ minimum

* end-of-cycle register, m next = q1 and modin
Np4q vdd fo s4a vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-7 pdej=2.08e-7 $ modin arrives cycles ahead, smaller than the toggle stack
Np4m s4a modinb s4b vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-7 pdej=2.08e-7 $ as Np4q
Np4c s4b fin a2 vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-7 pdej=2.08e-7 $ as Np4q
Nn4q a2 fo vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-7 pdej=1.04e-7 $ minimum
Nn4m a2 modinb vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-7 pdej=1.04e-7 $ minimum
Np5 b2 fin vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-7 pdej=1.04e-7 $ precharge has the whole low phase
Nn5a b2 a2 s5 vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-7 pdej=2.08e-7 $ m feeds the toggle stack within one cycle
Nn5c s5 fin vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-7 pdej=2.08e-7 $ as the evaluate device
Nk2 b2 m vdd vdd pmos_lvt l=40n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-7 pdej=1.04e-7 $ keeper, as Nk1
Np6 m b2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-7 pdej=2.08e-7 $ drives the swallow gates and the buffer
Nn6c m fin s6 vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-7 pdej=1.04e-7 $ minimum
Nn6b s6 b2 vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-7 pdej=1.04e-7 $ minimum

* output to the next cell, also q1 inverse for the end-of-cycle gate
Np7 fo q1 vdd vdd pmos_lvt l=20n nfin=3 asej=2.025e-15 adej=2.025e-15 psej=3.12e-7 pdej=3.12e-7 $ clocks the next cell, about 12 gates
Nn7 fo q1 vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-7 pdej=2.08e-7 $ as the pull-up

* modulus input inverse
Np8 modinb modin vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-7 pdej=1.04e-7 $ minimum, light load on the next cell
Nn8 modinb modin vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-7 pdej=1.04e-7 $ minimum

* modulus output buffer
Np9 mb m vdd vdd pmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-7 pdej=1.04e-7 $ minimum, keeps m fast
Nn9 mb m vss vss nmos_lvt l=20n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-7 pdej=1.04e-7 $ minimum
Np10 modout mb vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-7 pdej=2.08e-7 $ drives the previous cell or the logic
Nn10 modout mb vss vss nmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-7 pdej=2.08e-7 $ as the pull-up

* wire loads
Cw_s1a s1a vss {cwire}
Cw_s1b s1b vss {cwire}
Cw_s1c s1c vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_s4a s4a vss {cwire}
Cw_s4b s4b vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_s5 s5 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_s6 s6 vss {cwire}
Cw_m m vss {cwire}
Cw_fo fo vss {cwire}
Cw_modinb modinb vss {cwire}
Cw_mb mb vss {cwire}
Cw_modout modout vss {cwire}
.ends tspc23
