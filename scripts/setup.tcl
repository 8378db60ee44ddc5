# Tools the flow calls, each checked by running it
set tools {
    tclsh   {tclsh <<< exit}
    xschem  {xschem --version}
    ngspice {ngspice --version}
    iverilog {iverilog -V}
    vvp     {vvp -V}
    yosys   {yosys -V}
    signoff {signoff help}
}
set missing {}
foreach {name check} $tools {
    if {[catch {exec bash -c "$check" >& /dev/null}]} { lappend missing $name }
}
if {[llength $missing]} {
    puts stderr "setup: missing tools: [join $missing {, }]"
    exit 1
}
if {![info exists env(PDK_ROOT)] || ![file exists $env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi]} {
    puts stderr "setup: PDK_ROOT must point at the kit with asap7/models/osdi/bsimcmg.osdi"
    exit 1
}

# xschem exits 1 with no netlist when HOME has no .xschem
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    puts stderr "setup: HOME is not set"
    exit 1
}
file mkdir [file join $env(HOME) .xschem]
