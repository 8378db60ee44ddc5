.subckt dll_cp upb dn en vctrl vbiasn vdd vss
N13 vctrl upb up_source vdd pmos_lvt nfin=4
N14 vctrl dn down_source vss nmos_lvt nfin=4
C1 vctrl vss {cscale*100f} m=1
Cw1 up_source 0 {cwire}
.ends
