# Adds the kit's EXTBlock layer (111/0) over every rppd resistor of a layout
# that Magic wrote, which leaves it out: 0.18 um round the resistor's poly,
# in the top cell. A layout with no rppd is left as it is. When the step
# fails the layout is deleted, so the build stops.
#   tclsh scripts/rppd_extblock.tcl CELL.gds CELL

lassign $argv gds cell
if {$cell eq "" || ![file exists $gds]} {
    puts stderr "rppd_extblock: give a layout that exists and its top cell"
    exit 1
}

set extblock {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell(sys.argv[2])
if top is None:
    sys.exit("no cell " + sys.argv[2])
found = False
for inst in top.each_inst():
    if inst.cell.name.startswith("rppd"):
        poly = db.Region(inst.cell.begin_shapes_rec(layout.layer(5, 0)))
        poly += db.Region(inst.cell.begin_shapes_rec(layout.layer(128, 0)))
        area = poly.transformed(inst.cplx_trans).bbox().to_dtype(layout.dbu).enlarged(0.18)
        top.shapes(layout.layer(111, 0)).insert(area)
        found = True
if found:
    layout.write(sys.argv[1])
}
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
if {[catch {exec $python -c $extblock $gds $cell} message]} {
    puts stderr "rppd_extblock: $message"
    file delete $gds
    exit 1
}
