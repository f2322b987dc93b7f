# Drawn core: the two leaf cells of cells/input_stage.spice and cells/integrator_stage.spice.
# Run by Magic in batch with the kit's start-up file (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# Each leaf's file defines draw_<cell>, which builds the cell from the kit's device generators and
# its own wires, with every port labelled on metal. Writes build/layout/<cell>.mag and .gds.
# CELLS in the environment narrows the run to some of the leaves.
set cells {input_stage integrator_stage}
if {[info exists env(CELLS)]} { set cells $env(CELLS) }
file mkdir build/layout
foreach cell $cells {
    source layout/$cell.tcl
    draw_$cell
    # the GDS first: save with a path renames the cell to that path
    gds write build/layout/$cell.gds
    save build/layout/$cell.mag
}
quit -noprompt
