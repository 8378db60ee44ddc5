pin in ref
pin out rstb
pin out setb
pin io vdd
pin io vss

note "Input latch timing from REF. rstb is low from REF + 0.4 ns after REF falls until REF + 1 ns after it falls."
note "setb (backup set of the DIV latch) is low from 1 ns after REF rises until the reset starts."

# FIRST DELAY, 0.4 NS
pmos N1 {refb ref vdd vdd} 2
nmos N2 {refb ref vss vss} 2
res R1 {refb slow1} {rscale*36k} "0.4 ns with C1 and the inverter threshold"
cap C1 {slow1 vss} {cscale*16f}
pmos N3 {early slow1 vdd vdd} 1
nmos N4 {early slow1 vss vss} 1
pmos N5 {earlyb early vdd vdd} 1
nmos N6 {earlyb early vss vss} 1
pmos N7 {late earlyb vdd vdd} 1
nmos N8 {late earlyb vss vss} 1
pmos N9 {lateb late vdd vdd} 1
nmos N10 {lateb late vss vss} 1

# SECOND DELAY, 0.6 NS MORE
res R2 {earlyb slow2} {rscale*40k} "0.6 ns with C2"
cap C2 {slow2 vss} {cscale*16f}
pmos N11 {window slow2 vdd vdd} 1
nmos N12 {window slow2 vss vss} 1

# OUTPUTS
pmos N13 {rstb window vdd vdd} 2 "reset: window high and the late copy low"
pmos N14 {rstb lateb vdd vdd} 2
nmos N15 {rstb window reset_stack vss} 2
nmos N16 {reset_stack lateb vss vss} 2
pmos N17 {setb window vdd vdd} 2 "backup set: window high and the early copy high"
pmos N18 {setb early vdd vdd} 2
nmos N19 {setb window set_stack vss} 2
nmos N20 {set_stack early vss vss} 2
