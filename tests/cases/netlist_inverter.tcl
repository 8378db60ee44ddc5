pin in a
pin out y
pin io vdd
pin io vss

note "Inverter with a stacked pull-down, used by the netlist flow tests."

pmos N1 {y a vdd vdd} 2 "pull-up, matches the stack"
nmos N2 {y a mid vss} 1 "stacked for a longer channel"
nmos N3 {mid a vss vss} 1 "stacked for a longer channel"
cap  C1 {y vss} {cscale*1.5f} "next stage"
res  R1 {a y} {rscale*20k} "self-bias"
