* Constant-current bias with low-pass to its mirrors
.subckt ibias vdd vss iref iconv

* core
Npa gp gp vdd vdd pmos_lvt l=40n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07
Npb gn gp vdd vdd pmos_lvt l=40n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07
Nna gn gn vss vss nmos_lvt l=40n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Nnb gp gn xs vss nmos_lvt l=40n nfin=8 asej=5.4e-15 adej=5.4e-15 psej=8.32e-07 pdej=8.32e-07 $ 8:1 sets the gate-source difference across Nres
Nres xs vdd vss vss nmos_lvt l=40n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ triode device as the resistor, so the current is device-referenced

* start-up
Nsu1 sx vss sy vdd pmos_lvt l=40n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07 $ two in series for a weak pull-up
Nsu0 sy vss vdd vdd pmos_lvt l=40n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07
Nsu2 sx gn vss vss nmos_lvt l=20n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07
Nsu3 gp sx gn vss nmos_lvt l=40n nfin=1 asej=6.75e-16 adej=6.75e-16 psej=1.04e-07 pdej=1.04e-07

* low-pass
Rf gn gf {400k*rscale}
Cf gf vss {1p*cscale}

* outputs
Nref iref gf vss vss nmos_lvt l=40n nfin=2 asej=1.35e-15 adej=1.35e-15 psej=2.08e-07 pdej=2.08e-07
Nconv iconv gf vss vss nmos_lvt l=40n nfin=4 asej=2.7e-15 adej=2.7e-15 psej=4.16e-07 pdej=4.16e-07

* wire loads
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
Cw_xs xs vss {cwire}
Cw_sx sx vss {cwire}
Cw_sy sy vss {cwire}
Cw_gf gf vss {cwire}
.ends ibias
