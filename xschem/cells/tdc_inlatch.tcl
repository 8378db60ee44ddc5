pin in a
pin in setb
pin in rstb
pin out q
pin io vdd
pin io vss

note "Input latch. The rising edge of a sets it, setb low sets it too, rstb low clears it."
note "Edge-triggered so that a clock still high during the reset window cannot set it again."

# EDGE DETECTOR
pmos N1 {d1 a vdd vdd} 1
nmos N2 {d1 a vss vss} 1
pmos N3 {d2 d1 vdd vdd} 1
nmos N4 {d2 d1 vss vss} 1
pmos N5 {d3 d2 vdd vdd} 1
nmos N6 {d3 d2 vss vss} 1
pmos N7 {d4 d3 vdd vdd} 1
nmos N8 {d4 d3 vss vss} 1
pmos N9 {d5 d4 vdd vdd} 1 "five stages, a set pulse of about 30 ps"
nmos N10 {d5 d4 vss vss} 1
pmos N11 {pulseb a vdd vdd} 2
pmos N12 {pulseb d5 vdd vdd} 2
nmos N13 {pulseb a pulse_stack vss} 2
nmos N14 {pulse_stack d5 vss vss} 2

# SR LATCH
pmos N15 {qa pulseb vdd vdd} 2
pmos N16 {qa setb vdd vdd} 2
pmos N17 {qa qb vdd vdd} 2
nmos N18 {qa pulseb set_stack1 vss} 3 "three-high stack, wider"
nmos N19 {set_stack1 setb set_stack2 vss} 3
nmos N20 {set_stack2 qb vss vss} 3
pmos N21 {qb rstb vdd vdd} 2
pmos N22 {qb qa vdd vdd} 2
nmos N23 {qb qa reset_stack vss} 2
nmos N24 {reset_stack rstb vss vss} 2

# OUTPUT
pmos N25 {qab qa vdd vdd} 2
nmos N26 {qab qa vss vss} 2
pmos N27 {q qab vdd vdd} 6 "drives a line buffer input"
nmos N28 {q qab vss vss} 6 "drives a line buffer input"
