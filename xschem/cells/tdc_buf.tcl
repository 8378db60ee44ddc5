pin in a
pin out y
pin in vbn
pin in vbp
pin io vdd
pin io vss

# FIRST INVERTER
pmos N1 {hp1 vbp vdd vdd} 32 "header, twice the inverter"
pmos N2 {m a hp1 vdd} 16 "input of about 16 latch inputs"
nmos N3 {m a hn1 vss} 16 "same P/N ratio in both stages"
nmos N4 {hn1 vbn vss vss} 32 "footer, twice the inverter"

# SECOND INVERTER
pmos N5 {hp2 vbp vdd vdd} 40 "same share of starving"
pmos N6 {y m hp2 vdd} 20 "fanout 1.25, as the first"
nmos N7 {y m hn2 vss} 20 "fanout 1.25, as the first"
nmos N8 {hn2 vbn vss vss} 40 "same share of starving"

note "Starved line buffer. Both inverters have equal fanout and starving, so rise and fall delays match."
