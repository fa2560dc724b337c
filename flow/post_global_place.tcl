# ORFS POST_GLOBAL_PLACE_TCL for wsq_cal.
# The NAND on clk goes to the site nearest the clk pin and is fixed there.
set block [ord::get_db_block]
set nand [$block findInst u_clk_in.u_nand]
set pin [[$block findBTerm clk] getBBox]
set pin_x [expr {([$pin xMin] + [$pin xMax]) / 2}]
set pin_y [expr {([$pin yMin] + [$pin yMax]) / 2}]
set width [[$nand getMaster] getWidth]

set best {}
foreach row [$block getRows] {
    set box [$row getBBox]
    set site [[$row getSite] getWidth]
    set x [expr {max([$box xMin], min($pin_x - $width / 2, [$box xMax] - $width))}]
    set x [expr {[$box xMin] + ($x - [$box xMin]) / $site * $site}]
    set distance [expr {abs($x + $width / 2 - $pin_x) + abs(([$box yMin] + [$box yMax]) / 2 - $pin_y)}]
    if {$best eq "" || $distance < [lindex $best 0]} {
        set best [list $distance $x [$box yMin] [$row getOrient]]
    }
}
lassign $best distance x y orient
$nand setOrient $orient
$nand setLocation $x $y
$nand setPlacementStatus FIRM
puts "post_global_place: u_clk_in.u_nand at ([expr {$x / 1000.0}], [expr {$y / 1000.0}]) um, [expr {$distance / 1000.0}] um from clk"
