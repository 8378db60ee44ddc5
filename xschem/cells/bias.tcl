pin out vbiasn
pin out vbiasp
pin io vdd
pin io vss

note "Constant-gm reference. vbiasn and vbiasp set about 0.5 uA a fin in the mirrors that use them."

# CORE
pmos N1 {vbiasn vbiasp vdd vdd} 10
pmos N2 {vbiasp vbiasp vdd vdd} 10
nmos N3 {vbiasn vbiasn vss vss} 10
nmos N4 {vbiasp vbiasn degen vss} 40 "four times N3"
res R1 {degen vss} {rscale*12k} "sets gm of N3"

# START-UP
nmos N5 {vbiasp vbiasp start vss} 1 "two diodes, conduct only while the core is off"
nmos N6 {start start vbiasn vss} 1
cap C1 {vbiasn vss} {cscale*100f} "decoupling for the mirrors"
cap C2 {vbiasp vdd} {cscale*100f} "decoupling for the mirrors"
