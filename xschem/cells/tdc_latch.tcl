pin in x
pin in y
pin out q
pin io vdd
pin io vss

# X SIDE
pmos N1 {nx x vdd vdd} 1 "minimum latch input"
pmos N2 {nx ny vdd vdd} 1 "cross-coupled"
nmos N3 {nx ny sx vss} 1 "cross-coupled, top of stack"
nmos N4 {sx x vss vss} 1 "minimum latch input, bottom of stack"

# Y SIDE
pmos N5 {ny y vdd vdd} 1 "mirror of N1"
pmos N6 {ny nx vdd vdd} 1 "mirror of N2"
nmos N7 {ny nx sy vss} 1 "mirror of N3"
nmos N8 {sy y vss vss} 1 "mirror of N4"

# OUTPUT
pmos N9 {q nx vdd vdd} 1 "drives one flop input"
nmos N10 {q nx vss vss} 1 "drives one flop input"

note "Arbiter. q is high when x rises before y. Both inputs low clears it."
