pin in mb
pin in divn4
pin in divn3
pin in divn2
pin in divn1
pin in divn0
pin out pb4
pin out pb3
pin out pb2
pin out pb1
pin out pb0
pin io vdd
pin io vss

note "Modulus register, loaded as m0 rises, one DCO cycle before the first cell decides."
note "Outputs are inverted (pb = not divn) and dynamic between loads."

# LOAD CLOCK
pmos N1 {load mb vdd vdd} 3
nmos N2 {load mb vss vss} 3

# BIT 4
pmos N3 {a4 load u4 vdd} 1
pmos N4 {u4 divn4 vdd vdd} 1
nmos N5 {a4 divn4 vss vss} 1
pmos N6 {b4 load vdd vdd} 1
nmos N7 {b4 a4 v4 vss} 1
nmos N8 {v4 load vss vss} 1
pmos N9 {pb4 b4 vdd vdd} 1
nmos N10 {pb4 b4 w4 vss} 1
nmos N11 {w4 load vss vss} 1

# BIT 3
pmos N12 {a3 load u3 vdd} 1
pmos N13 {u3 divn3 vdd vdd} 1
nmos N14 {a3 divn3 vss vss} 1
pmos N15 {b3 load vdd vdd} 1
nmos N16 {b3 a3 v3 vss} 1
nmos N17 {v3 load vss vss} 1
pmos N18 {pb3 b3 vdd vdd} 1
nmos N19 {pb3 b3 w3 vss} 1
nmos N20 {w3 load vss vss} 1

# BIT 2
pmos N21 {a2 load u2 vdd} 1
pmos N22 {u2 divn2 vdd vdd} 1
nmos N23 {a2 divn2 vss vss} 1
pmos N24 {b2 load vdd vdd} 1
nmos N25 {b2 a2 v2 vss} 1
nmos N26 {v2 load vss vss} 1
pmos N27 {pb2 b2 vdd vdd} 1
nmos N28 {pb2 b2 w2 vss} 1
nmos N29 {w2 load vss vss} 1

# BIT 1
pmos N30 {a1 load u1 vdd} 1
pmos N31 {u1 divn1 vdd vdd} 1
nmos N32 {a1 divn1 vss vss} 1
pmos N33 {b1 load vdd vdd} 1
nmos N34 {b1 a1 v1 vss} 1
nmos N35 {v1 load vss vss} 1
pmos N36 {pb1 b1 vdd vdd} 1
nmos N37 {pb1 b1 w1 vss} 1
nmos N38 {w1 load vss vss} 1

# BIT 0
pmos N39 {a0 load u0 vdd} 1
pmos N40 {u0 divn0 vdd vdd} 1
nmos N41 {a0 divn0 vss vss} 1
pmos N42 {b0 load vdd vdd} 1
nmos N43 {b0 a0 v0 vss} 1
nmos N44 {v0 load vss vss} 1
pmos N45 {pb0 b0 vdd vdd} 1
nmos N46 {pb0 b0 w0 vss} 1
nmos N47 {w0 load vss vss} 1
