foreach bit {4 3 2 1 0} { pin in trim$bit }
foreach bit {4 3 2 1 0} { pin out t$bit }
foreach bit {4 3 2 1 0} { pin out tb$bit }
pin io vdd
pin io vss

note "Trim line drivers: each TRIM bit drives the NMOS bank of every buffer's m node true and the PMOS bank of every y node inverted."
note "The decoupling holds each line within a millivolt while the banks' gates switch."

foreach bit {0 1 2 3 4} {
    pmos N1$bit [list tb$bit trim$bit vdd vdd] 4 [expr {$bit == 0 ? "inverter to the PMOS banks" : ""}]
    nmos N2$bit [list tb$bit trim$bit vss vss] 4
    pmos N3$bit [list t$bit tb$bit vdd vdd] 4 [expr {$bit == 0 ? "inverter back to the NMOS banks" : ""}]
    nmos N4$bit [list t$bit tb$bit vss vss] 4
    cap C1$bit [list t$bit vss] {cscale*200f} [expr {$bit == 0 ? "decoupling, many times the banks' switched channel charge" : ""}]
    cap C2$bit [list tb$bit vss] {cscale*200f}
}
