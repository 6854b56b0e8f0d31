# expect: error
# A schematic that holds a device kind which the layout lacks (here an rppd
# beside the crossbar's switches) must stop the merge with nothing written.
set work [file normalize build/tests/merged_netlist_kind]
file delete -force $work
file mkdir $work
file copy build/layout/swap_switches.gds $work
set schematic [open $work/swap_switches.spice w]
set in [open build/netlist/swap_switches.spice]
while {[gets $in line] >= 0} {
    if {[string match -nocase .ends* $line]} {
        puts $schematic "XRX OUTT OUTR VSS rppd w=1e-6 l=2e-6 m=1 b=0"
    }
    puts $schematic $line
}
close $in
close $schematic
set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set script [file normalize scripts/merged_netlist.tcl]
set ::env(CELL) swap_switches
set ::env(SCHEMATIC) $work/swap_switches.spice
cd $work
if {[catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1} message]} {
    if {[string match "*holds rppd, and the extraction none*" $message] && ![file exists swap_switches.merged.spice]} {
        error "the merge stopped on the missing resistor"
    }
    puts "the merge failed for another reason: $message"
}
