* Stand-ins for the leaf cells of the buffer deck, a few devices each
.subckt tdc_buf a y vbn vbp vdd vss
N1 hp1 vbp vdd vdd pmos_lvt nfin=32
N2 m a hp1 vdd pmos_lvt nfin=16
N3 m a hn1 vss nmos_lvt nfin=16
N4 hn1 vbn vss vss nmos_lvt nfin=32
.ends
.subckt tdc_latch x y q vdd vss
N1 nx x vdd vdd pmos_lvt nfin=1
N4 sx x vss vss nmos_lvt nfin=1
.ends
.subckt tdc_dummy a vdd vss
N1 o a vdd vdd pmos_lvt nfin=1
.ends
.subckt tdc_dummy2 a vdd vss
N1 o a vdd vdd pmos_lvt nfin=2
.ends
.subckt tdc_dummy4 a vdd vss
N1 o a vdd vdd pmos_lvt nfin=4
.ends
.subckt tdc_dummy8 a vdd vss
N1 o a vdd vdd pmos_lvt nfin=8
.ends
.subckt tdc_trim trim4 trim3 trim2 trim1 trim0 vbiasn vbn vbp vdd vss
N1 vbp vbiasn vss vss nmos_lvt nfin=26
.ends
.subckt bias vbiasn vbiasp vdd vss
N1 vbiasn vbiasp vdd vdd pmos_lvt nfin=10
.ends
