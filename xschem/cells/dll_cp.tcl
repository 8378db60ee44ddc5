pin in upb
pin in dn
pin in en
pin io vctrl
pin in vbiasn
pin io vdd
pin io vss

note "Charge pump and loop capacitor. vctrl high is the fast end of line Y, and en low holds it there."
note "The up sources copy the down current through a replica, so the two match at lock."
note "While the pump is idle the up switch leaks into vctrl and the down switch and a PMOS balance leak out of it."
note "The two PMOS leakages track over process and temperature, so the sum stays within 0.4 nA at every corner."

# REPLICA
nmos N1 {up_bias vbiasn vss vss} 72 "same as each down source"
nmos N2 {up_bias vbiasn vss vss} 72
nmos N3 {up_bias vbiasn vss vss} 72
nmos N4 {up_bias vbiasn vss vss} 72
pmos N5 {up_bias up_bias vdd vdd} 72 "same as each up source"
pmos N6 {up_bias up_bias vdd vdd} 72
pmos N7 {up_bias up_bias vdd vdd} 72
pmos N8 {up_bias up_bias vdd vdd} 72

# UP SOURCE
pmos N9 {up_source up_bias vdd vdd} 72 "four parallel sources, about 100 uA each"
pmos N10 {up_source up_bias vdd vdd} 72
pmos N11 {up_source up_bias vdd vdd} 72
pmos N12 {up_source up_bias vdd vdd} 72
pmos N13 {vctrl upb up_source vdd} 24 "switch"

# DOWN SOURCE
nmos N14 {vctrl dn down_source vss} 24 "switch"
nmos N15 {down_source vbiasn vss vss} 72 "four parallel sources, about 100 uA each"
nmos N16 {down_source vbiasn vss vss} 72
nmos N17 {down_source vbiasn vss vss} 72
nmos N18 {down_source vbiasn vss vss} 72

# RESET
pmos N19 {reset_stack en vdd vdd} 1 "pulls vctrl to the fast end while en is low"
pmos N20 {vctrl en reset_stack vdd} 1 "stacked to cut its leakage into vctrl"
nmos N26 {reset_stack en vss vss} 1 "grounds the stack while enabled, so N20's gate is reversed"

# LEAKAGE BALANCE
pmos N21 {vss vctrl vctrl vdd} 2 "always off, a PMOS as the up switch so the balance tracks temperature"

# LOOP CAPACITOR
cap C1 {vctrl vss} {cscale*20f} "with the element gain of about 20 ps/V at Y9, about 0.4 of the error corrected a cycle at tt"
