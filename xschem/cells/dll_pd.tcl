pin in x
pin in y
pin out upb
pin out dn
pin io vdd
pin io vss

note "Phase detector on the falling edges of X8 (x) and Y9 (y), with a delayed reset."
note "x first asserts UP, which speeds line Y. Each input is one arbiter input, as seen by the tap."

# X INPUT
pmos N1 {xb x vdd vdd} 1 "one latch input"
pmos N2 {xb vdd vdd vdd} 1 "held off, keeps the arbiter's input structure"
nmos N3 {xb vdd x_stack vss} 1
nmos N4 {x_stack x vss vss} 1 "one latch input"
pmos N5 {x1 xb vdd vdd} 1
nmos N6 {x1 xb vss vss} 1
pmos N7 {x2 x1 vdd vdd} 1
nmos N8 {x2 x1 vss vss} 1
pmos N9 {x3 x2 vdd vdd} 1
nmos N10 {x3 x2 vss vss} 1
pmos N11 {x4 x3 vdd vdd} 1
nmos N12 {x4 x3 vss vss} 1
pmos N13 {x5 x4 vdd vdd} 1 "five stages, a set pulse of about 30 ps"
nmos N14 {x5 x4 vss vss} 1
pmos N15 {x_pulseb xb vdd vdd} 1
pmos N16 {x_pulseb x5 vdd vdd} 1
nmos N17 {x_pulseb xb x_pulse_stack vss} 1
nmos N18 {x_pulse_stack x5 vss vss} 1

# Y INPUT
pmos N19 {yb y vdd vdd} 1 "mirror of the x input"
pmos N20 {yb vdd vdd vdd} 1
nmos N21 {yb vdd y_stack vss} 1
nmos N22 {y_stack y vss vss} 1
pmos N23 {y1 yb vdd vdd} 1
nmos N24 {y1 yb vss vss} 1
pmos N25 {y2 y1 vdd vdd} 1
nmos N26 {y2 y1 vss vss} 1
pmos N27 {y3 y2 vdd vdd} 1
nmos N28 {y3 y2 vss vss} 1
pmos N29 {y4 y3 vdd vdd} 1
nmos N30 {y4 y3 vss vss} 1
pmos N31 {y5 y4 vdd vdd} 1
nmos N32 {y5 y4 vss vss} 1
pmos N33 {y_pulseb yb vdd vdd} 1
pmos N34 {y_pulseb y5 vdd vdd} 1
nmos N35 {y_pulseb yb y_pulse_stack vss} 1
nmos N36 {y_pulse_stack y5 vss vss} 1

# UP LATCH
pmos N37 {up x_pulseb vdd vdd} 1
pmos N38 {up upq vdd vdd} 1
nmos N39 {up x_pulseb up_stack vss} 1
nmos N40 {up_stack upq vss vss} 1
pmos N41 {upq rstb vdd vdd} 1
pmos N42 {upq up vdd vdd} 1
nmos N43 {upq up upq_stack vss} 1
nmos N44 {upq_stack rstb vss vss} 1

# DOWN LATCH
pmos N45 {down y_pulseb vdd vdd} 1
pmos N46 {down downq vdd vdd} 1
nmos N47 {down y_pulseb down_stack vss} 1
nmos N48 {down_stack downq vss vss} 1
pmos N49 {downq rstb vdd vdd} 1
pmos N50 {downq down vdd vdd} 1
nmos N51 {downq down downq_stack vss} 1
nmos N52 {downq_stack rstb vss vss} 1

# RESET
pmos N53 {rstb up vdd vdd} 1 "the latch and set pulse delays are enough reset delay"
pmos N54 {rstb down vdd vdd} 1
nmos N55 {rstb up rstb_stack vss} 1
nmos N56 {rstb_stack down vss vss} 1

# OUTPUTS
pmos N57 {upb up vdd vdd} 2
nmos N58 {upb up vss vss} 2
pmos N59 {downb down vdd vdd} 1 "dn is active high for the NMOS switch"
nmos N60 {downb down vss vss} 1
pmos N61 {dn downb vdd vdd} 2
nmos N62 {dn downb vss vss} 2
