pin in in
pin out out
pin io vdd
pin io vss

# TAPER, ABOUT 3 A STAGE
pmos N1 {x1 in vdd vdd} 2
nmos N2 {x1 in vss vss} 2
pmos N3 {x2 x1 vdd vdd} 6
nmos N4 {x2 x1 vss vss} 6
pmos N5 {x3 x2 vdd vdd} 16
nmos N6 {x3 x2 vss vss} 16
pmos N7 {out x3 vdd vdd} 40 "50 fF of CLK_OUT with edges near 20 ps"
nmos N8 {out x3 vss vss} 40
