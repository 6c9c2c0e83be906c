# thr_dac netlisted without its current cells

## Symptom

After the current cell moved into its own schematic, `scripts/netlist.tcl thr_dac` ran
without an error, but the netlist held only the reference, the cascode bias, the load
resistors and the filter. None of the 19 thr_dac_cell instances was there.

## Cause

The parent placed the symbol as `thr_dac_cell.sym`. xschem looks a symbol up along its
library path, which holds the kit's folders and the folder it was started from, never the
folder of the schematic that places it. The netlist script starts xschem from the project
root, so the symbol was not found, and xschem leaves an instance with a missing symbol out
of the netlist without stopping.

## Fix

thr_dac places `cells/thr_dac_cell.sym`, which resolves from the project root, where make
runs the netlist script. A netlist made from another folder would again lose the cells
silently, and the dac bench would then print a range near zero, far below its row.
