pin in dco
pin in ref
pin in bypass
pin out out
pin out state
pin io vdd
pin io vss

note "Each enable is synchronised by two falling-edge flops in its own clock domain and waits for the other to clear."
note "The DCO side is TSPC and is dynamic while the DCO runs. The REF side is static, so en_ref holds through a lost reference."

# DCO SYNC 1, NOR(bypass, state) ON FALLING DCO
pmos N1  {u1 bypass vdd vdd} 2
pmos N2  {a1 state u1 vdd} 2
nmos N3  {a1 dco v1 vss} 2 "clock next to a1, so v1 cannot share charge into it"
nmos N4  {v1 bypass vss vss} 2
nmos N5  {v1 state vss vss} 2
nmos N6  {b1 dco vss vss} 2 "predischarge"
pmos N7  {b1 a1 w1 vdd} 2
pmos N8  {w1 dco vdd vdd} 2
nmos N9  {x1 b1 vss vss} 2
pmos N10 {x1 b1 y1 vdd} 2
pmos N11 {y1 dco vdd vdd} 2

# DCO SYNC 2
pmos N12 {a2 x1 vdd vdd} 2
nmos N13 {a2 dco v2 vss} 2
nmos N14 {v2 x1 vss vss} 2
nmos N15 {b2 dco vss vss} 2 "predischarge"
pmos N16 {b2 a2 w2 vdd} 2
pmos N17 {w2 dco vdd vdd} 2
nmos N18 {en_dco_b b2 vss vss} 2
pmos N19 {en_dco_b b2 y2 vdd} 2
pmos N20 {y2 dco vdd vdd} 2
pmos N21 {en_dco en_dco_b vdd vdd} 2
nmos N22 {en_dco en_dco_b vss vss} 2

# REF CLOCK PHASES
pmos N23 {refb ref vdd vdd} 2
nmos N24 {refb ref vss vss} 2
pmos N25 {refd refb vdd vdd} 2
nmos N26 {refd refb vss vss} 2

# REF SYNC 1, bypass AND en_dco_b, MASTER OPEN WHILE REF HIGH
pmos N27 {c1 bypass vdd vdd} 1
pmos N28 {c1 en_dco_b vdd vdd} 1
pmos N29 {m1 refb c1 vdd} 1
nmos N30 {m1 refd d1 vss} 1
nmos N31 {d1 bypass e1 vss} 1
nmos N32 {e1 en_dco_b vss vss} 1
pmos N33 {mb1 m1 vdd vdd} 1
nmos N34 {mb1 m1 vss vss} 1
pmos N35 {f1 mb1 vdd vdd} 1
pmos N36 {m1 refd f1 vdd} 1
nmos N37 {m1 refb g1 vss} 1
nmos N38 {g1 mb1 vss vss} 1
pmos N39 {h1 m1 vdd vdd} 1
pmos N40 {s1 refd h1 vdd} 1
nmos N41 {s1 refb i1 vss} 1
nmos N42 {i1 m1 vss vss} 1
pmos N43 {sb1 s1 vdd vdd} 1
nmos N44 {sb1 s1 vss vss} 1
pmos N45 {j1 sb1 vdd vdd} 1
pmos N46 {s1 refb j1 vdd} 1
nmos N47 {s1 refd k1 vss} 1
nmos N48 {k1 sb1 vss vss} 1

# REF SYNC 2
pmos N49 {c2 s1 vdd vdd} 1
pmos N50 {m2 refb c2 vdd} 1
nmos N51 {m2 refd d2 vss} 1
nmos N52 {d2 s1 vss vss} 1
pmos N53 {mb2 m2 vdd vdd} 1
nmos N54 {mb2 m2 vss vss} 1
pmos N55 {f2 mb2 vdd vdd} 1
pmos N56 {m2 refd f2 vdd} 1
nmos N57 {m2 refb g2 vss} 1
nmos N58 {g2 mb2 vss vss} 1
pmos N59 {h2 m2 vdd vdd} 1
pmos N60 {en_ref refd h2 vdd} 1
nmos N61 {en_ref refb i2 vss} 1
nmos N62 {i2 m2 vss vss} 1
pmos N63 {en_ref_b en_ref vdd vdd} 1
nmos N64 {en_ref_b en_ref vss vss} 1
pmos N65 {j2 en_ref_b vdd vdd} 1
pmos N66 {en_ref refb j2 vdd} 1
nmos N67 {en_ref refd k2 vss} 1
nmos N68 {k2 en_ref_b vss vss} 1
pmos N69 {state en_ref_b vdd vdd} 2
nmos N70 {state en_ref_b vss vss} 2

# OUTPUT GATES
pmos N71 {gd dco vdd vdd} 2
pmos N72 {gd en_dco vdd vdd} 2
nmos N73 {gd dco n1 vss} 4 "stacked pull-down sized for equal rise and fall"
nmos N74 {n1 en_dco vss vss} 4
pmos N75 {gr refd vdd vdd} 2
pmos N76 {gr en_ref vdd vdd} 2
nmos N77 {gr refd n2 vss} 4
nmos N78 {n2 en_ref vss vss} 4
pmos N79 {out gd vdd vdd} 2
pmos N80 {out gr vdd vdd} 2
nmos N81 {out gd n3 vss} 4
nmos N82 {n3 gr vss vss} 4
