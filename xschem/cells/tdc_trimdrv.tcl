foreach bit {4 3 2 1 0} { pin in trim$bit }
foreach bit {4 3 2 1 0} { pin out t$bit }
foreach bit {4 3 2 1 0} { pin out tb$bit }
pin io vdd
pin io vss

note "Trim line drivers: each TRIM bit drives the NMOS bank of every buffer's m node true and the PMOS bank of every y node inverted."
note "In a conversion every m node's bank pushes channel charge out of t and every y node's bank into tb, line X's"
note "ahead of line Y's. A capacitor between each pair holds both, so that line Y's edges see the lines as line X's did."

foreach bit {0 1 2 3 4} {
    pmos N1$bit [list tb$bit trim$bit vdd vdd] 4 [expr {$bit == 0 ? "inverter to the PMOS banks" : ""}]
    nmos N2$bit [list tb$bit trim$bit vss vss] 4
    pmos N3$bit [list t$bit tb$bit vdd vdd] 4 [expr {$bit == 0 ? "inverter back to the NMOS banks" : ""}]
    nmos N4$bit [list t$bit tb$bit vss vss] 4
    cap C1$bit [list t$bit tb$bit] {cscale*4p} [expr {$bit == 0 ? "with 200 fF to ground instead, the lines' bounce made line Y 5.4 ps slow on rising edges against falling" : ""}]
}
