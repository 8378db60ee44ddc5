pin in a
pin io vdd
pin io vss

note "Line end: the input of one more buffer, so the last tap sees the gate and Miller load of the taps before it."
note "Single instances, since no delay is taken from it. Line Y's last tap sees line X's input, 3 fins short, inside the DLL's range."

pmos N1 {m a vdd vdd} 25 "the first inverter of a line X buffer"
nmos N2 {m a vss vss} 25
pmos N3 {vdd m vdd vdd} 35 "the second inverter's gates and the fill"
nmos N4 {vss m vss vss} 35
