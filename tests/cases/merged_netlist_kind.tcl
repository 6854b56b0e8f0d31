# expect: error
# A schematic that holds a device kind which the layout lacks (here an rppd
# beside the crossbar's switches) must stop the merge with nothing written.
source tests/merged_netlist.tcl
set work [merge_folder merged_netlist_kind swap_switches]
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
merge_must_stop $work swap_switches $work/swap_switches.spice "*holds rppd, and the extraction none*" \
    "the merge stopped on the missing resistor"
