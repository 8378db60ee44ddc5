* Two small cells for the gate count of the DCO's load
.subckt div_retime in d ck out vdd vss
N1 inb in vdd vdd pmos_lvt nfin=2
N2 inb in vss vss nmos_lvt nfin=3
N3 ck inb vdd vdd pmos_lvt nfin=6
N4 ck inb vss vss nmos_lvt nfin=6
.ends
.subckt clkmux dco ref bypass out
+ state vdd vss
N3 a1 dco v1 vss nmos_lvt nfin=2
N6 b1 dco vss vss nmos_lvt nfin=4
N8 w1 dco vdd vdd pmos_lvt nfin=5
N9 x1 ref vss vss nmos_lvt nfin=7
.ends
.subckt nofins a y vdd vss
N1 y a vdd vdd pmos_lvt
.ends
