# quantizer_core: the placement of the core's three drawn leaf cells (spice/quantizer_core.sp).
#
# Floor plan: the adder array at the origin, its two switch banks along the south and its capacitor
# array in the middle of the north half; the bootstrapped input switches of the p and n sides in the
# free corners west and east of the array, their sampling switches and vin/cs/add pins on their south
# edge, facing the adder's up_p/up_n ports at the banks' outer ends; the comparator north of the array
# on the centre line, its inputs on its south edge over the top-plate straps.
# The wires between the cells (top plates to the comparator, add to up_p/up_n, the rails) are not
# drawn yet: this cell is the placement only, and is not one of the signed-off cells.

lay::begin quantizer_core
set here [pwd]
proc leaf {cell} { file join [file dirname $::here] $cell }

set adder [lay::place adder_array [leaf adder_array] xadder 0 0]
lassign [dict get $adder {}] ax1 ay1 ax2 ay2

# bootstrapped switches: 3 um in from the banks' outer ends, 4 um above the banks' vdd rail (y 40)
lassign [dict get [lay::place bootstrap_switch [leaf bootstrap_switch] probe 0 0] {}] bx1 by1 bx2 by2
select cell probe
delete
set bw [expr {$bx2 - $bx1}]
set bp [lay::place bootstrap_switch [leaf bootstrap_switch] xbootp [expr {$ax1 + 3 - $bx1}] [expr {44 - $by1}]]
set bn [lay::place bootstrap_switch [leaf bootstrap_switch] xbootn [expr {$ax2 - 3 - $bw - $bx1}] [expr {44 - $by1}]]

# comparator on the array's centre line, 6 um north of the array's top-plate straps
lassign [dict get [lay::place comparator [leaf comparator] probe 0 0] {}] cx1 cy1 cx2 cy2
select cell probe
delete
set cp [lay::place comparator [leaf comparator] xcomp [expr {($ax1 + $ax2) / 2.0}] [expr {$ay2 + 6 - $cy1}]]

foreach {n d} [list adder $adder bootp $bp bootn $bn comp $cp] { puts "placed $n: [dict get $d {}]" }
lay::finish quantizer_core 1
