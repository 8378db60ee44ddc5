pin in en
foreach bit {6 5 4 3 2 1 0} { pin in band$bit }
foreach bit {8 7 6 5 4 3 2 1 0} { pin in fine$bit }
pin out out
pin io vdd
pin io vss

note "Three-stage ring on a switched PMOS header. BAND up raises the frequency, FINE up lowers it."
note "band6:band5 select the header range, band4:band0 the capacitor bank, fine8:fine0 the fine array."

# RANGE DECODE
pmos N1 {decode_nor band5 vdd vdd} 2 "header1 low for range 1 and up"
pmos N2 {header1 band6 decode_nor vdd} 2
nmos N3 {header1 band5 vss vss} 2
nmos N4 {header1 band6 vss vss} 2
pmos N5 {header2 band6 vdd vdd} 2 "header2 low for range 2 and up"
nmos N6 {header2 band6 vss vss} 2
pmos N7 {header3 band5 vdd vdd} 2 "header3 low for range 3 only"
pmos N8 {header3 band6 vdd vdd} 2
nmos N9 {header3 band5 decode_stack vss} 2
nmos N10 {decode_stack band6 vss vss} 2

# HEADER
pmos N11 {vring vss vdd vdd} 7 "always on, sets range 0"
pmos N12 {vring header1 vdd vdd} 6 "range 1, about 1.4x range 0"
pmos N13 {vring header2 vdd vdd} 16 "range 2, about 1.4x range 1"
pmos N14 {vring header3 vdd vdd} 160 "range 3, header nearly unstarved"

# RING
pmos N15 {ring1 ring3 vring vdd} 48 "NAND stage holds the ring while en is low"
pmos N16 {ring1 en vring vdd} 4 "pulls ring1 up while en is low"
nmos N17 {ring1 ring3 ring_stack vss} 64 "series pair widened to match an inverter"
nmos N18 {ring_stack en vss vss} 64
pmos N19 {ring2 ring1 vring vdd} 48
nmos N20 {ring2 ring1 vss vss} 48
pmos N21 {ring3 ring2 vring vdd} 48
nmos N22 {ring3 ring2 vss vss} 48
foreach stage {1 2 3} {
    cap Cring$stage "ring$stage vss" {cscale*22f} "fixed load, sets the top band"
}

# BANK GATES
set index 23
foreach bit {0 1 2 3 4} {
    pmos N$index "bank_gate$bit band$bit vdd vdd" 2 "cap switched in while band$bit is low"
    incr index
    nmos N$index "bank_gate$bit band$bit vss vss" 2
    incr index
}

# BANK AND FINE CAPACITORS
# A capacitor in series with an off switch still sees the 0.15 fF wire and the drain
# of its switch, so each value is solved for its step against that node and not scaled
# from the LSB. Rows are bit, switch fins and capacitor.
set bank {
    0 2 0.863f
    1 4 1.613f
    2 8 3.101f
    3 16 6.069f
    4 32 12.00f
}
set fine {
    0 1 23.3a
    1 1 33.9a
    2 1 49.8a
    3 1 74.5a
    4 1 114a
    5 1 179a
    6 2 297a
    7 2 505a
    8a 2 505a
    8b 2 505a
}
foreach stage {1 2 3} {
    foreach {bit fins value} $bank {
        cap Cbank${stage}_$bit "ring$stage stage${stage}_bank$bit" "cscale*$value" "bank step [expr {1 << $bit}] LSB"
        nmos N$index "stage${stage}_bank$bit bank_gate$bit vss vss" $fins "RC near 2 ps with its capacitor"
        incr index
    }
    foreach {bit fins value} $fine {
        set gate fine[string index $bit 0]
        if {$gate eq "fine8"} {
            set reason "half of fine8, built as a fine7 cell to hold the mid-code step"
        } else {
            set reason "fine step [expr {1 << $bit}] LSB"
        }
        cap Cfine${stage}_$bit "ring$stage stage${stage}_fine$bit" "cscale*$value" $reason
        nmos N$index "stage${stage}_fine$bit $gate vss vss" $fins "small drain keeps the off node light"
        incr index
    }
}

# OUTPUT BUFFER
pmos N$index {buffer1 ring2 vring vdd} 4 "first stage on the ring supply keeps its threshold centred"
incr index
nmos N$index {buffer1 ring2 vss vss} 4
incr index
pmos N$index {buffer2 buffer1 vdd vdd} 4 "strong pull-down for the low swing of buffer1"
incr index
nmos N$index {buffer2 buffer1 vss vss} 8
incr index
pmos N$index {out buffer2 vdd vdd} 8
incr index
nmos N$index {out buffer2 vss vss} 8
