# Placement and wiring procs shared by the quantizer core's layout scripts.
# Coordinates are microns; Magic's internal unit here is 5 nm (magscale 1 2).
# Devices come from the kit's generators (magic::gencell); wires are painted
# rectangles and the kit's via procs. Nothing here routes by itself.

snap internal
namespace eval lay {
    variable u 200.0            ;# internal units a micron
    variable term               ;# device name -> dict of terminal boxes (um)
    array set term {}
}

# box in microns
proc lay::area {x1 y1 x2 y2} {
    variable u
    magic::box values [expr {round($x1*$u)}] [expr {round($y1*$u)}] [expr {round($x2*$u)}] [expr {round($y2*$u)}]
}

# paint one rectangle of a layer (m1 m2 m3 m4 m5 li poly ...)
proc lay::rect {layer x1 y1 x2 y2} {
    lay::area [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# a straight wire of width w from (x1,y1) to (x2,y2); horizontal or vertical
proc lay::wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        lay::rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } elseif {$x1 == $x2} {
        lay::rect $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    } else {
        error "lay::wire: ($x1,$y1) to ($x2,$y2) is neither horizontal nor vertical"
    }
}

# a via centred at (x,y) between metal n and n+1 (1: m1-m2 ... 4: m4-m5), by the kit's own via procs,
# which paint the cut with both metals' enclosures; 0 is li-m1 (mcon)
proc lay::via {n x y {wx 0} {wy 0}} {
    set min [dict get {0 0.17 1 0.26 2 0.28 3 0.32 4 1.18} $n]
    if {$wx < $min} { set wx $min }
    if {$wy < $min} { set wy $min }
    lay::area [expr {$x - $wx/2.0}] [expr {$y - $wy/2.0}] [expr {$x + $wx/2.0}] [expr {$y + $wy/2.0}]
    switch $n {
        0 { sky130::mcon_draw }
        1 { sky130::via1_draw }
        2 { sky130::via2_draw }
        3 { sky130::via3_draw }
        4 { sky130::via4_draw }
    }
}

# vias from metal a up to metal b at (x,y), one above the other
proc lay::stack {a b x y} {
    for {set n $a} {$n < $b} {incr n} { lay::via $n $x $y }
}

# a pin: paint the metal, label it with the net's name and make it a port, in the cell being drawn
proc lay::pin {name layer x1 y1 x2 y2} {
    lay::rect $layer $x1 $y1 $x2 $y2
    magic::label $name c $layer
    magic::port make
}

# rectangles of some layers from a saved cell file, in the cell's own internal units
proc lay::mag_rects {file layers} {
    set f [open $file]
    set out {}
    set on 0
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> l]} {
            set on [expr {$l in $layers}]
        } elseif {$on && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend out [list $a $b $c $d]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set fixed [list $a $b $c $d]
        }
    }
    close $f
    if {![info exists fixed]} { error "lay::mag_rects: $file has no FIXED_BBOX" }
    return [list $fixed $out]
}

# merge touching rectangles into the bounding boxes of their connected groups
proc lay::merge {rects} {
    set groups {}
    foreach r $rects {
        set hit {}
        set box $r
        set rest {}
        foreach g $groups {
            lassign $g a b c d
            lassign $box p q s t
            if {$p <= $c && $s >= $a && $q <= $d && $t >= $b} {
                set box [list [expr {min($a,$p)}] [expr {min($b,$q)}] [expr {max($c,$s)}] [expr {max($d,$t)}]]
            } else {
                lappend rest $g
            }
        }
        set groups [concat $rest [list $box]]
    }
    # a merge can make a box touch one kept before: repeat until nothing changes
    if {[llength $groups] < [llength $rects]} { return [lay::merge $groups] }
    return $groups
}

# Place a kit device (gencell) with its fixed box's lower-left corner at (x,y) um, instance name
# `name`, and record its first-metal terminals in lay::term($name):
#   sd   list of source/drain stripes left to right (even: one terminal, odd: the other)
#   gt   gate pads above the channel, left to right; gb: below
#   ring the guard ring's first-metal pieces, if the parameters put vias on it
#   box  the fixed box, and for a capacitor: bot (third metal, bottom plate) and top (fourth metal pad)
# The generated cell is saved in the working folder, whose file is read back for the boxes.
proc lay::device {name type x y args} {
    variable u
    variable term
    lay::area $x $y $x $y
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    set def [instance list celldef]
    select clear
    writeall force $def
    lassign [lay::mag_rects $def.mag {metal1 viali}] fixed m1
    lassign $fixed fx1 fy1 fx2 fy2
    set dx [expr {round($x*$u) - $fx1}]
    set dy [expr {round($y*$u) - $fy1}]
    set um [list]
    foreach r [lay::merge $m1] {
        lassign $r a b c d
        lappend um [list [expr {($a+$dx)/$u}] [expr {($b+$dy)/$u}] [expr {($c+$dx)/$u}] [expr {($d+$dy)/$u}]]
    }
    set t [dict create box [list $x $y [expr {($fx2+$dx)/$u}] [expr {($fy2+$dy)/$u}]] def $def]
    if {[string match *cap_mim* $type]} {
        lassign [lay::mag_rects $def.mag {metal3}] - m3
        lassign [lay::mag_rects $def.mag {metal4}] - m4
        foreach {key rs} [list bot $m3 top $m4] {
            set bb [lindex [lay::merge $rs] 0]
            foreach r [lay::merge $rs] {
                lassign $r a b c d
                if {($c-$a)*($d-$b) > ([lindex $bb 2]-[lindex $bb 0])*([lindex $bb 3]-[lindex $bb 1])} { set bb $r }
            }
            lassign $bb a b c d
            dict set t $key [list [expr {($a+$dx)/$u}] [expr {($b+$dy)/$u}] [expr {($c+$dx)/$u}] [expr {($d+$dy)/$u}]]
        }
        set term($name) $t
        return $t
    }
    # MOS: stripes are the tall boxes; pads lie wholly above or below the stripes' span
    set stripes {}
    foreach r $um {
        lassign $r a b c d
        if {($d - $b) > 1.5 * ($c - $a) || [llength $um] <= 2} { lappend stripes $r }
    }
    set sy1 1e9; set sy2 -1e9; set sx1 1e9; set sx2 -1e9
    foreach r $stripes {
        lassign $r a b c d
        set sy1 [expr {min($sy1,$b)}]; set sy2 [expr {max($sy2,$d)}]
        set sx1 [expr {min($sx1,$a)}]; set sx2 [expr {max($sx2,$c)}]
    }
    set sd {}; set gt {}; set gb {}; set ring {}
    foreach r $um {
        lassign $r a b c d
        if {$r in $stripes && $a >= $sx1 && $c <= $sx2} {
            lappend sd $r
        } elseif {$a >= $sx1 - 0.3 && $c <= $sx2 + 0.3 && $b >= $sy2} {
            lappend gt $r
        } elseif {$a >= $sx1 - 0.3 && $c <= $sx2 + 0.3 && $d <= $sy1} {
            lappend gb $r
        } else {
            lappend ring $r
        }
    }
    foreach k {sd gt gb ring} { dict set t $k [lsort -real -index 0 [set $k]] }
    set term($name) $t
    return $t
}

# one terminal box of a placed device: lay::tbox M1 sd 0, lay::tbox C1 top
proc lay::tbox {name key {i {}}} {
    variable term
    set v [dict get $term($name) $key]
    if {$i eq {}} { return $v }
    if {$i >= [llength $v]} { error "lay::tbox: $name has no $key $i" }
    return [lindex $v $i]
}

# centre of a box
proc lay::cx {b} { expr {([lindex $b 0] + [lindex $b 2]) / 2.0} }
proc lay::cy {b} { expr {([lindex $b 1] + [lindex $b 3]) / 2.0} }

# the ports of a drawn cell, from its saved .mag: name -> {layer x1 y1 x2 y2} in the cell's microns
# (a port drawn in several pieces keeps its first)
proc lay::ports {file} {
    variable u
    set f [open $file]
    set lines [split [read $f] \n]
    close $f
    set out [dict create]
    for {set i 0} {$i < [llength $lines] - 1} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> l a b c d name]
            && [string match {port *} [lindex $lines [expr {$i + 1}]]] && ![dict exists $out $name]} {
            dict set out $name [list $l [expr {$a/$u}] [expr {$b/$u}] [expr {$c/$u}] [expr {$d/$u}]]
        }
    }
    if {[dict size $out] == 0} { error "lay::ports: $file has no ports" }
    return $out
}

# Place a drawn cell (its .mag in folder dir) as instance name with its origin at (x,y) um.
# Returns its ports in the parent's microns, and its bounding box under the key {}
proc lay::place {cell dir name x y} {
    variable u
    addpath $dir
    lay::area $x $y $x $y
    getcell $cell child 0 0
    identify $name
    lassign [magic::box values] a b c d
    set out [dict create {} [list [expr {$a/$u}] [expr {$b/$u}] [expr {$c/$u}] [expr {$d/$u}]]]
    dict for {port v} [lay::ports [file join $dir $cell.mag]] {
        lassign $v l p q r t
        dict set out $port [list $l [expr {$p+$x}] [expr {$q+$y}] [expr {$r+$x}] [expr {$t+$y}]]
    }
    select clear
    return $out
}

# Start a cell, and finish it: save the .mag files of the cell and its devices (or, for a placement
# of drawn cells, of the cell alone) and write its GDS
proc lay::begin {cell} {
    load $cell -silent
    select top cell
    erase *
}
proc lay::finish {cell {only_self 0}} {
    select top cell
    if {$only_self} {
        # a placement of drawn cells: save only itself, its children stay as their scripts drew them
        save $cell
    } else {
        writeall force
    }
    gds write $cell.gds
}

# A MOS device as lay::device, with its guard-ring metal on the left or right side (viagl/viagr):
# lay::device reads a side ring's tall metal1 piece as a source/drain stripe. Here ring pieces are
# those centred on the fixed box's edge, stripes are the remaining boxes that start lowest (they span
# the diffusion), and gate pads lie wholly above (gt) or below (gb) them.
proc lay::mos {name type x y args} {
    variable term
    set t [lay::device $name $type $x $y {*}$args]
    lassign [dict get $t box] bx1 by1 bx2 by2
    set all [concat [dict get $t sd] [dict get $t gt] [dict get $t gb] [dict get $t ring]]
    set ring {}; set rest {}
    foreach r $all {
        set cx [lay::cx $r]; set cy [lay::cy $r]
        if {abs($cx-$bx1) < 0.05 || abs($cx-$bx2) < 0.05 || abs($cy-$by1) < 0.05 || abs($cy-$by2) < 0.05} {
            lappend ring $r
        } else {
            lappend rest $r
        }
    }
    set ylow 1e9
    foreach r $rest { set ylow [expr {min($ylow, [lindex $r 1])}] }
    set sd {}
    foreach r $rest { if {abs([lindex $r 1] - $ylow) < 0.01} { lappend sd $r } }
    set sy1 1e9; set sy2 -1e9
    foreach r $sd { set sy1 [expr {min($sy1,[lindex $r 1])}]; set sy2 [expr {max($sy2,[lindex $r 3])}] }
    set gt {}; set gb {}
    foreach r $rest {
        if {$r in $sd} continue
        if {[lindex $r 1] >= $sy2} { lappend gt $r } elseif {[lindex $r 3] <= $sy1} { lappend gb $r }
    }
    foreach k {sd gt gb ring} { dict set t $k [lsort -real -index 0 [set $k]] }
    set term($name) $t
    return $t
}
