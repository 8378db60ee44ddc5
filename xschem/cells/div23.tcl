pin in clk
pin in modinb
pin in pb
pin out mb
pin out q
pin io vdd
pin io vss

note "TSPC 2/3 cell. The count flop holds qb and the modulus flop holds m, both sampled on the rising clock."

# COUNT FLOP, OAI21 FIRST STAGE
pmos N1  {a clk s1 vdd} 2 "clock next to a, so s1 cannot share charge into it"
pmos N2  {s1 qb vdd vdd} 2
pmos N3  {s2 mb vdd vdd} 2
pmos N4  {s1 pb s2 vdd} 2
nmos N5  {a qb s3 vss} 2
nmos N6  {s3 mb vss vss} 2
nmos N7  {s3 pb vss vss} 2
pmos N8  {b clk vdd vdd} 2 "precharge"
nmos N9  {b a s4 vss} 2
nmos N10 {s4 clk vss vss} 2
pmos N11 {qb b vdd vdd} 2
nmos N12 {qb b s5 vss} 2
nmos N13 {s5 clk vss vss} 2

# MODULUS FLOP, NOR2 FIRST STAGE
pmos N14 {ma clk s7 vdd} 2
pmos N15 {s6 qb vdd vdd} 2
pmos N16 {s7 modinb s6 vdd} 2
nmos N17 {ma qb vss vss} 2
nmos N18 {ma modinb vss vss} 2
pmos N19 {mx clk vdd vdd} 2 "precharge"
nmos N20 {mx ma s8 vss} 2
nmos N21 {s8 clk vss vss} 2
pmos N22 {m mx vdd vdd} 2
nmos N23 {m mx s9 vss} 2
nmos N24 {s9 clk vss vss} 2

# STATIC OUTPUTS
pmos N25 {mb m vdd vdd} 2
nmos N26 {mb m vss vss} 2
pmos N27 {q qb vdd vdd} 2 "drives the next cell's clock"
nmos N28 {q qb vss vss} 2
