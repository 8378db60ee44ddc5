pin in clk
pin in hold
pin in pb
pin out mb
pin io vdd
pin io vss

note "Last 2/3 cell. While hold is high its clock is gated off and it rests at q = 0, m = 1,"
note "the state that begins a full count, so the chain below it runs as 8 to 15."

# CLOCK GATE
pmos N1  {enable hold vdd vdd} 1
nmos N2  {enable hold vss vss} 1
pmos N3  {ckb clk vdd vdd} 2
pmos N4  {ckb enable vdd vdd} 2
nmos N5  {ckb clk s1 vss} 2
nmos N6  {s1 enable vss vss} 2
pmos N7  {ck ckb vdd vdd} 2
nmos N8  {ck ckb vss vss} 2

# COUNT FLOP, OAI21 FIRST STAGE
pmos N9  {a ck s2 vdd} 2 "clock next to a, so s2 cannot share charge into it"
pmos N10 {s2 qb vdd vdd} 2
pmos N11 {s3 mb vdd vdd} 2
pmos N12 {s2 pb s3 vdd} 2
nmos N13 {a qb s4 vss} 2
nmos N14 {s4 mb vss vss} 2
nmos N15 {s4 pb vss vss} 2
pmos N16 {b ck vdd vdd} 2 "precharge"
nmos N17 {b a s5 vss} 2
nmos N18 {s5 ck vss vss} 2
pmos N19 {qb b vdd vdd} 2
nmos N20 {qb b s6 vss} 2
nmos N21 {s6 ck vss vss} 2

# MODULUS FLOP, MODIN TIED HIGH
pmos N22 {ma ck s7 vdd} 2
pmos N23 {s7 qb vdd vdd} 2
nmos N24 {ma qb vss vss} 2
pmos N25 {mx ck vdd vdd} 2 "precharge"
nmos N26 {mx ma s8 vss} 2
nmos N27 {s8 ck vss vss} 2
pmos N28 {m mx vdd vdd} 2
nmos N29 {m mx s9 vss} 2
nmos N30 {s9 ck vss vss} 2

# HOLD STATE
pmos N31 {qb enable vdd vdd} 1 "forces q = 0 while held, clock is low so nothing fights it"
pmos N32 {m enable vdd vdd} 1 "forces m = 1, which also holds the cell below at modin = 1"

pmos N33 {mb m vdd vdd} 2
nmos N34 {mb m vss vss} 2
