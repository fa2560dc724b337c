# Floating enable in the kit-cell logic

After the logic's enable input was renamed en_int, the kit-cell subcircuit written by
flow/logic_cells.tcl still listed its second port as `en`. The netlist's `en_int` then
became an internal node that nothing drove, on the gates of the clock NAND and the reset
AND. ngspice found the matrix singular at that node and fell back from its operating
point, and the logic still reached `ready` in the power bench, with a listening power
of 0.074 mW at tt instead of 0.0711 mW.

## Cause

The subcircuit's port list is written by hand in the converter and was not compared with
the ports of the netlist.

## Fix

The list names `en_int`, and the converter fails unless its ports are exactly the
netlist's inputs and outputs. With the old list it now stops with both lists printed.
