* Modular divider, N = 16 + p
.subckt divider vdd vss fin p0 p1 p2 p3 div
X0 vdd vss fin mod1 p0 f1 mod0 tspc23
X1 vdd vss f1 mod2 p1 f2 mod1 tspc23
X2 vdd vss f2 div p2 f3 mod2 tspc23

* last cell always enabled, its modout (high for 8 input cycles) clocks the logic
X3 vdd vss f3 vdd p3 f4 div tspc23
.ends divider
