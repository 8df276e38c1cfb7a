* mismatch case: two small cells in the house style

.subckt stage vdd vss in out
Nn1 out in vss vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-7 pdej=4.16e-7 $ pull-down
Np1 out in vdd vdd pmos_lvt l=20n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-7 pdej=2.08e-7 $ pull-up
Cw_out out vss {cwire}
.ends stage

.subckt s2d vdd vss p1 p2 p3 vdc vp vn
R1 p1 vp {2k*rscale} $ interpolator
R2 p3 vp {2k*rscale}
R3 p2 vn {2k*rscale}
R4 vdc vn {2k*rscale}
R5 vp vn {50k*rscale} $ not matched
Nn2 vp vn vss vss nmos_lvt l=40n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-7 pdej=1.04e-7
Cw_vp vp vss {cwire}
Cw_vn vn vss {cwire}
.ends s2d
