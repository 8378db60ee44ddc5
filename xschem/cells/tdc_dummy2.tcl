pin in a
pin io vdd
pin io vss

pmos N1 {o a vdd vdd} 2 "2 latch inputs"
pmos N2 {o vss vdd vdd} 2 "held on, as in a latch that does not fire"
nmos N3 {o vss s vss} 2 "held off, as in a latch that does not fire"
nmos N4 {s a vss vss} 2 "2 latch inputs, bottom of stack"

note "Tap load equal to 2 arbiter inputs on the side that does not fire."
