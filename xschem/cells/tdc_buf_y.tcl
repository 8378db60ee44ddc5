pin in a
pin out y
foreach bit {4 3 2 1 0} { pin in trim$bit }
foreach bit {4 3 2 1 0} { pin in trimb$bit }
pin in vce
pin io vdd
pin io vss

note "Line Y buffer: two equal inverters at full overdrive, so its delay is set by the loads on m and y, not by a bias."
note "The node loads match (bank, DLL element and fill on m, bank, DLL element and ten latch inputs on y),"
note "so a rising output edge (m falling, y rising) and a falling one see the same pair of transitions."
note "Each inverter device is six instances of 5, 5, 5, 5, 4 and 4 fins, 28 against line X's 25, so tau1/tau2 stays near 9/8 by construction."

# FIRST INVERTER
foreach k {1 2 3 4 5 6} {
    pmos N1$k {m a vdd vdd} [expr {$k <= 4 ? 5 : 4}] [expr {$k == 1 ? "six instances, 28 fins, 9/8 of line X within half a percent" : ""}]
}
foreach k {1 2 3 4 5 6} {
    nmos N2$k {m a vss vss} [expr {$k <= 4 ? 5 : 4}] [expr {$k == 1 ? "six instances, as the PMOS" : ""}]
}

# SECOND INVERTER
foreach k {1 2 3 4 5 6} {
    pmos N3$k {y m vdd vdd} [expr {$k <= 4 ? 5 : 4}] [expr {$k == 1 ? "equal to the first inverter" : ""}]
}
foreach k {1 2 3 4 5 6} {
    nmos N4$k {y m vss vss} [expr {$k <= 4 ? 5 : 4}]
}

# TRIM BANK ON M
# NMOS gates with source and drain on the trim bit: a low bit forms the channel
# while m is above threshold, which covers m's falling edge in a rising conversion.
nmos N50 {trim0 m trim0 vss} 10 "weights 10, 22, 44, 88, 176 fins: each bit above the sum of those below it"
nmos N51 {trim1 m trim1 vss} 22
nmos N52 {trim2 m trim2 vss} 44
nmos N53 {trim3 m trim3 vss} 88
nmos N54 {trim4 m trim4 vss} 176 "a high bit turns the channel off, so a higher code is faster"

# TRIM BANK ON Y
# PMOS gates with source and drain on the inverted bit: a low bit forms the channel
# while y is below vdd less threshold, which covers y's rising edge.
pmos N60 {trimb0 y trimb0 vdd} 10 "same weights as on m"
pmos N61 {trimb1 y trimb1 vdd} 22
pmos N62 {trimb2 y trimb2 vdd} 44
pmos N63 {trimb3 y trimb3 vdd} 88
pmos N64 {trimb4 y trimb4 vdd} 176

# DLL ELEMENT
# NMOS gates with source and drain on the DLL's element control: a higher vce
# forms less channel and speeds the buffer by up to 5 %. Equal elements on m and
# y move rising and falling edges alike, and their kicks on vce cancel.
nmos N70 {vce m vce vss} 36 "line X carries the same element with its control at vss"
nmos N71 {vce y vce vss} 36

# FILL ON M
pmos N80 {vdd m vdd vdd} 10 "the gates of ten latch inputs, as y carries"
nmos N81 {vss m vss vss} 10
