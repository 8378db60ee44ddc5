pin in a
pin io vdd
pin io vss

pmos N1 {o a vdd vdd} 1 "one latch input"
pmos N2 {o vss vdd vdd} 1 "held on, as in a latch that does not fire"
nmos N3 {o vss s vss} 1 "held off, as in a latch that does not fire"
nmos N4 {s a vss vss} 1 "one latch input, bottom of stack"

note "Tap load equal to one arbiter input on the side that does not fire."
