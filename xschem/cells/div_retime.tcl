pin in in
pin in d
pin out ck
pin out out
pin io vdd
pin io vss

note "DCO clock buffer for the first cell, and the output flop that retimes m0 on the same edge"

# CLOCK BUFFER
pmos N1 {inb in vdd vdd} 2
nmos N2 {inb in vss vss} 2
pmos N3 {ck inb vdd vdd} 6 "eight clock gates in the first cell and four here"
nmos N4 {ck inb vss vss} 6

# RETIME FLOP
pmos N5  {a ck s1 vdd} 2
pmos N6  {s1 d vdd vdd} 2
nmos N7  {a d vss vss} 2
pmos N8  {b ck vdd vdd} 2
nmos N9  {b a s2 vss} 2
nmos N10 {s2 ck vss vss} 2
pmos N11 {x b vdd vdd} 2
nmos N12 {x b s3 vss} 2
nmos N13 {s3 ck vss vss} 2

# OUTPUT DRIVER
pmos N14 {y x vdd vdd} 2
nmos N15 {y x vss vss} 2
pmos N16 {out y vdd vdd} 4
nmos N17 {out y vss vss} 4
