# Empty device cells from the layout script

The first run of layout/wsq_core.tcl wrote every generated device cell with no
geometry. The script defined Tcl procedures named `units` and `snap`, which are also
Magic commands, and the kit's device generator calls them while it draws.

Fix: every procedure of the script lives in the `wsq` namespace.
