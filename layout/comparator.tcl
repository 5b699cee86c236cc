# comparator: clocked StrongARM latch with NAND set-reset output, drawn in Magic (sky130A).
# Netlist: xschem/comparator.sch. Units are microns; x = 0 is the mirror axis of the cell.
#
# Floor plan, bottom to top (inp, inn enter at the bottom edge; q, qb leave at the top):
#   Cb   clk track (caps' source/drain and the tail gate land on it)
#   R0   M27 | M0 | M28      kickback caps on inp / inn, tail in the middle (its drain on the axis)
#   C0   inp and inn gate lines of row R2
#   R2   D B A A B D         input pair, lower row of the cross-quad (A = M1 on inp, B = M2 on inn)
#   R1   D A B B A D         upper row (ABBA / BAAB: both devices' centroids on the centre of the pair)
#   C1   inp and inn gate lines of row R1, sources of the lower latch row
#   Qb   M3a | M4a           cross-coupled NMOS, 2 x 2 cross-quad (M3 bottom-left and top-right)
#   Cq   gate and drain crossings of the quad
#   Qt   M4b | M3b
#   Cp   pair-drain precharge tracks
#   Pb   M9 | M5a | M6a | M10   cross-coupled PMOS cross-quad, flanked by the pair-drain precharge
#   Cpp  crossings of the PMOS quad, clk
#   Pt   M7 | M6b | M5b | M8    and the output precharge
#   Ct   clk of M7, M8
#   LP   PMOS of the buffers and the NAND latch, one column each
#   CL   the columns' drains and the latch's cross wires
#   LN   their NMOS
# The left half carries inp, xp, outm, om1, om2, q; the right half inn, xn, outp, op1, op2, qb, drawn
# as its mirror image. Where a matched pair is common-centroid, each side's net gets the same wires:
# one short run and one crossing run of equal length.
#
# Style: every device keeps its gate pads on one side and reaches its source/drain stripes from the
# other side by first-metal stubs; stubs land on second-metal tracks in the channels between rows;
# third-metal risers run vertically (xp, xn, tail, inp, inn, outm, outp, the logic's gate columns);
# fourth metal carries clk up the cell and q, qb to the top edge. Every device has the kit's guard
# ring; sources on the rail land on their ring with a contact and a via to a second-metal rail
# along the ring, so each ring is also that row's body tie. vss and vdd run on third metal at both
# edges.

lay::begin comparator

set N sky130_fd_pr__nfet_01v8
set P sky130_fd_pr__pfet_01v8

# wire widths and the track pitch of a channel
set w1 0.23        ;# first-metal stub, as wide as a source/drain stripe
set w2 0.38        ;# second-metal track, as tall as a via's second-metal pad
set w3 0.30        ;# third-metal riser
set pitch 0.55     ;# track pitch: 0.38 wide, 0.17 apart

# x of the vertical rails and risers (left side; the right side is the mirror)
set x_vss 7.0      ;# vss, third metal
set x_vdd 7.8      ;# vdd, third metal
set x_in  4.2      ;# inp / inn risers
set x_x   3.5      ;# xp / xn risers
set x_out 0.79     ;# outm / outp risers, over the inner quad units' gate pads
set x_clk 1.6      ;# clk risers, fourth metal

# --- small drawing helpers (script arithmetic only) ---
proc stub {x y1 y2} { lay::rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }
proc track {y x1 x2} {
    lay::rect m2 [expr {min($x1,$x2) - 0.16}] [expr {$y - 0.19}] [expr {max($x1,$x2) + 0.16}] [expr {$y + 0.19}]
}
# a stub from a gate pad, as wide as a via's first-metal pad (no notch between pad and via)
proc gstub {x y1 y2} { lay::rect m1 [expr {$x - 0.18}] [expr {min($y1,$y2)}] [expr {$x + 0.18}] [expr {max($y1,$y2)}] }
# second to fourth metal, with a third-metal patch over the minimum area
proc v234 {x y} {
    lay::stack 2 4 $x $y
    lay::rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
proc riser {layer x y1 y2} {
    lay::rect $layer [expr {$x - 0.15}] [expr {min($y1,$y2) - 0.16}] [expr {$x + 0.15}] [expr {max($y1,$y2) + 0.16}]
}
proc v1 {x y} { lay::via 1 $x $y }
proc v2 {x y} { lay::via 2 $x $y }
proc v12 {x y} { lay::via 1 $x $y; lay::via 2 $x $y }
# a source stub landing on its guard ring, tied by a contact and a via to the rail along the ring
proc ringtie {x y} { lay::via 0 $x $y; lay::via 1 $x $y }
# x centre of source/drain stripe i, of top / bottom gate pad i; y span of the stripes
proc sx {d i} { lay::cx [lay::tbox $d sd $i] }
proc gx {d i {k gt}} { lay::cx [lay::tbox $d $k $i] }
proc s_lo {d} { lindex [lay::tbox $d sd 0] 1 }
proc s_hi {d} { lindex [lay::tbox $d sd 0] 3 }
proc s_mid {d} { expr {([s_lo $d] + [s_hi $d]) / 2.0} }
proc g_hi {d i} { lindex [lay::tbox $d gt $i] 3 }
proc g_lo {d i} { lindex [lay::tbox $d gb $i] 1 }
proc top {d} { lindex [lay::tbox $d box] 3 }
proc bot {d} { lindex [lay::tbox $d box] 1 }

# ======================================================================================
# Cb and R0: clk track; kickback caps and tail
# ======================================================================================
set y_clk 0.6
set y_r0 1.2
# M27 / M28: W 3 as two fingers of 1.5 so that the row keeps the pair's height; gate pads on top
# (to the inp / inn lines), all three stripes down to clk
# the caps stand 0.6 um off the tail: their rings are taller than its and are tied on their own
lay::device M27 $N -4.68 $y_r0 w 1.5 l 0.5 nf 2 topc 1 botc 0 guard 1
# M0: W 1 as two fingers of 0.5, drain (tail) in the middle on the axis, sources either side
lay::device M0  $N -1.36 $y_r0 w 0.5 l 0.5 nf 2 topc 0 botc 1 guard 1
lay::device M28 $N  1.96 $y_r0 w 1.5 l 0.5 nf 2 topc 1 botc 0 guard 1

track $y_clk [sx M27 0] [sx M28 2]
foreach d {M27 M28} {
    foreach i {0 1 2} { stub [sx $d $i] $y_clk [s_lo $d]; v1 [sx $d $i] $y_clk }
}
foreach i {0 1} {
    set x [gx M0 $i gb]
    gstub $x $y_clk [g_lo M0 $i]; v1 $x $y_clk
}
# clk up the cell on fourth metal, one riser each side (equal coupling to the two halves)
foreach s {-1 1} { v234 [expr {$s * $x_clk}] $y_clk }
lay::pin clk m2 -0.4 [expr {$y_clk - 0.15}] 0.4 [expr {$y_clk + 0.15}]

# tail sources onto the ring of M0 and a vss rail along it
set y_r0vss [top M0]
track $y_r0vss [expr {-$x_vss}] $x_vss; v2 [expr {-$x_vss}] $y_r0vss; v2 $x_vss $y_r0vss
foreach i {0 2} { stub [sx M0 $i] [s_hi M0] $y_r0vss; ringtie [sx M0 $i] $y_r0vss }
foreach x {-4.68 -1.96 1.96 4.68} { ringtie $x $y_r0vss }
# tail drain up the axis
set y_tail [expr {$y_r0vss + 0.6}]
stub 0 [s_hi M0] $y_tail
lay::stack 1 3 0 $y_tail

# ======================================================================================
# R2, R1: input pair cross-quad, W 6 each as four fingers of 1.5 (L 0.5) with a dummy at each row end.
# A dummy's gate is tied to its own source and drain (the row's outer drain net): it is off
# (Vgs = 0), keeps the end fingers' poly and diffusion surroundings equal to the inner ones', and
# LVS drops it as a shorted device. Row R1's dummies sit on xp, row R2's on xn: equal on both.
# ======================================================================================
set y_c0far  [expr {[top M27] + 0.45}]          ;# inp line of R2 (fingers 2, 3)
set y_c0near [expr {$y_c0far + $pitch}]          ;# inn line of R2 (fingers 1, 4)
set y_r2 [expr {$y_c0near + 0.5}]
lay::device R2 $N -2.94 $y_r2 w 1.5 l 0.5 nf 6 topc 0 botc 1 guard 1
set y_r1 [top R2]
lay::device R1 $N -2.94 $y_r1 w 1.5 l 0.5 nf 6 topc 1 botc 0 guard 1

# R2 (D B A A B D): gates from the bottom pads; fingers 1, 4 to inn (near line), 2, 3 to inp (far)
foreach i {1 4} { set x [gx R2 $i gb]; gstub $x $y_c0near [g_lo R2 $i]; v1 $x $y_c0near }
foreach i {2 3} { set x [gx R2 $i gb]; gstub $x $y_c0far [g_lo R2 $i]; v1 $x $y_c0far }
track $y_c0near [gx R2 1 gb] $x_in
track $y_c0far  [expr {-$x_in}] [gx R2 3 gb]
v2 $x_in $y_c0near
v2 [expr {-$x_in}] $y_c0far
# the kickback caps' gates on the same lines
foreach i {0 1} {
    set x [gx M27 $i]; gstub $x [g_hi M27 $i] $y_c0far; v1 $x $y_c0far
    set x [gx M28 $i]; gstub $x [g_hi M28 $i] $y_c0near; v1 $x $y_c0near
}

# R1 (D A B B A D): gates from the top pads; fingers 1, 4 to inp (near line), 2, 3 to inn (far)
set y_c1near [expr {[top R1] + 0.48}]
set y_c1far  [expr {$y_c1near + $pitch}]
foreach i {1 4} { set x [gx R1 $i]; gstub $x [g_hi R1 $i] $y_c1near; v1 $x $y_c1near }
foreach i {2 3} { set x [gx R1 $i]; gstub $x [g_hi R1 $i] $y_c1far; v1 $x $y_c1far }
track $y_c1near [expr {-$x_in}] [gx R1 4]
track $y_c1far  [gx R1 2] $x_in
v2 [expr {-$x_in}] $y_c1near
v2 $x_in $y_c1far
# input risers from the bottom edge; the pins are their lower ends
riser m3 [expr {-$x_in}] 0.16 $y_c1near
riser m3 $x_in 0.16 $y_c1far
lay::pin inp m3 [expr {-$x_in - 0.15}] 0 [expr {-$x_in + 0.15}] 0.6
lay::pin inn m3 [expr {$x_in - 0.15}] 0 [expr {$x_in + 0.15}] 0.6

# dummies: gate pad joined to the outer stripe by a first-metal L inside the row
proc dummy_tie {d finger stripe side} {
    set s [lay::tbox $d sd $stripe]
    set g [lay::tbox $d $side $finger]
    lassign $s sa sb sc sd_
    lassign $g ga gb gc gd
    if {$side eq "gt"} {
        lay::rect m1 $sa $sd_ $sc $gd
        lay::rect m1 [expr {min($sa,$ga)}] $gb [expr {max($sc,$gc)}] $gd
    } else {
        lay::rect m1 $sa $gb $sc $sb
        lay::rect m1 [expr {min($sa,$ga)}] $gb [expr {max($sc,$gc)}] $gd
    }
}
dummy_tie R1 0 0 gt; dummy_tie R1 5 6 gt
dummy_tie R2 0 0 gb; dummy_tie R2 5 6 gb

# drain and tail buses over each row's stripes, three levels in the 1.5 um stripe span:
#   R1 stripes xp xp t xn t xp xp,   R2 stripes xn xn t xp t xn xn
# each net gets a bus across its row's stripes out to its riser, in both rows
proc bus {d y stripes xend} {
    set xs {}
    foreach i $stripes { set x [sx $d $i]; lappend xs $x; v1 $x $y }
    lappend xs $xend
    track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
set m1y [s_mid R1]; set m2y [s_mid R2]
bus R1 [expr {$m1y + $pitch}] {0 1 5 6} [expr {-$x_x}]
bus R1 $m1y {2 4} 0
bus R1 [expr {$m1y - $pitch}] {3} $x_x
bus R2 [expr {$m2y - $pitch}] {3} [expr {-$x_x}]
bus R2 $m2y {2 4} 0
bus R2 [expr {$m2y + $pitch}] {0 1 5 6} $x_x
foreach y [list [expr {$m1y + $pitch}] [expr {$m2y - $pitch}]] { v2 [expr {-$x_x}] $y }
foreach y [list [expr {$m1y - $pitch}] [expr {$m2y + $pitch}]] { v2 $x_x $y }
foreach y [list $m1y $m2y] { v2 0 $y }
riser m3 0 $y_tail $m1y
# substrate tie of the pair: the rows' shared ring, with contacts along it to a vss rail
track $y_r1 [expr {-$x_vss}] $x_vss; v2 [expr {-$x_vss}] $y_r1; v2 $x_vss $y_r1
foreach x {-2.6 -1.6 -0.4 0.4 1.6 2.6} { ringtie $x $y_r1 }

# ======================================================================================
# Qb, Qt: cross-coupled NMOS M3 / M4, W 2 each as two units of 1 (L 0.3) in a 2 x 2 cross-quad
#   Qt:  M4b | M3b        sources outer, drains inner; gate pads on top
#   Qb:  M3a | M4a
# ======================================================================================
set y_c1src [expr {$y_c1far + $pitch}]
set y_qb [expr {$y_c1src + 0.5}]
lay::device M3a $N -1.73 $y_qb w 1 l 0.3 nf 1 topc 1 botc 0 guard 1
lay::device M4a $N  0    $y_qb w 1 l 0.3 nf 1 topc 1 botc 0 guard 1
set cq0 [expr {[top M3a] + 0.5}]
for {set k 0} {$k < 6} {incr k} { set y_cq($k) [expr {$cq0 + $k * $pitch}] }
set y_qt [expr {$y_cq(5) + 0.5}]
lay::device M4b $N -1.73 $y_qt w 1 l 0.3 nf 1 topc 1 botc 0 guard 1
lay::device M3b $N  0    $y_qt w 1 l 0.3 nf 1 topc 1 botc 0 guard 1

# lower row: sources (outer stripes) to the xp / xn risers in channel C1
stub [sx M3a 0] $y_c1src [s_lo M3a]; v1 [sx M3a 0] $y_c1src
stub [sx M4a 1] $y_c1src [s_lo M4a]; v1 [sx M4a 1] $y_c1src
track $y_c1src [expr {-$x_x}] [sx M3a 0]; v2 [expr {-$x_x}] $y_c1src
track $y_c1src [sx M4a 1] $x_x;           v2 $x_x $y_c1src
# lower row: drains (inner stripes) straight up to the out risers
v12 [sx M3a 1] [s_mid M3a]
v12 [sx M4a 0] [s_mid M4a]
# lower row: gates cross to the far riser (M3a's to outp, M4a's to outm) on two levels
set x [gx M3a 0]; gstub $x [g_hi M3a 0] $y_cq(0); v1 $x $y_cq(0); track $y_cq(0) $x $x_out; v2 $x_out $y_cq(0)
set x [gx M4a 0]; gstub $x [g_hi M4a 0] $y_cq(1); v1 $x $y_cq(1); track $y_cq(1) [expr {-$x_out}] $x; v2 [expr {-$x_out}] $y_cq(1)
# upper row: drains (inner) cross to the far riser, sources (outer) cross to the far x riser
set x [sx M4b 1]; stub $x $y_cq(2) [s_lo M4b]; v1 $x $y_cq(2); track $y_cq(2) $x $x_out; v2 $x_out $y_cq(2)
set x [sx M3b 0]; stub $x $y_cq(3) [s_lo M3b]; v1 $x $y_cq(3); track $y_cq(3) [expr {-$x_out}] $x; v2 [expr {-$x_out}] $y_cq(3)
set x [sx M3b 1]; stub $x $y_cq(4) [s_lo M3b]; v1 $x $y_cq(4); track $y_cq(4) [expr {-$x_x}] $x; v2 [expr {-$x_x}] $y_cq(4)
set x [sx M4b 0]; stub $x $y_cq(5) [s_lo M4b]; v1 $x $y_cq(5); track $y_cq(5) $x $x_x; v2 $x_x $y_cq(5)
# upper row: gates straight up to the riser above them
set y_qg [expr {[top M4b] - 0.02}]
foreach d {M4b M3b} { set x [gx $d 0]; gstub $x [g_hi $d 0] $y_qg; v12 $x $y_qg }
# substrate ties of the quad at its outer ring sides
foreach d {M3a M4b} {
    set y [s_mid $d]
    ringtie -1.73 $y; ringtie 1.73 $y
    track $y [expr {-$x_vss}] -1.73; track $y 1.73 $x_vss
    v2 [expr {-$x_vss}] $y; v2 $x_vss $y
}

# ======================================================================================
# Pb, Pt: cross-coupled PMOS M5 / M6 (W 2 each as two units of 1, L 0.3) in a cross-quad, with the
# precharge devices at the row ends: M9 / M10 (pair drains) below, M7 / M8 (outputs) above
#   Pt:  M7 | M6b | M5b | M8
#   Pb:  M9 | M5a | M6a | M10
# ======================================================================================
set y_cp [expr {[top M4b] + 0.6}]
set y_pb [expr {$y_cp + 0.9}]
lay::device M9  $P -3.31 $y_pb w 1 l 0.15 nf 1 topc 1 botc 0 guard 1
lay::device M5a $P -1.73 $y_pb w 1 l 0.3  nf 1 topc 1 botc 0 guard 1
lay::device M6a $P  0    $y_pb w 1 l 0.3  nf 1 topc 1 botc 0 guard 1
lay::device M10 $P  1.73 $y_pb w 1 l 0.15 nf 1 topc 1 botc 0 guard 1
set cpp0 [expr {[top M5a] + 0.5}]
for {set k 0} {$k < 4} {incr k} { set y_cpp($k) [expr {$cpp0 + $k * $pitch}] }
set y_pt [expr {$y_cpp(3) + 0.6}]
lay::device M7  $P -3.31 $y_pt w 1 l 0.15 nf 1 topc 1 botc 0 guard 1
lay::device M6b $P -1.73 $y_pt w 1 l 0.3  nf 1 topc 1 botc 0 guard 1
lay::device M5b $P  0    $y_pt w 1 l 0.3  nf 1 topc 1 botc 0 guard 1
lay::device M8  $P  1.73 $y_pt w 1 l 0.15 nf 1 topc 1 botc 0 guard 1

# vdd rails along both rows' lower ring sides; sources (outer stripes, and the precharge devices'
# inner ones) land on them
foreach {row devs} [list $y_pb {M9 1 M5a 0 M6a 1 M10 0} $y_pt {M7 0 M6b 0 M5b 1 M8 1}] {
    track $row [expr {-$x_vdd}] $x_vdd
    v2 [expr {-$x_vdd}] $row; v2 $x_vdd $row
    foreach {d i} $devs { stub [sx $d $i] $row [s_lo $d]; ringtie [sx $d $i] $row }
}
# M9 / M10 drains to the xp / xn risers
set x [sx M9 0];  stub $x $y_cp [s_lo M9];  v1 $x $y_cp; track $y_cp [expr {-$x_x}] $x; v2 [expr {-$x_x}] $y_cp
set x [sx M10 1]; stub $x $y_cp [s_lo M10]; v1 $x $y_cp; track $y_cp $x $x_x; v2 $x_x $y_cp
# xp / xn risers, both from the lowest bus level of R2 (xn's lowest bus is higher: its riser's
# foot is kept the same length for equal capacitance)
foreach s {-1 1} { riser m3 [expr {$s * $x_x}] [expr {$m2y - $pitch}] $y_cp }
# lower row: M5a / M6a drains (inner) straight up; gates cross on two levels; M9 / M10 gates to clk
v12 [sx M5a 1] [s_mid M5a]
v12 [sx M6a 0] [s_mid M6a]
set x [gx M5a 0]; gstub $x [g_hi M5a 0] $y_cpp(0); v1 $x $y_cpp(0); track $y_cpp(0) $x $x_out; v2 $x_out $y_cpp(0)
set x [gx M6a 0]; gstub $x [g_hi M6a 0] $y_cpp(1); v1 $x $y_cpp(1); track $y_cpp(1) [expr {-$x_out}] $x; v2 [expr {-$x_out}] $y_cpp(1)
foreach {d s} {M9 -1 M10 1} {
    set x [gx $d 0]; gstub $x [g_hi $d 0] $y_cpp(0); v1 $x $y_cpp(0)
    track $y_cpp(0) $x [expr {$s * $x_clk}]; v234 [expr {$s * $x_clk}] $y_cpp(0)
}
# upper row: M6b drain (outp) and M8 drain on one level, M5b drain (outm) and M7 drain on the next
set x [sx M6b 1]; stub $x $y_cpp(2) [s_lo M6b]; v1 $x $y_cpp(2)
set x8 [sx M8 0]; stub $x8 $y_cpp(2) [s_lo M8]; v1 $x8 $y_cpp(2)
track $y_cpp(2) $x $x8; v2 $x_out $y_cpp(2)
set x [sx M5b 0]; stub $x $y_cpp(3) [s_lo M5b]; v1 $x $y_cpp(3)
set x7 [sx M7 1]; stub $x7 $y_cpp(3) [s_lo M7]; v1 $x7 $y_cpp(3)
track $y_cpp(3) $x7 $x; v2 [expr {-$x_out}] $y_cpp(3)
# upper row: gates straight up to the out risers; M7 / M8 gates to clk
set y_ct [expr {[top M7] + 0.5}]
set y_pg [expr {[top M6b] - 0.02}]
foreach d {M6b M5b} { set x [gx $d 0]; gstub $x [g_hi $d 0] $y_pg; v12 $x $y_pg }
foreach {d s} {M7 -1 M8 1} {
    set x [gx $d 0]; gstub $x [g_hi $d 0] $y_ct; v1 $x $y_ct
    track $y_ct $x [expr {$s * $x_clk}]; v234 [expr {$s * $x_clk}] $y_ct
}
foreach s {-1 1} { riser m4 [expr {$s * $x_clk}] $y_clk $y_ct }

# ======================================================================================
# LP, LN: output buffers and the NAND set-reset latch, one PMOS-over-NMOS column per gate input
#   column (left, from the axis out):  1 M11/M12 (outm)  2 M13/M14 (om1)  3 M19/M21 (om2)  4 M20/M22 (qb)
#   right: the mirror, M15/M16 (outp), M17/M18 (op1), M23/M25 (op2), M24/M26 (q)
# PMOS gate pads below, stripes up; NMOS gate pads above, stripes down: the drains meet in the
# channel CL between the rows, and a third-metal column joins each column's two gate pads.
# ======================================================================================
set y_lp [expr {$y_ct + 0.8}]
# columns 3, 4 stand 0.6 um off columns 1, 2: the NMOS of 1, 2 (W 0.5) have lower rings than those
# of 3, 4 (W 1), and abutting rings of two heights put tap contacts too close
set colx {-6.92 -5.34 -3.16 -1.58 0 1.58 3.76 5.34}
# columns from the left: 4 3 2 1 | 1' 2' 3' 4'
set pl {M20 M19 M13 M11 M15 M17 M23 M24}
set nl {M22 M21 M14 M12 M16 M18 M25 M26}
set nw {1 1 0.5 0.5 0.5 0.5 1 1}
foreach x $colx d $pl { lay::device $d $P $x $y_lp w 1 l 0.15 nf 1 topc 0 botc 1 guard 1 }
set y_cl [expr {[top M11] + 0.6}]
for {set k 0} {$k < 6} {incr k} { set y_l($k) [expr {$y_cl + $k * $pitch}] }
set y_ln [expr {$y_l(5) + 0.6}]
foreach x $colx d $nl w $nw { lay::device $d $N $x $y_ln w $w l 0.15 nf 1 topc 1 botc 0 guard 1 }
set y_lpvdd [top M11]

# inner / outer stripe of a column: the inner one faces the axis
proc inner {d} { expr {[sx $d 0] < 0 ? 1 : 0} }
proc outer {d} { expr {[sx $d 0] < 0 ? 0 : 1} }

# rails: vdd along the PMOS row's upper ring side, vss along the NMOS row's lower ring side
track $y_lpvdd [expr {-$x_vdd}] $x_vdd; v2 [expr {-$x_vdd}] $y_lpvdd; v2 $x_vdd $y_lpvdd
track $y_ln [expr {-$x_vss}] $x_vss;    v2 [expr {-$x_vss}] $y_ln;    v2 $x_vss $y_ln
# PMOS sources (outer stripes) to vdd
foreach d $pl { set x [sx $d [outer $d]]; stub $x [s_hi $d] $y_lpvdd; ringtie $x $y_lpvdd }
# NMOS sources to vss: all but M21 / M25, whose outer stripe is the series node sq / sqb
foreach d {M22 M14 M12 M16 M18 M26} { set x [sx $d [outer $d]]; stub $x $y_ln [s_lo $d]; ringtie $x $y_ln }
# gate columns: a stack on each pad, a third-metal column between (column 1 is the out riser)
foreach dp $pl dn $nl {
    set xp [gx $dp 0 gb]; set xn [gx $dn 0]
    set yb [expr {[g_lo $dp 0] - 0.15}]; set yt [expr {[g_hi $dn 0] + 0.15}]
    gstub $xp $yb [g_lo $dp 0]; v12 $xp $yb
    gstub $xn [g_hi $dn 0] $yt; v12 $xn $yt
    riser m3 $xp $yb $yt
}
# the out risers, from the quads up to column 1's gates
foreach s {-1 1} { riser m3 [expr {$s * $x_out}] [s_mid M3a] [expr {[g_lo M11 0] - 0.15}] }

# drains: columns 1-3 join PMOS and NMOS drains by a first-metal wire straight through CL
foreach dp {M11 M13 M19 M15 M17 M23} dn {M12 M14 M21 M16 M18 M25} {
    set x [sx $dp [inner $dp]]; stub $x [s_hi $dp] [s_lo $dn]
}
# om1 / op1 (level 0) to column 2's gates, om2 / op2 (level 1) to column 3's gates
foreach s {-1 1} a {M11 M15} b {M13 M17} c {M19 M23} {
    set x [sx $a [inner $a]]; v1 $x $y_l(0); track $y_l(0) $x [gx $b 0 gb]; v2 [gx $b 0 gb] $y_l(0)
    set x [sx $b [inner $b]]; v1 $x $y_l(1); track $y_l(1) $x [gx $c 0 gb]; v2 [gx $c 0 gb] $y_l(1)
}
# q: M19 / M21 drains (column 3) with M20's drain (column 4) on level 2; sq: M21 source with M22's
# drain on level 5; the latch's cross wires on levels 3 (q to column 4') and 4 (qb to column 4)
foreach a {M19 M23} b {M20 M24} c {M21 M25} e {M22 M26} {
    set xq [sx $a [inner $a]]; set xb [sx $b [inner $b]]
    stub $xb [s_hi $b] $y_l(2); v1 $xb $y_l(2); v1 $xq $y_l(2); track $y_l(2) $xq $xb
    set xs [sx $c [outer $c]]; set xe [sx $e [inner $e]]
    stub $xs $y_l(5) [s_lo $c]; stub $xe $y_l(5) [s_lo $e]
    v1 $xs $y_l(5); v1 $xe $y_l(5); track $y_l(5) $xs $xe
}
set xq [sx M19 [inner M19]]; set xqb [sx M23 [inner M23]]
v1 $xq $y_l(3);  track $y_l(3) $xq [gx M24 0 gb];  v2 [gx M24 0 gb] $y_l(3)
v1 $xqb $y_l(4); track $y_l(4) [gx M20 0 gb] $xqb; v2 [gx M20 0 gb] $y_l(4)

# q, qb to the top edge on fourth metal, between the gate columns 2 and 3
set y_top [expr {[top M22] + 0.6}]
set x_q [expr {([gx M13 0 gb] + [gx M19 0 gb]) / 2.0}]
v234 $x_q $y_l(3);           riser m4 $x_q $y_l(3) $y_top
v234 [expr {-$x_q}] $y_l(4); riser m4 [expr {-$x_q}] $y_l(4) $y_top
lay::pin q  m4 [expr {$x_q - 0.15}] [expr {$y_top - 0.6}] [expr {$x_q + 0.15}] [expr {$y_top + 0.16}]
lay::pin qb m4 [expr {-$x_q - 0.15}] [expr {$y_top - 0.6}] [expr {-$x_q + 0.15}] [expr {$y_top + 0.16}]

# ======================================================================================
# one n-well over the three PMOS rows (the channels between them are narrower than the well spacing)
# and the supply rails at both edges
# ======================================================================================
lay::rect nwell -3.575 [top M9] 3.575 [bot M7]
lay::rect nwell -3.575 [top M7] 3.575 [bot M11]
lay::rect nwell -7.185 [expr {[bot M11] - 0.265}] 7.185 [expr {[top M11] + 0.265}]
foreach s {-1 1} {
    riser m3 [expr {$s * $x_vss}] 0.16 [expr {$y_top}]
    riser m3 [expr {$s * $x_vdd}] 0.16 [expr {$y_top}]
}
lay::pin vss m3 [expr {-$x_vss - 0.15}] [expr {$y_top - 0.6}] [expr {-$x_vss + 0.15}] [expr {$y_top + 0.16}]
lay::pin vdd m3 [expr {-$x_vdd - 0.15}] [expr {$y_top - 0.6}] [expr {-$x_vdd + 0.15}] [expr {$y_top + 0.16}]

lay::finish comparator
