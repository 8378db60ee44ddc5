foreach bit {4 3 2 1 0} { pin in trim$bit }
pin in vbiasn
pin out vbn
pin out vbp
pin io vdd
pin io vss

note "Line X trim DAC, a binary-weighted mirror of the bias current. A higher code speeds line X."

# FIXED PART
nmos N1 {vbp vbiasn vss vss} 26 "code 16 is nominal at tt"

# BINARY-WEIGHTED PART
nmos N2 {vbp trim0 bit0 vss} 2 "switch"
nmos N3 {bit0 vbiasn vss vss} 1
nmos N4 {vbp trim1 bit1 vss} 2
nmos N5 {bit1 vbiasn vss vss} 2
nmos N6 {vbp trim2 bit2 vss} 4
nmos N7 {bit2 vbiasn vss vss} 4
nmos N8 {vbp trim3 bit3 vss} 8
nmos N9 {bit3 vbiasn vss vss} 8
nmos N10 {vbp trim4 bit4 vss} 16
nmos N11 {bit4 vbiasn vss vss} 16

# STARVING BIAS
pmos N12 {vbp vbp vdd vdd} 8 "line headers are 4 to 5 times this"
pmos N13 {vbn vbp vdd vdd} 8
nmos N14 {vbn vbn vss vss} 8 "line footers are 4 to 5 times this"
cap C1 {vbp vdd} {cscale*200f} "holds the bias while the line switches"
cap C2 {vbn vss} {cscale*200f} "holds the bias while the line switches"
