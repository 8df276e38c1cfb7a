* wrdata case: 1 kOhm supply load, a pulse and an RC
vdd vdd 0 0.7
rload vdd 0 1k
vin b 0 pulse(0 0.7 0 20p 20p 480p 1n)
rb b c 1k
cc c 0 100f
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 50p 2n
wrdata wrdata_good.txt v(b) v(c) i(vdd)
.endc
.end
