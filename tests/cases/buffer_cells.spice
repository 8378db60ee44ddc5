* Stand-ins for the leaf cells of the buffer deck, a few devices each
.subckt tdc_buf_x a y trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 vdd vss
N1 m a vdd vdd pmos_lvt nfin=4
N2 m a vss vss nmos_lvt nfin=4
N3 trim4 m trim4 vss nmos_lvt nfin=168
N4 trimb4 y trimb4 vdd pmos_lvt nfin=168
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
